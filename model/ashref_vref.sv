// ASHREF reference, real-number model

`timescale 1ns / 1ps

// Defaults are the typical corner's block runs (tt, 1.2 V), from the model bench.
module ashref_vref #(
    // M1's square-law threshold at midscale, 27 C, with its slope and curvature
    parameter real VTN_27 = 0.40026,            // V
    parameter real VTN_SLOPE = -0.00059264,     // V/K
    parameter real VTN_CURVE = -2.80502e-07,    // V/K^2

    // M1's current factor at midscale, 27 C, and its fall with temperature
    parameter real BETA_27 = 0.00016599,        // A/V^2
    parameter real MOBILITY_EXP = 0.756474,
    parameter real MOBILITY_CURVE = 0.716273,   // added to the exponent per unit of ln(T/T0)

    // moderate inversion away from midscale, against x = ln(R at midscale / R)
    parameter real VTN_INVERSION = 0.0585687,   // V, scaled by T/T0
    parameter real VTN_INVERSION2 = 0.0109459,  // V, scaled by T/T0
    parameter real BETA_INVERSION = 0.446689,
    parameter real BETA_INVERSION2 = -0.10727,

    // M2 to M1
    parameter real K = 8.0,

    // rppd of R0 and the ladder, one width
    parameter real SHEET_27 = 256.896,          // ohm per square of the drawn width
    parameter real WIDTH_UM = 1.0,              // drawn width
    parameter real HEAD_27 = 70.365,            // ohm, both contact heads of one segment
    parameter real TC1 = 0.000160648,           // 1/K, body
    parameter real TC2 = 4.35553e-07,           // 1/K^2, body
    parameter real HEAD_TC = -0.000756322,      // 1/K
    parameter real SWITCH = 289.003,            // ohm, the closed tap at 27 C
    parameter real SWITCH_TC = 0.00170305,      // 1/K
    parameter real R0_UM = 78.0006,
    parameter int R0_SEGMENTS = 4,
    parameter real SEGMENT_UM [0:30] = '{
        7.52, 6.94, 6.61, 6.19, 5.75, 5.47, 5.17, 4.82, 4.51, 4.32, 4.09, 3.83, 3.62, 3.48, 3.27, 3.08,
        3.84, 3.57, 3.33, 3.13, 2.98, 2.79, 2.62, 2.49, 2.35, 2.22, 2.10, 1.99, 1.88, 1.79, 1.69},
    parameter int MIDSCALE = 16,

    // buffer offset and supply
    parameter real OFFSET = -0.000204893,       // V, VREF minus VGN at 27 C
    parameter real OFFSET_TC = 1.96873e-06,     // V/K
    parameter real LINE = 0.00625717,           // V/V
    parameter real VDD_REF = 1.2,               // V, where OFFSET was taken
    parameter real VDD_FLOOR = 0.85,            // V, the core holds VGN above it

    // settling after EN rises or the supply passes its floor
    parameter real STARTUP_NS = 2675.83
) (
    input  real         vdd,        // V
    input  real         temp_c,     // C
    input  logic        en,
    input  logic [31:0] sel,
    output real         vref,       // V
    output real         icore       // A, one branch of the core
);

    localparam real KELVIN = 273.15;
    localparam real T0 = 27.0 + KELVIN;

    logic alive;
    logic settled;
    int unsigned epoch;
    int tap;
    real delta, dt, scaled, x, resistance, threshold, beta, overdrive;

    // supply and enable, settled once alive for the start-up time
    // Each change starts a new epoch, so a start-up cut short by EN or the supply never lands.
    assign alive = en && vdd >= VDD_FLOOR;

    initial begin
        settled = 1'b0;
        epoch = 0;
    end

    always @(alive) begin
        epoch++;
        settled = 1'b0;
        if (alive)
            fork
                automatic int unsigned mine = epoch;
                begin
                    #(STARTUP_NS);
                    if (epoch == mine)
                        settled = 1'b1;
                end
            join_none
    end

    // highest closed tap, which shorts the ladder below it
    always_comb begin
        tap = -1;
        for (int i = 0; i < 32; i++)
            if (sel[i])
                tap = i;
    end

    // R0 and the ladder down to the closed tap
    function automatic real ladder_resistance(int code, real temperature);
        real length = R0_UM;
        int heads = R0_SEGMENTS;
        real change = temperature - 27.0;
        for (int i = code; i < 31; i++) begin
            length += SEGMENT_UM[i];
            heads++;
        end
        return SHEET_27 * length / WIDTH_UM * (1.0 + TC1 * change + TC2 * change * change)
            + HEAD_27 * heads * (1.0 + HEAD_TC * change) + SWITCH * (1.0 + SWITCH_TC * change);
    endfunction

    // beta multiplier with K:1 and R in M2's source
    always_comb begin
        delta = 1.0 - 1.0 / $sqrt(K);
        dt = temp_c - 27.0;
        scaled = (temp_c + KELVIN) / T0;
        resistance = ladder_resistance(tap < 0 ? 0 : tap, temp_c);
        x = $ln(ladder_resistance(MIDSCALE, temp_c) / resistance);
        threshold = VTN_27 + VTN_SLOPE * dt + VTN_CURVE * dt * dt
            + scaled * (VTN_INVERSION * x + VTN_INVERSION2 * x * x);
        beta = BETA_27 * (scaled ** (-(MOBILITY_EXP + MOBILITY_CURVE * $ln(scaled))))
            * $exp(BETA_INVERSION * x + BETA_INVERSION2 * x * x);
        overdrive = 2.0 / (resistance * beta) * delta;
        if (settled && tap >= 0) begin
            vref = threshold + overdrive + OFFSET + OFFSET_TC * dt + LINE * (vdd - VDD_REF);
            icore = 2.0 / (resistance * resistance * beta) * delta * delta;
        end else begin
            vref = 0.0;
            icore = 0.0;
        end
    end

endmodule
