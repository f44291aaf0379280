`timescale 1ns / 1ps

module test_ctrl_tb;

    localparam time HALF_PERIOD = 50ns;

    logic test_sck;
    logic test_sdi;
    logic test_cs_n;
    logic test_rst_n;
    logic sel_ptat;
    logic sel_ctat;

    int passed;
    int failed;
    int both_high;

    test_ctrl dut (
        .test_sck  (test_sck),
        .test_sdi  (test_sdi),
        .test_cs_n (test_cs_n),
        .test_rst_n(test_rst_n),
        .sel_ptat  (sel_ptat),
        .sel_ctat  (sel_ctat)
    );

    // Both selects high is never allowed
    always @(posedge sel_ptat or posedge sel_ctat)
        if (sel_ptat === 1'b1 && sel_ctat === 1'b1)
            both_high++;

    task automatic check(input string name, input logic expect_ptat,
                         input logic expect_ctat);
        if (sel_ptat === expect_ptat && sel_ctat === expect_ctat) begin
            passed++;
            $display("pass  %s", name);
        end else begin
            failed++;
            $display("FAIL  %s: sel_ptat %b sel_ctat %b, expected %b %b", name,
                     sel_ptat, sel_ctat, expect_ptat, expect_ctat);
        end
    endtask

    // One frame, MSB first, test_sdi changing on the falling edge
    task automatic send_frame(input logic [15:0] bits, input int length);
        test_cs_n = 1'b0;
        #(HALF_PERIOD);
        for (int i = length - 1; i >= 0; i--) begin
            test_sdi = bits[i];
            #(HALF_PERIOD);
            test_sck = 1'b1;
            #(HALF_PERIOD);
            test_sck = 1'b0;
        end
        #(HALF_PERIOD);
        test_cs_n = 1'b1;
        #(2 * HALF_PERIOD);
    endtask

    initial begin
        passed    = 0;
        failed    = 0;
        both_high = 0;

        // Power-up with reset held
        test_rst_n = 1'b0;
        test_sck   = 1'b0;
        test_sdi   = 1'b0;
        test_cs_n  = 1'b1;
        #(HALF_PERIOD);
        // Icarus 13 reports a concatenation of known bits as unknown, so
        // each output is tested on its own.
        if ($isunknown(sel_ptat) || $isunknown(sel_ctat)) begin
            failed++;
            $display("FAIL  outputs unknown under reset: %b %b", sel_ptat, sel_ctat);
        end else begin
            passed++;
            $display("pass  outputs known under reset");
        end
        check("reset selects nothing", 1'b0, 1'b0);
        test_rst_n = 1'b1;
        #(2 * HALF_PERIOD);

        // Valid frames
        send_frame(16'b1001, 4);
        check("PTAT frame 1001", 1'b1, 1'b0);
        send_frame(16'b1010, 4);
        check("CTAT frame 1010", 1'b0, 1'b1);
        send_frame(16'b1000, 4);
        check("IDDQ frame 1000", 1'b0, 1'b0);
        send_frame(16'b1010, 4);
        send_frame(16'b1011, 4);
        check("IDDQ frame 1011 after CTAT", 1'b0, 1'b0);

        // Select holds with the bus idle
        send_frame(16'b1001, 4);
        repeat (3) begin
            #(HALF_PERIOD) test_sck = 1'b1;
            #(HALF_PERIOD) test_sck = 1'b0;
        end
        check("PTAT holds through clocks with test_cs_n high", 1'b1, 1'b0);

        // Bad frames after a valid one
        send_frame(16'b1001, 4);
        send_frame(16'b1101, 4);
        check("wrong key 1101 after PTAT", 1'b0, 1'b0);
        send_frame(16'b1001, 4);
        send_frame(16'b101, 3);
        check("short frame 101 after PTAT", 1'b0, 1'b0);
        send_frame(16'b1010, 4);
        send_frame(16'b10, 2);
        check("short frame 10 after CTAT", 1'b0, 1'b0);
        send_frame(16'b1001, 4);
        send_frame(16'b10010, 5);
        check("long frame 10010 after PTAT", 1'b0, 1'b0);
        send_frame(16'b1010, 4);
        send_frame(16'b1010_1010_1010, 12);
        check("12-bit frame after CTAT cannot wrap", 1'b0, 1'b0);
        send_frame(16'b1001, 4);
        send_frame(16'b1001_1001_1001_1001, 16);
        check("16-bit frame after PTAT cannot wrap", 1'b0, 1'b0);

        // A valid frame right after a bad one
        send_frame(16'b10010, 5);
        send_frame(16'b1010, 4);
        check("CTAT frame after long frame", 1'b0, 1'b1);

        // Reset after a valid frame
        send_frame(16'b1001, 4);
        test_rst_n = 1'b0;
        #(HALF_PERIOD);
        check("reset clears PTAT", 1'b0, 1'b0);
        test_rst_n = 1'b1;
        #(HALF_PERIOD);

        // Reset mid-frame, then the rest of the frame
        test_cs_n = 1'b0;
        #(HALF_PERIOD);
        test_sdi = 1'b1;
        #(HALF_PERIOD) test_sck = 1'b1;
        #(HALF_PERIOD) test_sck = 1'b0;
        test_sdi = 1'b0;
        #(HALF_PERIOD) test_sck = 1'b1;
        #(HALF_PERIOD) test_sck = 1'b0;
        test_rst_n = 1'b0;
        #(HALF_PERIOD);
        test_rst_n = 1'b1;
        test_sdi = 1'b0;
        #(HALF_PERIOD) test_sck = 1'b1;
        #(HALF_PERIOD) test_sck = 1'b0;
        test_sdi = 1'b1;
        #(HALF_PERIOD) test_sck = 1'b1;
        #(HALF_PERIOD) test_sck = 1'b0;
        #(HALF_PERIOD);
        test_cs_n = 1'b1;
        #(2 * HALF_PERIOD);
        check("reset mid-frame leaves a 2-bit frame", 1'b0, 1'b0);
        send_frame(16'b1001, 4);
        check("PTAT frame after reset mid-frame", 1'b1, 1'b0);

        // Reset held while clocking a valid frame
        test_rst_n = 1'b0;
        send_frame(16'b1010, 4);
        check("no select while reset is held", 1'b0, 1'b0);
        test_rst_n = 1'b1;
        #(HALF_PERIOD);

        if (both_high == 0) begin
            passed++;
            $display("pass  never both selects high");
        end else begin
            failed++;
            $display("FAIL  both selects high %0d times", both_high);
        end

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "test_ctrl bench failed");
        $finish;
    end

endmodule
