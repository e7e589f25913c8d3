// gain_ctrl for d_cosim
// The step-change bench drives the switches through the kit inverters as transistors, so this
// wrapper hands ngspice the registers behind gain_ctrl's inverters: out_off (an output device
// off) and tap_on (a twin on), both low in reset. d_cosim's outputs are low in ngspice's
// operating point, before Icarus runs, so that point is the reset state.

`timescale 1ns / 1ps
`default_nettype none

module gain_ctrl_cosim (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       load,
    input  wire [1:0] code,
    output wire       busy,
    output wire [7:0] out_off,
    output wire [7:0] tap_on
);

    wire [7:0] en_out_n;
    wire [7:0] en_tap_n;

    gain_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .code(code),
        .load(load),
        .busy(busy),
        .en_out_n(en_out_n),
        .en_tap_n(en_tap_n)
    );

    assign out_off = en_out_n;
    assign tap_on = ~en_tap_n;

endmodule

`default_nettype wire
