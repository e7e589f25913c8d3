// Reset test of gain_ctrl
//
// Starts from power-up with every register unknown, the clock running and the inputs at known
// levels, asserts rst_n and counts the output bits (busy, en_out_n, en_tap_n) that are unknown
// or floating: at once, at each falling edge while reset is held, and after the release while
// the block idles and then walks to code 10 and back.

`timescale 1ns / 1ps
`default_nettype none

module gain_ctrl_reset_tb;

    localparam int UNITS = 8;
    localparam int WIDTH = 2 * UNITS + 1;

    logic             clk = 1'b0;
    logic             rst_n = 1'b1;
    logic [1:0]       code = 2'b00;
    logic             load = 1'b0;
    wire              busy;
    wire  [UNITS-1:0] en_out_n;
    wire  [UNITS-1:0] en_tap_n;

    gain_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .code(code),
        .load(load),
        .busy(busy),
        .en_out_n(en_out_n),
        .en_tap_n(en_tap_n)
    );

    // 125 MHz
    always #4 clk = ~clk;

    int unknowns = 0;
    int bits = 0;
    int at_power_up = 0;

    function automatic int unknown_bits();
        logic [WIDTH-1:0] outputs = {busy, en_out_n, en_tap_n};
        int found = 0;
        for (int i = 0; i < WIDTH; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) found++;
        return found;
    endfunction

    task automatic count(input string when);
        int found = unknown_bits();
        bits += WIDTH;
        unknowns += found;
        if (found != 0)
            $display("%0d unknown output bits %s at %0t ns: busy %b en_out_n %b en_tap_n %b",
                     found, when, $time, busy, en_out_n, en_tap_n);
    endtask

    // a load of c, then its whole walk, counted each clock
    task automatic walk_to(input logic [1:0] c);
        load = 1'b1;
        code = c;
        @(negedge clk);
        load = 1'b0;
        code = 2'b00;
        count("after the load");
        repeat (2 * UNITS + 4) begin
            @(negedge clk);
            count("in the walk");
        end
    endtask

    initial begin
        // power-up: registers unknown, clock running, inputs known
        repeat (3) @(negedge clk);
        at_power_up = unknown_bits();

        // asynchronous reset between edges, counted past the unit delay of the kit's flip-flops
        #1 rst_n = 1'b0;
        #2 count("at reset");
        repeat (3) begin
            @(negedge clk);
            count("in reset");
        end

        // release, idle, then a walk to -12 dB and back
        #1 rst_n = 1'b1;
        repeat (4) begin
            @(negedge clk);
            count("after release");
        end
        walk_to(2'b10);
        walk_to(2'b00);

        $display("unknown output bits before reset: %0d of %0d", at_power_up, WIDTH);
        $display("output bits counted after reset: %0d", bits);
        $display("reset_unknowns = %0d", unknowns);
        if (bits == 0) $fatal(1, "no output bits counted");
        if (at_power_up == 0) $fatal(1, "outputs known before reset, so the test did not start from unknown registers");
        $finish;
    end

endmodule

`default_nettype wire
