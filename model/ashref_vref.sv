// ASHREF reference, real-number model

`timescale 1ns / 1ps

module ashref_vref #(
    // M1's threshold at 27 C and its fall with temperature
    parameter real VTN_27 = 0.465,              // V
    parameter real VTN_SLOPE = -0.92e-3,        // V/K

    // M1's current factor at 27 C and the mobility exponent
    parameter real BETA_27 = 145e-6,            // A/V^2
    parameter real MOBILITY_EXP = 1.6,

    // M2 to M1
    parameter real K = 8.0,

    // rppd of R0 and the ladder, all 1 um wide
    parameter real SHEET_27 = 260.0,            // ohm per square
    parameter real WIDTH_UM = 1.006,            // effective width
    parameter real HEAD_27 = 70.0,              // ohm, both contact heads of one segment
    parameter real TC1 = 170e-6,                // 1/K
    parameter real TC2 = 0.4e-6,                // 1/K^2
    parameter real SWITCH = 300.0,              // ohm, the closed tap
    parameter real R0_UM = 78.0,
    parameter int R0_SEGMENTS = 4,
    parameter real SEGMENT_UM [0:30] = '{
        7.52, 6.94, 6.61, 6.19, 5.75, 5.47, 5.17, 4.82, 4.51, 4.32, 4.09, 3.83, 3.62, 3.48, 3.27, 3.08,
        3.84, 3.57, 3.33, 3.13, 2.98, 2.79, 2.62, 2.49, 2.35, 2.22, 2.10, 1.99, 1.88, 1.79, 1.69},

    // buffer offset and supply
    parameter real OFFSET = 0.0,                // V, VREF minus VGN
    parameter real LINE = 6e-3,                 // V/V
    parameter real VDD_REF = 1.2,               // V, where OFFSET was taken
    parameter real VDD_FLOOR = 1.0,             // V, the core lives above it

    // settling after EN rises or the supply passes its floor
    parameter real STARTUP_NS = 11000.0
) (
    input  real         vdd,        // V
    input  real         temp_c,     // C
    input  logic        en,
    input  logic [31:0] sel,
    output real         vref,       // V
    output real         icore       // A, one branch of the core
);

    localparam real KELVIN = 273.15;

    logic alive;
    logic settled;
    int unsigned epoch;
    int tap;
    real delta, resistance, beta, overdrive;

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

    // highest closed tap, which shorts the ladder above it
    always_comb begin
        tap = -1;
        for (int i = 0; i < 32; i++)
            if (sel[i])
                tap = i;
    end

    // R0 and the ladder below it, down to the closed tap
    function automatic real ladder_resistance(int code, real temperature);
        real length = R0_UM;
        int heads = R0_SEGMENTS;
        real dt = temperature - 27.0;
        for (int i = code; i < 31; i++) begin
            length += SEGMENT_UM[i];
            heads++;
        end
        return (SHEET_27 * length / WIDTH_UM + HEAD_27 * heads) * (1.0 + TC1 * dt + TC2 * dt * dt) + SWITCH;
    endfunction

    // beta multiplier with K:1 and R in M2's source
    always_comb begin
        delta = 1.0 - 1.0 / $sqrt(K);
        beta = BETA_27 * (((temp_c + KELVIN) / (27.0 + KELVIN)) ** (-MOBILITY_EXP));
        resistance = ladder_resistance(tap < 0 ? 0 : tap, temp_c);
        overdrive = 2.0 / (resistance * beta) * delta;
        if (settled && tap >= 0) begin
            vref = VTN_27 + VTN_SLOPE * (temp_c - 27.0) + overdrive + OFFSET + LINE * (vdd - VDD_REF);
            icore = 2.0 / (resistance * resistance * beta) * delta * delta;
        end else begin
            vref = 0.0;
            icore = 0.0;
        end
    end

endmodule
