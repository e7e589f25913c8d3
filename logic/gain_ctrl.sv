// Gain-control logic of frost-balun
//
// Unit i's output device is on while the walk's position p (in half-steps) is below 2i+2 and
// its twin while p is at least 2i+1, so at p = 2i+1 both are on and the width at d1 and d2 never
// drops. p moves one half-step a clock: a unit's twin takes over one clock before its output
// device lets go, and the next unit starts a clock after that. A unit a clock moved the mixer's
// common mode too fast (design notes, "The gain-step walk"). p is held in the units' own
// registers: out_on is a thermometer from the top, tap_on one from the bottom.

`timescale 1ns / 1ps
`default_nettype none

module gain_ctrl #(
    parameter int UNITS = 8,
    parameter int STEP6 = 5,
    parameter int STEP12 = 8
) (
    input  wire             clk,
    input  wire             rst_n,
    input  wire [1:0]       code,
    input  wire             load,
    output wire             busy,
    output wire [UNITS-1:0] en_out_n,
    output wire [UNITS-1:0] en_tap_n
);

    logic [1:0]       code_q;
    logic [UNITS-1:0] out_on;
    logic [UNITS-1:0] tap_on;
    logic [UNITS-1:0] target;
    logic [UNITS-1:0] out_next;
    logic [UNITS-1:0] tap_next;
    logic [UNITS-1:0] tap_below;
    logic [UNITS-1:0] out_above;
    logic             up;
    logic             down;
    logic             handover;
    wire              gclk;

    // target as a thermometer: unit i ends steered when i < T (operators, not a case, so that
    // an unknown code stays unknown in simulation)
    for (genvar i = 0; i < UNITS; i++) begin : targets
        assign target[i] = code_q[1] ? 1'(i < STEP12) : code_q[0] & 1'(i < STEP6);
    end

    // p < 2T: a unit to be steered still has its output device on;
    // p > 2T: a unit to be left has its twin on
    assign up = |(target & out_on);
    assign down = |(~target & tap_on);
    assign busy = up | down;

    // neighbours: the twin of the unit below and the output device of the unit above, with a
    // steered unit below the first and an unsteered one above the last
    assign tap_below = {tap_on[UNITS-2:0], 1'b1};
    assign out_above = {1'b1, out_on[UNITS-1:1]};

    // next position: with no unit in its hand-over, the next twin turns on (walking down, the
    // next output device); with one in its hand-over, the device it takes over from lets go
    assign handover = |(out_on & tap_on);
    assign tap_next = up ? (handover ? tap_on : tap_on | (target & tap_below))
                    : down ? (handover ? tap_on & ~out_on : tap_on) : tap_on;
    assign out_next = up ? (handover ? out_on & ~tap_on : out_on)
                    : down ? (handover ? out_on : out_on | (~target & out_above)) : out_on;

    // registers clocked only on a load or during a walk
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK(clk),
        .GATE(load | busy),
        .GCLK(gclk)
    );

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            code_q <= 2'b00;
            out_on <= '1;
            tap_on <= '0;
        end else begin
            if (load) code_q <= code;
            out_on <= out_next;
            tap_on <= tap_next;
        end
    end

    // one kit inverter from each register to its en line
    for (genvar i = 0; i < UNITS; i++) begin : drivers
        sky130_fd_sc_hd__inv_2 out_driver (
            .A(out_on[i]),
            .Y(en_out_n[i])
        );
        sky130_fd_sc_hd__inv_2 tap_driver (
            .A(tap_on[i]),
            .Y(en_tap_n[i])
        );
    end

endmodule

`default_nettype wire
