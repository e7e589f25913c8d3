// Self-checking bench of gain_ctrl
//
// A reference model holds the walk as an integer position p in half-steps and the target T in
// units, and every output is compared with it at each falling clock edge. The stimulus is a
// directed part (every step to every other, changes in mid-walk both ways, load held high,
// resets) and a seeded random part. The gated clock inside the block is probed by name, and
// each of its rising edges while no walk is under way and load is low counts as a failure.

`timescale 1ns / 1ps
`default_nettype none

module gain_ctrl_tb;

    localparam int UNITS = 8;
    localparam int STEP6 = 5;
    localparam int STEP12 = 8;
    localparam int RANDOM_CYCLES = 20000;
    localparam int SEED = 1;
    localparam int SHOWN = 20;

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

    // reference model
    int p = 0;
    int t = 0;
    int failures = 0;
    int checks = 0;
    int seed = SEED;

    // coverage of the walk
    int reversals = 0;
    int loads_in_walk = 0;
    int loads_of_11 = 0;
    int idle_edges = 0;
    int gated_edges = 0;
    int last_move = 0;

    function automatic int units_for(logic [1:0] c);
        case (c)
            2'b00:   return 0;
            2'b01:   return STEP6;
            default: return STEP12;
        endcase
    endfunction

    function automatic int next_position(int position, int target);
        if (position < 2 * target) return position + 1;
        if (position > 2 * target) return position - 1;
        return position;
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL at %0t ns: %s (model p = %0d, T = %0d; busy %b en_out_n %b en_tap_n %b)",
                     $time, what, p, t, busy, en_out_n, en_tap_n);
    endtask

    // transitions of each en line since the last check, for glitches
    logic [UNITS-1:0] last_out_n = 'x;
    logic [UNITS-1:0] last_tap_n = 'x;
    int               changes_out [UNITS];
    int               changes_tap [UNITS];

    always @(en_out_n or en_tap_n) begin
        for (int i = 0; i < UNITS; i++) begin
            if (en_out_n[i] !== last_out_n[i]) changes_out[i]++;
            if (en_tap_n[i] !== last_tap_n[i]) changes_tap[i]++;
        end
        last_out_n = en_out_n;
        last_tap_n = en_tap_n;
    end

    // every output against the model
    task automatic check_outputs();
        logic [UNITS-1:0] want_out_n;
        logic [UNITS-1:0] want_tap_n;
        for (int i = 0; i < UNITS; i++) begin
            want_out_n[i] = !(p < 2 * i + 2);
            want_tap_n[i] = !(p >= 2 * i + 1);
        end
        checks += 5;
        if (busy !== (p != 2 * t)) fail("busy");
        if (en_out_n !== want_out_n) fail($sformatf("en_out_n, want %b", want_out_n));
        if (en_tap_n !== want_tap_n) fail($sformatf("en_tap_n, want %b", want_tap_n));
        // no unit with both devices off
        if ((en_out_n & en_tap_n) !== '0) fail("a unit with both devices off");
        // each line changes at most once between checks
        for (int i = 0; i < UNITS; i++) begin
            if (changes_out[i] > 1 || changes_tap[i] > 1) fail($sformatf("unit %0d glitched", i));
            changes_out[i] = 0;
            changes_tap[i] = 0;
        end
    endtask

    // clock edges the gate must pass: set with the inputs, before each rising edge
    logic gate_expected = 1'b0;

    always @(posedge clk) begin
        if (!gate_expected) begin
            idle_edges++;
            checks++;
        end
    end

    always @(posedge dut.clock_gate.GCLK) begin
        gated_edges++;
        if (!gate_expected) fail("gated clock edge with no walk and no load");
    end

    // one clock: inputs at the falling edge, the model at the rising edge, the check at the next
    // falling edge
    task automatic step(input logic next_load, input logic [1:0] next_code);
        int moved;
        load = next_load;
        code = next_code;
        gate_expected = next_load || (rst_n && p != 2 * t);
        @(posedge clk);
        if (!rst_n) begin
            p = 0;
            t = 0;
        end else begin
            if (next_load && p != 2 * t) loads_in_walk++;
            if (next_load && next_code == 2'b11) loads_of_11++;
            moved = next_position(p, t) - p;
            if (p % 2 == 1 && moved * last_move < 0) reversals++;
            if (moved != 0) last_move = moved;
            p += moved;
            if (next_load) t = units_for(next_code);
        end
        @(negedge clk);
        check_outputs();
    endtask

    // a code that load does not take
    function automatic logic [1:0] any_code();
        return 2'($random(seed));
    endfunction

    // clocks with load low until the walk ends, then idle clocks for the gate
    task automatic settle(input int idle);
        int bound = 4 * UNITS + 4;
        while (p != 2 * t && bound > 0) begin
            step(1'b0, any_code());
            bound--;
        end
        if (p != 2 * t) fail("model walk did not end");
        repeat (idle) step(1'b0, any_code());
    endtask

    task automatic go_to(input logic [1:0] c);
        step(1'b1, c);
        settle(2);
    endtask

    // from step start, a load of first, and after delay clocks of its walk a load of second
    task automatic change_mid_walk(input logic [1:0] start, input logic [1:0] first,
                                   input logic [1:0] second, input int delay);
        go_to(start);
        step(1'b1, first);
        repeat (delay - 1) step(1'b0, any_code());
        step(1'b1, second);
        settle(1);
    endtask

    // asynchronous reset between edges, held for some clocks with the clock running; checked
    // 2 ns later, past the unit delay of the kit's flip-flop models
    task automatic reset_for(input int clocks, input logic held_load);
        #1 rst_n = 1'b0;
        p = 0;
        t = 0;
        last_move = 0;
        #2 check_outputs();
        repeat (clocks) step(held_load, any_code());
        #1 rst_n = 1'b1;
    endtask

    int draw;

    initial begin
        // power-up reset
        reset_for(2, 1'b0);
        settle(3);

        // every step to every other step, code 11 included
        for (int from = 0; from < 4; from++) begin
            for (int to = 0; to < 4; to++) begin
                go_to(2'(from));
                go_to(2'(to));
            end
        end

        // a change of code after each number of clocks of a walk: reversals out of each
        // hand-over in both directions, and a walk that goes on or stops short
        for (int delay = 1; delay <= UNITS + 2; delay++) begin
            change_mid_walk(2'b00, 2'b10, 2'b00, delay);
            change_mid_walk(2'b10, 2'b00, 2'b11, delay);
            change_mid_walk(2'b00, 2'b11, 2'b01, delay);
            change_mid_walk(2'b10, 2'b00, 2'b01, delay);
            change_mid_walk(2'b00, 2'b01, 2'b10, delay);
        end

        // load held high: the same code, a code each clock, and two codes in turn
        go_to(2'b00);
        repeat (3 * UNITS) step(1'b1, 2'b01);
        repeat (3 * UNITS) step(1'b1, any_code());
        repeat (3 * UNITS) step(1'b1, 2'b10);
        for (int i = 0; i < 4 * UNITS; i++) step(1'b1, (i % 2) ? 2'b00 : 2'b10);
        for (int i = 0; i < 4 * UNITS; i++) step(1'b1, (i % 3) ? 2'b11 : 2'b00);
        settle(3);

        // reset in mid-walk, with load low and held high
        go_to(2'b00);
        step(1'b1, 2'b10);
        repeat (4) step(1'b0, any_code());
        reset_for(2, 1'b0);
        settle(3);
        go_to(2'b11);
        step(1'b1, 2'b00);
        repeat (3) step(1'b0, any_code());
        reset_for(3, 1'b1);
        settle(3);
        go_to(2'b01);

        // seeded random codes and load strobes, with bursts of load and rare resets
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            draw = $random(seed) & 1023;
            if (draw == 0) begin
                reset_for(1 + ($random(seed) & 3), 1'(($random(seed) & 1)));
            end else if (draw < 16) begin
                repeat (1 + ($random(seed) & 7)) step(1'b1, any_code());
            end else if (draw < 160) begin
                step(1'b1, any_code());
            end else begin
                step(1'b0, any_code());
            end
        end
        settle(3);

        $display("coverage: %0d reversals out of a hand-over, %0d loads during a walk, %0d loads of code 11",
                 reversals, loads_in_walk, loads_of_11);
        $display("coverage: %0d rising clock edges with the gate expected closed, %0d gated clock edges",
                 idle_edges, gated_edges);
        if (reversals == 0 || loads_in_walk == 0 || loads_of_11 == 0 || idle_edges == 0)
            fail("a directed case did not happen");
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        if (checks == 0) $fatal(1, "no checks ran");
        $finish;
    end

    // a run that stops advancing is broken
    initial begin
        #10ms;
        $fatal(1, "bench did not finish");
    end

endmodule

`default_nettype wire
