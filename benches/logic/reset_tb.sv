// ---------------------------------------------------------------------------
// reset_tb.sv  --  unknown outputs of the sequencer after reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD      = 80.0;     // ns, 12.5 MHz
    localparam int  CYCLE_LIMIT = 200;
    localparam int  SEED        = 1013;

    // -----------------------------------------------------------------------
    // Clock and sequencers
    // -----------------------------------------------------------------------

    // Two sequencers share the clock, reset and PD. The inputs of the first
    // stay unknown until reset, and those of the second toggle through 0, 1,
    // X and Z. A toggled TEST can start a test before reset and make
    // registers known, so only the first sequencer shows a register that
    // reset leaves unknown. A third sequencer is held in power-down from
    // time zero with no clock and no reset, and takes the toggled inputs.
    logic       CLK   = 1'b0;
    logic       RST_N = 1'bx;
    logic       PD    = 1'b0;
    logic [2:0] held_inputs    = 3'bxxx;    // TEST ABOVE BELOW
    logic [2:0] toggled_inputs = 3'bxxx;
    wire  [9:0] held_outputs;               // CLAMP BUSY DONE PASS COUNT
    wire  [9:0] toggled_outputs;
    wire  [9:0] asleep_outputs;

    // The clock can be stopped, keeping its phase, by clearing clock_on.
    logic clock_on = 1'b1;

    always #(PERIOD / 2)
        if (clock_on)
            CLK = ~CLK;

    selftest held (
        .CLK   (CLK),
        .RST_N (RST_N),
        .TEST  (held_inputs[2]),
        .ABOVE (held_inputs[1]),
        .BELOW (held_inputs[0]),
        .PD    (PD),
        .CLAMP (held_outputs[9]),
        .BUSY  (held_outputs[8]),
        .DONE  (held_outputs[7]),
        .PASS  (held_outputs[6]),
        .COUNT (held_outputs[5:0])
    );

    selftest toggled (
        .CLK   (CLK),
        .RST_N (RST_N),
        .TEST  (toggled_inputs[2]),
        .ABOVE (toggled_inputs[1]),
        .BELOW (toggled_inputs[0]),
        .PD    (PD),
        .CLAMP (toggled_outputs[9]),
        .BUSY  (toggled_outputs[8]),
        .DONE  (toggled_outputs[7]),
        .PASS  (toggled_outputs[6]),
        .COUNT (toggled_outputs[5:0])
    );

    selftest asleep (
        .CLK   (1'b0),
        .RST_N (1'b1),
        .TEST  (toggled_inputs[2]),
        .ABOVE (toggled_inputs[1]),
        .BELOW (toggled_inputs[0]),
        .PD    (1'b1),
        .CLAMP (asleep_outputs[9]),
        .BUSY  (asleep_outputs[8]),
        .DONE  (asleep_outputs[7]),
        .PASS  (asleep_outputs[6]),
        .COUNT (asleep_outputs[5:0])
    );

    int cycles = 0;

    always @(posedge CLK) begin
        cycles = cycles + 1;
        if (cycles > CYCLE_LIMIT)
            $fatal(1, "reset_tb: watchdog, %0d cycles", CYCLE_LIMIT);
    end

    // -----------------------------------------------------------------------
    // Inputs and checks
    // -----------------------------------------------------------------------

    int seed    = SEED;
    int checked = 0;
    int unknown = 0;

    function automatic logic [2:0] random_inputs();
        logic [2:0] levels;
        for (int k = 0; k < 3; k++)
            case ($unsigned($random(seed)) % 4)
                0:       levels[k] = 1'b0;
                1:       levels[k] = 1'b1;
                2:       levels[k] = 1'bx;
                default: levels[k] = 1'bz;
            endcase
        return levels;
    endfunction

    task automatic check_one(input string name, input string when, input logic [9:0] outputs);
        int bad = 0;
        for (int k = 0; k < 10; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
                bad = bad + 1;
        checked = checked + 10;
        unknown = unknown + bad;
        if (bad != 0)
            $display("UNKNOWN %s, %s: CLAMP %b BUSY %b DONE %b PASS %b COUNT %b", name, when,
                     outputs[9], outputs[8], outputs[7], outputs[6], outputs[5:0]);
    endtask

    // In power-down every output must also be low. A known output that is
    // high stops the run, because it is no unknown bit to count.
    task automatic check_cleared(input string name, input string when, input logic [9:0] outputs);
        check_one(name, when, outputs);
        for (int k = 0; k < 10; k++)
            if (outputs[k] === 1'b1)
                $fatal(1, "reset_tb: %s, %s: CLAMP %b BUSY %b DONE %b PASS %b COUNT %b in power-down",
                       name, when, outputs[9], outputs[8], outputs[7], outputs[6], outputs[5:0]);
    endtask

    task automatic check_known(input string when);
        check_one("held", when, held_outputs);
        check_one("toggled", when, toggled_outputs);
        check_cleared("asleep", when, asleep_outputs);
    endtask

    task automatic check_powered_down(input string when);
        check_cleared("held", when, held_outputs);
        check_cleared("toggled", when, toggled_outputs);
        check_cleared("asleep", when, asleep_outputs);
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    initial begin
        // no reset yet
        #1;
        check_cleared("asleep", "power-up", asleep_outputs);
        repeat (3) @(negedge CLK);
        RST_N = 1'b1;
        repeat (8) begin
            @(negedge CLK);
            toggled_inputs = random_inputs();
            #(PERIOD / 4);
            toggled_inputs = random_inputs();
        end

        // Reset is asserted between clock edges, so only its asynchronous
        // path can clear the outputs before the check.
        @(posedge CLK);
        #(PERIOD / 4);
        RST_N = 1'b0;
        #1;
        check_known("reset asserted");
        repeat (6) begin
            @(negedge CLK);
            held_inputs    = random_inputs();
            toggled_inputs = random_inputs();
            #1;
            check_known("inputs toggling in reset");
        end

        // release with TEST low and the comparator inputs still unknown
        @(negedge CLK);
        held_inputs[2]    = 1'b0;
        toggled_inputs[2] = 1'b0;
        #(PERIOD / 4);
        RST_N = 1'b1;
        repeat (8) begin
            @(negedge CLK);
            held_inputs[1:0]    = random_inputs();
            toggled_inputs[1:0] = random_inputs();
            #1;
            check_known("idle after release");
        end

        // one whole test after reset, with a dead clamp
        @(negedge CLK);
        held_inputs    = 3'b100;
        toggled_inputs = 3'b100;
        repeat (2) @(negedge CLK);
        held_inputs[2]    = 1'b0;
        toggled_inputs[2] = 1'b0;
        repeat (16) begin
            @(negedge CLK);
            check_known("test after reset");
        end
        if (held_outputs[7] !== 1'b1 || toggled_outputs[7] !== 1'b1)
            $fatal(1, "reset_tb: the test after reset did not end");

        // power-down in HOLD, clock stopped
        @(negedge CLK);
        held_inputs    = 3'b100;
        toggled_inputs = 3'b100;
        repeat (2) @(negedge CLK);
        held_inputs[2]    = 1'b0;
        toggled_inputs[2] = 1'b0;
        repeat (2) @(negedge CLK);
        if (held_outputs[9] !== 1'b1 || toggled_outputs[9] !== 1'b1)
            $fatal(1, "reset_tb: no clamp before power-down");
        @(posedge CLK);
        #(PERIOD / 4);
        clock_on = 1'b0;
        PD       = 1'b1;
        #1;
        check_powered_down("PD raised, clock stopped");
        repeat (8) begin
            #(PERIOD / 2);
            held_inputs    = random_inputs();
            toggled_inputs = random_inputs();
            #1;
            check_powered_down("inputs toggling in power-down");
        end

        // Only a clock edge releases the clear.
        held_inputs    = 3'b000;
        toggled_inputs = 3'b000;
        PD             = 1'b0;
        #(2 * PERIOD);
        check_powered_down("PD released, clock stopped");
        clock_on = 1'b1;
        repeat (4) begin
            @(negedge CLK);
            #1;
            check_known("idle after power-down");
        end

        $display("result reset_unknown %0d of %0d bits", unknown, checked);
        $finish;
    end

endmodule
