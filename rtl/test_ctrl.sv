`timescale 1ns / 1ps

// Serial test code that chooses what test_mux puts on ITEST. While test_cs_n
// is low, test_sdi is shifted in MSB first on rising test_sck. Only a frame of
// exactly four bits that starts with the key 2'b10 loads a select, which then
// holds after test_cs_n rises; every other frame leaves nothing selected.
module test_ctrl (
    input  logic test_sck,
    input  logic test_sdi,
    input  logic test_cs_n,
    input  logic test_rst_n,
    output logic sel_ptat,
    output logic sel_ctat
);

    localparam logic [1:0] KEY = 2'b10;
    localparam logic [1:0] CODE_PTAT = 2'b01;
    localparam logic [1:0] CODE_CTAT = 2'b10;

    // The counter saturates at 4, which stands for the fifth edge and on, so
    // a long frame can never wrap back to a fourth edge.
    localparam logic [2:0] COUNT_FULL = 3'd4;

    logic [2:0] bit_count;
    logic [2:0] shift;
    logic       frame_clear_n;
    logic       fourth_edge;
    logic [1:0] code;
    logic       load_ptat;
    logic       load_ctat;

    // The frame state is cleared asynchronously while test_cs_n is high, so
    // test_sck stays the only clock. The protocol keeps this safe: test_cs_n
    // falls at least half a period before the first rising test_sck and rises
    // after the last one, so the clear never releases next to an active edge.
    assign frame_clear_n = test_rst_n & ~test_cs_n;

    // Bit counter and shift register
    always_ff @(posedge test_sck or negedge frame_clear_n) begin
        if (!frame_clear_n) begin
            bit_count <= 3'd0;
            shift     <= 3'b000;
        end else begin
            if (bit_count != COUNT_FULL)
                bit_count <= bit_count + 3'd1;
            shift <= {shift[1:0], test_sdi};
        end
    end

    // Select decode
    assign fourth_edge = (bit_count == 3'd3);
    assign code        = {shift[0], test_sdi};
    assign load_ptat   = fourth_edge && shift[2:1] == KEY && code == CODE_PTAT;
    assign load_ctat   = fourth_edge && shift[2:1] == KEY && code == CODE_CTAT;

    // Select register
    // Every edge of a frame other than a keyed fourth one clears it, and
    // edges with test_cs_n high leave it alone so the tester can measure.
    always_ff @(posedge test_sck or negedge test_rst_n) begin
        if (!test_rst_n) begin
            sel_ptat <= 1'b0;
            sel_ctat <= 1'b0;
        end else if (!test_cs_n) begin
            sel_ptat <= load_ptat;
            sel_ctat <= load_ctat;
        end
    end

endmodule
