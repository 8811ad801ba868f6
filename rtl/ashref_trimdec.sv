// ASHREF trim decoder

module ashref_trimdec (
    input  logic [4:0]  TRIM,
    input  logic        EN,
    output logic [31:0] SEL
);

    // one-hot tap select, all taps open while disabled
    always_comb begin
        SEL = '0;
        if (EN)
            SEL[TRIM] = 1'b1;
    end

endmodule
