`timescale 1ns / 1ps

// Self-checking bench of the test code around the chip model
module logic_tb;

    localparam time HALF_PERIOD = 50ns;
    localparam time SETTLE = 20ns;

    localparam real VDD = 1.8;
    localparam real ROOM = 27.0;
    localparam real PAD = 0.6;
    localparam logic [3:0] NOMINAL_CODE = 4'd8;

    // The copy on ITEST is the model's own copy, so only rounding may differ.
    // A copy outside 1 to 10 uA is not a branch current of this design.
    localparam real COPY_TOLERANCE = 1e-9;
    localparam real COPY_LOW = 1e-6;
    localparam real COPY_HIGH = 10e-6;
    localparam real OUTPUT_LOW = 5e-6;
    localparam real OUTPUT_HIGH = 20e-6;
    localparam real TRIM_TOLERANCE = 1e-9;

    // RANGE high divides by the model's ratio, which block runs put near ten
    localparam real RANGE_LOW = 9.0;
    localparam real RANGE_HIGH = 11.0;

    typedef enum {NONE, PTAT, CTAT} route_t;

    real        vdd;
    real        temperature;
    real        vout [8];
    logic [3:0] trim;
    logic       test_rst_n;
    logic       test_sck;
    logic       test_sdi;
    logic       test_cs_n;
    logic       range;
    real        iout [8];
    real        itest;

    real iout_nominal [8];
    string range_name;
    int  checks;
    int  failures;

    // Monitor counts
    bit armed;
    bit trim_moving;
    bit range_moving;
    int both_selected;
    int sum_on_pad;
    int unknown_on_pad;
    int outputs_moved;

    // Wrong keys, short frames and long frames
    string bad_frames [16] = '{
        "1101", "1110", "0001", "0010", "0101", "0110",
        "1", "10", "100", "101",
        "10010", "10011", "10100", "100110", "10011001", "10101010"
    };

    matte_bias_model dut (
        .vdd        (vdd),
        .temperature(temperature),
        .vout       (vout),
        .trim       (trim),
        .test_rst_n (test_rst_n),
        .test_sck   (test_sck),
        .test_sdi   (test_sdi),
        .test_cs_n  (test_cs_n),
        .range      (range),
        .iout       (iout),
        .itest      (itest)
    );

    function automatic bit close(input real value, input real target, input real tolerance);
        real error = value - target;
        if (error < 0.0)
            error = -error;
        return error <= tolerance * (target < 0.0 ? -target : target);
    endfunction

    function automatic bit in_range(input real value, input real low, input real high);
        return value >= low && value <= high;
    endfunction

    // Whole-run monitors
    always @(dut.sel_ptat or dut.sel_ctat)
        if (dut.sel_ptat === 1'b1 && dut.sel_ctat === 1'b1) begin
            both_selected++;
            $display("FAIL  both selects high at %0t", $realtime);
        end

    always @(itest) begin
        if (armed && itest != itest) begin
            unknown_on_pad++;
            $display("FAIL  ITEST unknown at %0t", $realtime);
        end
        if (close(itest, dut.i_ptat_copy + dut.i_ctat_copy, COPY_TOLERANCE)) begin
            sum_on_pad++;
            $display("FAIL  ITEST carries both copies at %0t", $realtime);
        end
    end

    always @(iout[0] or iout[1] or iout[2] or iout[3] or iout[4] or iout[5] or iout[6] or iout[7])
        if (armed && !trim_moving && !range_moving) begin
            outputs_moved++;
            $display("FAIL  outputs moved with the trim steady at %0t", $realtime);
        end

    // Every check names the range it ran in
    task automatic tally(input string name, input bit passed, input string detail);
        checks++;
        if (passed) begin
            $display("pass  %s, %s range", name, range_name);
        end else begin
            failures++;
            $display("FAIL  %s, %s range: %s", name, range_name, detail);
        end
    endtask

    // Pins
    task automatic shift_bits(input string bits);
        for (int i = 0; i < bits.len(); i++) begin
            if (bits[i] != "0" && bits[i] != "1")
                $fatal(1, "frame %s has a character other than 0 and 1", bits);
            test_sdi = bits[i] == "1";
            #(HALF_PERIOD) test_sck = 1'b1;
            #(HALF_PERIOD) test_sck = 1'b0;
        end
    endtask

    task automatic send_frame(input string bits);
        test_cs_n = 1'b0;
        #(HALF_PERIOD);
        shift_bits(bits);
        #(HALF_PERIOD);
        test_cs_n = 1'b1;
        #(HALF_PERIOD);
    endtask

    // TEST_RST_N pulses low for half a period right after the falling edge
    // of the last bit of head, so it releases half a period ahead of the
    // next rising edge, as TEST_SDI would change.
    task automatic send_frame_with_reset(input string head, input string tail);
        test_cs_n = 1'b0;
        #(HALF_PERIOD);
        shift_bits(head);
        test_rst_n = 1'b0;
        #(HALF_PERIOD);
        test_rst_n = 1'b1;
        shift_bits(tail);
        #(HALF_PERIOD);
        test_cs_n = 1'b1;
        #(HALF_PERIOD);
    endtask

    task automatic idle_clocks(input int count);
        repeat (count) begin
            #(HALF_PERIOD) test_sck = 1'b1;
            #(HALF_PERIOD) test_sck = 1'b0;
        end
    endtask

    // Checks
    task automatic check_route(input string name, input route_t expected);
        string detail;
        bit    passed;
        logic  want_ptat = expected == PTAT;
        logic  want_ctat = expected == CTAT;

        #(SETTLE);
        $sformat(detail, "sel_ptat %b sel_ctat %b ITEST %g A, PTAT copy %g A, CTAT copy %g A",
                 dut.sel_ptat, dut.sel_ctat, itest, dut.i_ptat_copy, dut.i_ctat_copy);
        passed = test_cs_n === 1'b1 && dut.sel_ptat === want_ptat && dut.sel_ctat === want_ctat;
        case (expected)
            PTAT: passed &= close(itest, dut.i_ptat_copy, COPY_TOLERANCE)
                            && in_range(itest, COPY_LOW, COPY_HIGH);
            CTAT: passed &= close(itest, dut.i_ctat_copy, COPY_TOLERANCE)
                            && in_range(itest, COPY_LOW, COPY_HIGH);
            NONE: passed &= itest == 0.0;
        endcase
        tally({name, ": ", expected.name()}, passed, detail);

        passed = 1'b1;
        for (int k = 0; k < 8; k++)
            passed &= iout[k] == iout_nominal[k];
        tally({name, ": outputs steady"}, passed, $sformatf("IOUT0 %g A against %g A",
              iout[0], iout_nominal[0]));
    endtask

    task automatic check_monitor(input string name, input int count);
        tally(name, count == 0, $sformatf("%0d times", count));
    endtask

    // Trim against code 8, with the PTAT copy on ITEST
    task automatic check_trim();
        real iout_code0 [8];
        real itest_nominal;
        real ratio;
        bit  passed;

        send_frame("1001");
        check_route("PTAT frame before the trim sweep", PTAT);
        itest_nominal = itest;
        trim_moving = 1'b1;

        for (int code = 0; code < 16; code++) begin
            trim = code;
            #(SETTLE);
            passed = itest == itest_nominal;
            for (int k = 0; k < 8; k++)
                passed &= close(iout[k] / iout_nominal[k], (32.0 + code) / 40.0, TRIM_TOLERANCE);
            tally($sformatf("code %0d scales every output by (32 + code)/40", code), passed,
                  $sformatf("IOUT0 ratio %.12f, ITEST %g A", iout[0] / iout_nominal[0], itest));
            if (code == 0)
                for (int k = 0; k < 8; k++)
                    iout_code0[k] = iout[k];
        end

        passed = 1'b1;
        for (int k = 0; k < 8; k++)
            passed &= close(iout[k] / iout_code0[k], 47.0 / 32.0, TRIM_TOLERANCE);
        ratio = iout[0] / iout_code0[0];
        tally("code 15 against code 0 is 47/32", passed, $sformatf("IOUT0 ratio %.12f", ratio));

        trim = NOMINAL_CODE;
        #(SETTLE);
        trim_moving = 1'b0;
        send_frame("1000");
        check_route("IDDQ frame after the trim sweep", NONE);
    endtask

    // RANGE high at code 8 divides every output by the same ratio and leaves
    // ITEST alone. The frames and the trim sweep then run in the 1 uA range,
    // and RANGE low brings back the very same outputs.
    task automatic check_range();
        real iout_large [8];
        real itest_before;
        real ratio;
        bit  passed;

        send_frame("1010");
        check_route("CTAT frame before RANGE high", CTAT);
        itest_before = itest;
        for (int k = 0; k < 8; k++)
            iout_large[k] = iout[k];

        range_moving = 1'b1;
        range = 1'b1;
        range_name = "1 uA";
        #(SETTLE);
        range_moving = 1'b0;
        ratio = iout_large[0] / iout[0];
        passed = in_range(ratio, RANGE_LOW, RANGE_HIGH) && itest == itest_before;
        for (int k = 0; k < 8; k++)
            passed &= close(iout_large[k] / iout[k], ratio, TRIM_TOLERANCE)
                      && in_range(iout[k], OUTPUT_LOW / RANGE_HIGH, OUTPUT_HIGH / RANGE_LOW);
        tally("RANGE high divides every output by one ratio near ten", passed,
              $sformatf("IOUT0 %g A against %g A, ratio %.6f, ITEST %g A against %g A",
                        iout[0], iout_large[0], ratio, itest, itest_before));
        passed = close(ratio, dut.RANGE_RATIO, TRIM_TOLERANCE);
        tally("the ratio at 27 C is the model's RANGE_RATIO", passed,
              $sformatf("ratio %.9f against %.9f", ratio, dut.RANGE_RATIO));

        for (int k = 0; k < 8; k++)
            iout_nominal[k] = iout[k];
        check_route("CTAT holds through RANGE high", CTAT);
        send_frame("1001");
        check_route("PTAT frame 1001", PTAT);
        send_frame("1101");
        check_route("frame 1101 after PTAT", NONE);
        send_frame("1010");
        check_route("CTAT frame 1010", CTAT);
        send_frame("1000");
        check_route("IDDQ frame 1000 after CTAT", NONE);
        check_trim();

        range_moving = 1'b1;
        range = 1'b0;
        range_name = "10 uA";
        #(SETTLE);
        range_moving = 1'b0;
        for (int k = 0; k < 8; k++)
            iout_nominal[k] = iout_large[k];
        check_route("RANGE low brings back the 10 uA outputs", NONE);

        // An unknown RANGE gives unknown outputs, never a current in either range
        range_moving = 1'b1;
        range = 1'bx;
        #(SETTLE);
        passed = 1'b1;
        for (int k = 0; k < 8; k++)
            passed &= iout[k] != iout[k];
        tally("an unknown RANGE gives unknown outputs", passed, $sformatf("IOUT0 %g A", iout[0]));
        range = 1'b0;
        #(SETTLE);
        range_moving = 1'b0;
        check_route("RANGE low again after unknown", NONE);
    endtask

    initial begin
        bit passed;

        checks         = 0;
        failures       = 0;
        armed          = 1'b0;
        trim_moving    = 1'b0;
        range_moving   = 1'b0;
        range_name     = "10 uA";
        both_selected  = 0;
        sum_on_pad     = 0;
        unknown_on_pad = 0;
        outputs_moved  = 0;

        // Power-up in reset
        vdd         = VDD;
        temperature = ROOM;
        for (int k = 0; k < 8; k++)
            vout[k] = PAD;
        trim       = NOMINAL_CODE;
        range      = 1'b0;
        test_rst_n = 1'b0;
        test_sck   = 1'b0;
        test_sdi   = 1'b0;
        test_cs_n  = 1'b1;
        #(2 * HALF_PERIOD);
        test_rst_n = 1'b1;
        #(2 * HALF_PERIOD);

        for (int k = 0; k < 8; k++)
            iout_nominal[k] = iout[k];
        passed = 1'b1;
        for (int k = 0; k < 8; k++)
            passed &= in_range(iout[k], OUTPUT_LOW, OUTPUT_HIGH) && iout[k] == iout_nominal[0];
        tally("outputs at code 8 equal and plausible", passed,
              $sformatf("IOUT0 %g A, IOUT7 %g A", iout[0], iout[7]));
        armed = 1'b1;
        check_route("reset selects nothing", NONE);

        // Valid frames
        send_frame("1001");
        check_route("PTAT frame 1001", PTAT);
        send_frame("1010");
        check_route("CTAT frame 1010 after PTAT", CTAT);
        send_frame("1001");
        check_route("PTAT frame 1001 after CTAT", PTAT);
        send_frame("1000");
        check_route("IDDQ frame 1000 after PTAT", NONE);
        send_frame("1010");
        check_route("CTAT frame 1010 after IDDQ", CTAT);
        send_frame("1011");
        check_route("IDDQ frame 1011 after CTAT", NONE);
        send_frame("1001");
        check_route("PTAT frame 1001 after IDDQ", PTAT);
        send_frame("1011");
        check_route("IDDQ frame 1011 after PTAT", NONE);
        send_frame("1010");
        check_route("CTAT frame 1010", CTAT);
        send_frame("1000");
        check_route("IDDQ frame 1000 after CTAT", NONE);

        // Select holds with the bus idle
        send_frame("1010");
        idle_clocks(3);
        check_route("CTAT holds through clocks with TEST_CS_N high", CTAT);

        // Bad frames after each valid one
        foreach (bad_frames[i]) begin
            send_frame("1001");
            check_route({"PTAT frame before ", bad_frames[i]}, PTAT);
            send_frame(bad_frames[i]);
            check_route({"frame ", bad_frames[i], " after PTAT"}, NONE);
            send_frame("1010");
            check_route({"CTAT frame before ", bad_frames[i]}, CTAT);
            send_frame(bad_frames[i]);
            check_route({"frame ", bad_frames[i], " after CTAT"}, NONE);
        end

        // Reset with the bus idle
        send_frame("1001");
        test_rst_n = 1'b0;
        #(HALF_PERIOD);
        test_rst_n = 1'b1;
        check_route("reset after PTAT", NONE);

        // Reset in the middle of a frame
        send_frame("1001");
        send_frame_with_reset("10", "01");
        check_route("reset mid-frame 10|01 after PTAT", NONE);
        send_frame("1010");
        send_frame_with_reset("10", "10");
        check_route("reset mid-frame 10|10 after CTAT", NONE);
        send_frame("1001");
        send_frame_with_reset("100", "1");
        check_route("reset mid-frame 100|1 after PTAT", NONE);
        send_frame("1010");
        send_frame_with_reset("101", "0");
        check_route("reset mid-frame 101|0 after CTAT", NONE);
        send_frame("1001");
        check_route("PTAT frame after reset mid-frame", PTAT);

        // Reset held through a frame
        test_rst_n = 1'b0;
        send_frame("1010");
        test_rst_n = 1'b1;
        check_route("CTAT frame with reset held", NONE);
        send_frame("1010");
        check_route("CTAT frame after reset released", CTAT);

        check_trim();
        check_range();

        armed = 1'b0;
        check_monitor("never both selects high", both_selected);
        check_monitor("ITEST never carries both copies", sum_on_pad);
        check_monitor("ITEST never unknown after reset", unknown_on_pad);
        check_monitor("outputs never move with the test frames", outputs_moved);

        $display("logic bench: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
