/* A register behind a clock gate, driving one output through an inverter and the other
   directly, in the form yosys writes */

module pair(clk, rst_n, d, q);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [1:0] d;
  wire [1:0] d;
  output [1:0] q;
  wire [1:0] q;
  wire _0_;
  wire gclk;
  wire [1:0] state;
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK(clk),
    .GATE(d[1]),
    .GCLK(gclk)
  );
  sky130_fd_sc_hd__dfrtp_1 _1_ (
    .CLK(gclk),
    .D(d[0]),
    .Q(state[0]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__inv_2 \drivers[0].out_driver  (
    .A(state[0]),
    .Y(_0_)
  );
  assign q[0] = _0_;
  assign { q[1], state[1] } = { state[0], _0_ };
endmodule
