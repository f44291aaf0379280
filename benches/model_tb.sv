`timescale 1ns / 1ps

// Chip model at one corner's parameters, for tools.model
module model_tb;

    localparam time HALF_PERIOD = 50ns;
    localparam int TEMPERATURE_COUNT = 8;

    // Icarus takes no unpacked array parameter
    real        temperatures [TEMPERATURE_COUNT] =
        '{-40.0, -20.0, 0.0, 27.0, 50.0, 75.0, 100.0, 125.0};

    real        vdd;
    real        temperature;
    real        load_voltage;
    real        vout [8];
    real        iout [8];
    real        itest;
    logic [3:0] trim;
    logic       test_rst_n;
    logic       test_sck;
    logic       test_sdi;
    logic       test_cs_n;
    logic       range;

    matte_bias_model #(
`include "model_parameters.svh"
    ) dut (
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

    // One frame, MSB first, test_sdi changing half a period before each rising edge
    task automatic send_frame(input logic [3:0] bits);
        test_cs_n = 1'b0;
        for (int i = 3; i >= 0; i--) begin
            #(HALF_PERIOD);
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
        if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("load=%f", load_voltage)) begin
            $display("model bench: +vdd and +load are required");
            $finish;
        end
        foreach (vout[k]) vout[k] = load_voltage;

        // Tester's readings at 27 C, code 8
        temperature = 27.0;
        trim = 4'd8;
        range = 1'b0;
        test_sck = 1'b0;
        test_sdi = 1'b0;
        test_cs_n = 1'b1;
        test_rst_n = 1'b0;
        #(4 * HALF_PERIOD);
        test_rst_n = 1'b1;
        #(4 * HALF_PERIOD);
        send_frame(4'b1001);
        $display("itest_ptat = %.9e", itest);
        send_frame(4'b1010);
        $display("itest_ctat = %.9e", itest);
        send_frame(4'b1000);
        $display("itest_iddq = %.9e", itest);

        // Output over temperature at every code, in each range
        for (int t = 0; t < TEMPERATURE_COUNT; t++) begin
            temperature = temperatures[t];
            for (int code = 0; code < 16; code++) begin
                trim = code[3:0];
                range = 1'b0;
                #1;
                $display("iout %.1f %0d %.9e", temperature, code, iout[0]);
                range = 1'b1;
                #1;
                $display("iout_1ua %.1f %0d %.9e", temperature, code, iout[0]);
            end
        end
        $display("model bench done");
        $finish;
    end

endmodule
