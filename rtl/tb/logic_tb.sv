// ASHREF trim decoder and model testbench

`timescale 1ns / 1ps

module logic_tb;

    localparam real SUPPLY = 1.2;
    localparam real TEMPERATURES [3] = '{-20.0, 27.0, 85.0};

    logic [4:0] trim;
    logic en;
    logic [31:0] sel;
    real vdd, temp_c, vref, icore;
    real startup, previous, lowest;
    int checks, failures;

    ashref_trimdec decoder (.TRIM(trim), .EN(en), .SEL(sel));
    ashref_vref model (.vdd(vdd), .temp_c(temp_c), .en(en), .sel(sel), .vref(vref), .icore(icore));

    // count one check, report it if it failed
    task automatic check(bit good, string what);
        checks++;
        if (!good) begin
            failures++;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    task automatic check_off(string state);
        check(sel == '0, $sformatf("%s: SEL %h, expected all low", state, sel));
        check(vref == 0.0, $sformatf("%s: VREF %.6f V, expected 0", state, vref));
    endtask

    task automatic check_tap(int code, string state);
        check(sel == 32'(1) << code, $sformatf("%s: SEL %h, expected tap %0d alone", state, sel, code));
    endtask

    initial begin
        // read the start-up time from the model
        startup = model.STARTUP_NS;
        $display("model start-up time %.1f ns, supply %.2f V", startup, SUPPLY);

        vdd = SUPPLY;
        temp_c = 27.0;
        en = 1'b0;
        trim = '0;
        #100;

        // check every code with EN low
        $display("EN low, every code");
        for (int code = 0; code < 32; code++) begin
            trim = 5'(code);
            #1;
            check_off($sformatf("EN low, TRIM %0d", code));
        end

        // start up from EN at every code
        // VREF is read 1 ns either side of the model's start-up time after EN rises.
        $display("EN rising, every code");
        for (int code = 0; code < 32; code++) begin
            trim = 5'(code);
            #100;
            en = 1'b1;
            #1;
            check_tap(code, $sformatf("EN risen, TRIM %0d", code));
            check(vref == 0.0, $sformatf("EN risen, TRIM %0d: VREF %.6f V at once, expected 0", code, vref));
            #(startup - 2.0);
            check(vref == 0.0, $sformatf("TRIM %0d: VREF %.6f V 1 ns before the start-up time, expected 0",
                                         code, vref));
            #2;
            check(vref > 0.0, $sformatf("TRIM %0d: VREF %.6f V 1 ns after the start-up time, expected above 0",
                                        code, vref));
            en = 1'b0;
            #1;
            check_off($sformatf("EN fallen, TRIM %0d", code));
        end

        // cut a start-up short with EN
        // The second start-up must count from the second rise, not the first.
        $display("EN pulsed low during start-up");
        trim = 5'd16;
        en = 1'b1;
        #(startup / 2.0);
        en = 1'b0;
        #100;
        en = 1'b1;
        #(startup / 2.0);
        check(vref == 0.0, $sformatf("VREF %.6f V one start-up time after the first rise, expected 0", vref));
        #(startup / 2.0 - 1.0);
        check(vref == 0.0, $sformatf("VREF %.6f V 1 ns before the start-up time after the second rise, expected 0",
                                     vref));
        #2;
        check(vref > 0.0, $sformatf("VREF %.6f V 1 ns after the start-up time after the second rise, expected above 0",
                                    vref));
        en = 1'b0;
        #1;
        check_off("EN fallen after the second start-up");

        // step through every code once settled
        foreach (TEMPERATURES[index]) begin
            temp_c = TEMPERATURES[index];
            $display("EN high, every code at %.0f C", temp_c);
            trim = '0;
            #100;
            en = 1'b1;
            #(startup + 10.0);
            previous = 0.0;
            for (int code = 0; code < 32; code++) begin
                trim = 5'(code);
                #1;
                check_tap(code, $sformatf("%.0f C, TRIM %0d", temp_c, code));
                check(vref > 0.0 && vref < vdd, $sformatf("%.0f C, TRIM %0d: VREF %.6f V, expected between 0 and VDD",
                                                          temp_c, code, vref));
                if (code > 0)
                    check(vref > previous, $sformatf("%.0f C, TRIM %0d: VREF %.6f V, not above %.6f V at the code below",
                                                     temp_c, code, vref, previous));
                else
                    lowest = vref;
                previous = vref;
            end
            $display("VREF from %.5f V at code 0 to %.5f V at code 31", lowest, vref);
            en = 1'b0;
            #1;
            check_off($sformatf("EN fallen at %.0f C", temp_c));
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
