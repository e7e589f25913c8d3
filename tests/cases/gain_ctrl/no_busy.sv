// A gain_ctrl header of six units without busy, for tests/test_datasheet.py
module gain_ctrl #(
    parameter int UNITS = 6,
    parameter int STEP6 = 3,  // units steered at -6 dB
    parameter int STEP12 = 6
) (
    input  wire             clk,
    input  wire             rst_n,
    input  wire [1:0]       code,
    input  wire             load,
    /* active low */
    output wire [UNITS-1:0] en_out_n,
    output wire [UNITS-1:0] en_tap_n
);
endmodule
