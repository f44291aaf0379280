`timescale 1ns / 1ps

// Real-number model of matte-bias at its pins. Each output is the trimmed sum
// of the PTAT current dVEB/R1 and the CTAT current VEB/R2, scaled by the gain
// of the sum copies and bank, with small supply and output-voltage terms.
// RANGE high divides every output by the bank reference's ratio, about ten.
// test_ctrl is the real test logic, and its select routes a copy of either
// branch to ITEST. Parameters come from block runs at one corner (the model
// bench writes them). The defaults are that bench's parameters at tt.
module matte_bias_model #(
    // Unit stripe law, R = STRIPE_SHEET (L/W) (1 + TC1 dT + TC2 dT^2)
    parameter real STRIPE_SHEET = 343.461,
    parameter real STRIPE_TC1 = 0.000492309,
    parameter real STRIPE_TC2 = 1.16852e-06,
    parameter real STRIPE_TNOM = 30.0,

    // Core, dVEB = T (DVEB_SLOPE + DVEB_CURVATURE (T - 300.15 K)) + DVEB_OFFSET
    parameter real DVEB_SLOPE = 0.000180755,
    parameter real DVEB_CURVATURE = 1.15752e-08,
    parameter real DVEB_OFFSET = 0.000351594,

    // Q3, VEB = VEB_GAP + VEB_SLOPE T + VEB_CURVATURE T ln(T / 300.15 K)
    parameter real VEB_GAP = 1.10147,
    parameter real VEB_SLOPE = -0.00132177,
    parameter real VEB_CURVATURE = -0.000436088,

    // Sum copies and bank at code 8, G (1 + GAIN_TC1 dT + GAIN_TC2 dT^2) about 27 C
    parameter real GAIN = 0.999826,
    parameter real GAIN_TC1 = 6.73838e-06,
    parameter real GAIN_TC2 = -3.15863e-08,

    // Test copies against their branch, at 27 C
    parameter real TEST_PTAT_GAIN = 1.00006,
    parameter real TEST_CTAT_GAIN = 1.00002,

    // Relative change per volt of supply and of output voltage
    parameter real SUPPLY_COEFFICIENT = 0.00400003,
    parameter real SUPPLY_REFERENCE = 1.8,
    parameter real OUTPUT_COEFFICIENT = -0.000927908,
    parameter real OUTPUT_REFERENCE = 0.854294,

    // 10 uA output over 1 uA output, RANGE_RATIO (1 + RANGE_TC1 dT + RANGE_TC2 dT^2) about 27 C
    parameter real RANGE_RATIO = 9.99174,
    parameter real RANGE_TC1 = -6.53266e-07,
    parameter real RANGE_TC2 = -2.90213e-08
) (
    input  real        vdd,
    input  real        temperature,
    input  real        vout [8],
    input  logic [3:0] trim,
    input  logic       test_rst_n,
    input  logic       test_sck,
    input  logic       test_sdi,
    input  logic       test_cs_n,
    input  logic       range,
    output real        iout [8],
    output real        itest
);

    localparam real KELVIN = 273.15;
    localparam real ROOM = 27.0;
    localparam real REFERENCE_KELVIN = 300.15;

    // Resistors in unit stripes of res_high_po_1p41, l = 21.5 um
    localparam real UNIT_LENGTH = 21.5;
    localparam real STRIPE_WIDTH = 1.41;
    localparam real R1_UNITS = 2.0;
    localparam real R2_UNITS = 26.0 + 28.5 / 21.5;

    // Trim, g(code) = (32 + code) / 40
    localparam real CODE_OFFSET = 32.0;
    localparam real STEPS_PER_TARGET = 40.0;

    // The core cannot conduct below about 1.0 V. The model has no start-up
    // dynamics, so above that the outputs take their settled value at once.
    localparam real SUPPLY_ON = 1.0;

    localparam real NOT_A_NUMBER = 0.0 / 0.0;

    logic sel_ptat;
    logic sel_ctat;

    real  kelvin;
    real  r1;
    real  r2;
    real  i_ptat;
    real  i_ctat;
    real  gain;
    real  trim_gain;
    real  supply;
    real  range_gain;
    real  i_ptat_copy;
    real  i_ctat_copy;

    test_ctrl test_logic (
        .test_sck  (test_sck),
        .test_sdi  (test_sdi),
        .test_cs_n (test_cs_n),
        .test_rst_n(test_rst_n),
        .sel_ptat  (sel_ptat),
        .sel_ctat  (sel_ctat)
    );

    // Laws
    function automatic real stripe(input real celsius);
        real delta = celsius - STRIPE_TNOM;
        return STRIPE_SHEET * UNIT_LENGTH / STRIPE_WIDTH
               * (1.0 + STRIPE_TC1 * delta + STRIPE_TC2 * delta * delta);
    endfunction

    function automatic real dveb(input real kelvin);
        return kelvin * (DVEB_SLOPE + DVEB_CURVATURE * (kelvin - REFERENCE_KELVIN))
               + DVEB_OFFSET;
    endfunction

    function automatic real veb(input real kelvin);
        return VEB_GAP + VEB_SLOPE * kelvin
               + VEB_CURVATURE * kelvin * $ln(kelvin / REFERENCE_KELVIN);
    endfunction

    function automatic real relative(input real celsius, input real tc1, input real tc2);
        real delta = celsius - ROOM;
        return 1.0 + tc1 * delta + tc2 * delta * delta;
    endfunction

    // Branch currents
    assign kelvin = temperature + KELVIN;
    assign r1 = R1_UNITS * stripe(temperature);
    assign r2 = R2_UNITS * stripe(temperature);
    assign i_ptat = vdd < SUPPLY_ON ? 0.0 : dveb(kelvin) / r1;
    assign i_ctat = vdd < SUPPLY_ON ? 0.0 : veb(kelvin) / r2;

    // Gains
    assign gain = GAIN * relative(temperature, GAIN_TC1, GAIN_TC2);
    assign trim_gain = $isunknown(trim) ? NOT_A_NUMBER
                                        : (CODE_OFFSET + trim) / STEPS_PER_TARGET;
    assign supply = 1.0 + SUPPLY_COEFFICIENT * (vdd - SUPPLY_REFERENCE);
    assign range_gain = $isunknown(range) ? NOT_A_NUMBER
                        : range ? 1.0 / (RANGE_RATIO * relative(temperature, RANGE_TC1, RANGE_TC2))
                                : 1.0;

    // Outputs
    for (genvar k = 0; k < 8; k++) begin : outputs
        assign iout[k] = trim_gain * range_gain * gain * (i_ptat + i_ctat) * supply
                         * (1.0 + OUTPUT_COEFFICIENT * (vout[k] - OUTPUT_REFERENCE));
    end

    // Test copies
    // Both selects high would put both copies on the pad, as test_mux does.
    // An unknown select gives an unknown current.
    assign i_ptat_copy = TEST_PTAT_GAIN * i_ptat * supply;
    assign i_ctat_copy = TEST_CTAT_GAIN * i_ctat * supply;
    assign itest = $isunknown({sel_ptat, sel_ctat}) ? NOT_A_NUMBER
                   : (sel_ptat ? i_ptat_copy : 0.0) + (sel_ctat ? i_ctat_copy : 0.0);

endmodule
