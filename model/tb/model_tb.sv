// ASHREF model testbench

`timescale 1ns / 1ps

module model_tb;

    real vdd, temp_c, vref, icore;
    logic en;
    logic [31:0] sel;
    int failures = 0;

    real vdd_ref, t_low, t_high, t_step, vdd_low, vdd_high, vdd_step;
    int code_low, code_high;

    ashref_vref #(
`include "model_params.svh"
    ) dut (.vdd, .temp_c, .en, .sel, .vref, .icore);

    task automatic expect_off(string where);
        #1;
        if (vref != 0.0 || icore != 0.0) begin
            $display("check failed: %s, VREF %g V and core current %g A, expected 0", where, vref, icore);
            failures++;
        end
    endtask

    task automatic expect_on(string where);
        #1;
        if (!(vref > 0.3 && vref < 1.0 && icore > 0.0)) begin
            $display("check failed: %s, VREF %g V and core current %g A", where, vref, icore);
            failures++;
        end
    endtask

    task automatic require(string name, output real value);
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "missing +%s", name);
    endtask

    initial begin
        real previous;

        // read the sweep
        require("vdd", vdd_ref);
        require("t_low", t_low);
        require("t_high", t_high);
        require("t_step", t_step);
        require("vdd_low", vdd_low);
        require("vdd_high", vdd_high);
        require("vdd_step", vdd_step);
        if (!$value$plusargs("code_low=%d", code_low) || !$value$plusargs("code_high=%d", code_high))
            $fatal(1, "missing +code_low or +code_high");
        if (t_step <= 0.0 || vdd_step <= 0.0 || code_low < 0 || code_high > 31 || code_low > code_high)
            $fatal(1, "empty or reversed sweep");

        // disabled at midscale
        vdd = vdd_ref;
        temp_c = 27.0;
        en = 1'b0;
        sel = 32'b1 << dut.MIDSCALE;
        #100;
        expect_off("EN low");

        // start-up delay from EN
        en = 1'b1;
        #(dut.STARTUP_NS - 2.0);
        expect_off("just before the start-up time");
        #2;
        expect_on("just after the start-up time");

        // a short EN pulse restarts the delay
        en = 1'b0;
        expect_off("EN low again");
        en = 1'b1;
        #(dut.STARTUP_NS / 2.0);
        en = 1'b0;
        #10;
        en = 1'b1;
        #(dut.STARTUP_NS - 2.0);
        expect_off("start-up time after a short EN pulse");
        #2;
        expect_on("settled after the EN pulse");

        // supply below its floor, then back
        vdd = dut.VDD_FLOOR - 0.01;
        expect_off("supply under its floor");
        vdd = vdd_ref;
        #(dut.STARTUP_NS - 2.0);
        expect_off("start-up time after the supply returned");
        #2;
        expect_on("settled after the supply returned");

        // no tap closed
        sel = '0;
        expect_off("no tap closed");

        // VREF rises with the code at 27 C
        previous = 0.0;
        for (int code = 0; code < 32; code++) begin
            sel = 32'b1 << code;
            #1;
            if (!(vref > previous)) begin
                $display("check failed: code %0d gives %g V, not above code %0d", code, vref, code - 1);
                failures++;
            end
            previous = vref;
        end

        // sweep
        for (int code = code_low; code <= code_high; code++) begin
            sel = 32'b1 << code;
            for (real supply = vdd_low; supply <= vdd_high + vdd_step / 1000.0; supply += vdd_step) begin
                vdd = supply;
                for (real temperature = t_low; temperature <= t_high + t_step / 1000.0; temperature += t_step) begin
                    temp_c = temperature;
                    #1;
                    $display("point %.4f %.4f %0d %.9e %.9e", temp_c, vdd, code, vref, icore);
                end
            end
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
