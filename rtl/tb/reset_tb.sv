// ASHREF trim decoder reset test

`timescale 1ns / 1ps

module reset_tb;

    logic [4:0] trim_value;
    logic en_value;
    logic drive_trim, drive_en;
    wire [4:0] trim = drive_trim ? trim_value : 5'bz;
    wire en = drive_en ? en_value : 1'bz;
    wire [31:0] sel;
    int steps, unknown, wrong;

`ifdef GATES
    supply1 vdd;
    supply0 vss;

    ashref_trimdec decoder (
        .EN(en), .TRIM0(trim[0]), .TRIM1(trim[1]), .TRIM2(trim[2]), .TRIM3(trim[3]), .TRIM4(trim[4]),
        .SEL0(sel[0]), .SEL1(sel[1]), .SEL2(sel[2]), .SEL3(sel[3]),
        .SEL4(sel[4]), .SEL5(sel[5]), .SEL6(sel[6]), .SEL7(sel[7]),
        .SEL8(sel[8]), .SEL9(sel[9]), .SEL10(sel[10]), .SEL11(sel[11]),
        .SEL12(sel[12]), .SEL13(sel[13]), .SEL14(sel[14]), .SEL15(sel[15]),
        .SEL16(sel[16]), .SEL17(sel[17]), .SEL18(sel[18]), .SEL19(sel[19]),
        .SEL20(sel[20]), .SEL21(sel[21]), .SEL22(sel[22]), .SEL23(sel[23]),
        .SEL24(sel[24]), .SEL25(sel[25]), .SEL26(sel[26]), .SEL27(sel[27]),
        .SEL28(sel[28]), .SEL29(sel[29]), .SEL30(sel[30]), .SEL31(sel[31]),
        .VDD(vdd), .VSS(vss));
`else
    ashref_trimdec decoder (.TRIM(trim), .EN(en), .SEL(sel));
`endif

    function automatic int unknown_count();
        int count = 0;
        for (int i = 0; i < 32; i++)
            if ($isunknown(sel[i]))
                count++;
        return count;
    endfunction

    // count unknown outputs, else a wrong SEL
    task automatic sample(string state, logic [31:0] expected);
        int count = unknown_count();
        steps++;
        if (count > 0) begin
            unknown += count;
            $display("UNKNOWN %s: %0d outputs unknown, SEL %b", state, count, sel);
        end else if (sel !== expected) begin
            wrong++;
            $display("WRONG %s: SEL %b, expected %b", state, sel, expected);
        end
    endtask

    initial begin
        drive_trim = 1'b0;
        drive_en = 1'b0;
        steps = 0;
        unknown = 0;
        wrong = 0;

        // report power-up with nothing driven, uncounted
        // A decoder without EN has no defined output, so this state is shown and not judged.
        #1;
        $display("INFO power-up, EN and TRIM undriven: %0d of 32 outputs unknown, SEL %b", unknown_count(), sel);

        // hold EN low before TRIM is driven
        drive_en = 1'b1;
        en_value = 1'b0;
        #1 sample("EN low, TRIM undriven", '0);
        drive_trim = 1'b1;
        trim_value = 'x;
        #1 sample("EN low, TRIM unknown", '0);

        // step TRIM with EN low, then high
        for (int code = 0; code < 32; code++) begin
            trim_value = 5'(code);
            #1 sample($sformatf("EN low, TRIM %0d", code), '0);
        end
        en_value = 1'b1;
        for (int code = 0; code < 32; code++) begin
            trim_value = 5'(code);
            #1 sample($sformatf("EN high, TRIM %0d", code), 32'(1) << code);
        end
        en_value = 1'b0;
        #1 sample("EN low again", '0);

        $display("steps = %0d", steps);
        $display("unknown_outputs = %0d", unknown);
        $display("wrong_steps = %0d", wrong);
        $finish;
    end

endmodule
