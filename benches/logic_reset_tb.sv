`timescale 1ns / 1ps

// Reset test of the chip model: power-up with every input unknown
module logic_reset_tb;

    localparam time STEP = 100ns;

    localparam real VDD = 1.8;
    localparam real ROOM = 27.0;
    localparam real PAD = 0.6;
    localparam logic [3:0] NOMINAL_CODE = 4'd8;

    // A real input cannot be X, so NaN stands for an unknown level
    localparam real NOT_A_NUMBER = 0.0 / 0.0;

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

    int outputs;
    int unknown;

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

    // NaN and infinity are both unknown currents
    function automatic bit unknown_current(input real value);
        return value != value || value > 1.0e300 || value < -1.0e300;
    endfunction

    task automatic count_logic(input string name, input logic value);
        outputs++;
        if ($isunknown(value)) begin
            unknown++;
            $display("FAIL  %s is %b after reset", name, value);
        end else begin
            $display("pass  %s is %b after reset", name, value);
        end
    endtask

    task automatic count_current(input string name, input real value);
        outputs++;
        if (unknown_current(value)) begin
            unknown++;
            $display("FAIL  %s is %g after reset", name, value);
        end else begin
            $display("pass  %s is %g A after reset", name, value);
        end
    endtask

    initial begin
        outputs = 0;
        unknown = 0;

        // Every input unknown
        vdd         = NOT_A_NUMBER;
        temperature = NOT_A_NUMBER;
        for (int k = 0; k < 8; k++)
            vout[k] = NOT_A_NUMBER;
        trim       = 4'bxxxx;
        test_rst_n = 1'bx;
        test_sck   = 1'bx;
        test_sdi   = 1'bx;
        test_cs_n  = 1'bx;
        range      = 1'bx;
        #(STEP);

        // Reset, then defined levels while it is held
        test_rst_n = 1'b0;
        #(STEP);
        vdd         = VDD;
        temperature = ROOM;
        for (int k = 0; k < 8; k++)
            vout[k] = PAD;
        trim      = NOMINAL_CODE;
        test_sck  = 1'b0;
        test_sdi  = 1'b0;
        test_cs_n = 1'b1;
        range     = 1'b0;
        #(STEP);

        test_rst_n = 1'b1;
        #(STEP);

        count_logic("sel_ptat", dut.sel_ptat);
        count_logic("sel_ctat", dut.sel_ctat);
        count_current("ITEST", itest);
        for (int k = 0; k < 8; k++)
            count_current($sformatf("IOUT%0d in the 10 uA range", k), iout[k]);

        range = 1'b1;
        #(STEP);
        for (int k = 0; k < 8; k++)
            count_current($sformatf("IOUT%0d in the 1 uA range", k), iout[k]);

        $display("logic reset: %0d outputs, %0d unknown", outputs, unknown);
        $finish;
    end

endmodule
