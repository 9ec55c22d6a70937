// ---------------------------------------------------------------------------
// selftest_tb.sv  --  self-checking testbench of the sequencer
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module selftest_tb;

    import analog_model::*;

    localparam real PERIOD      = 80.0;     // ns, 12.5 MHz
    localparam int  CYCLE_LIMIT = 5000;     // whole run
    localparam int  TEST_LIMIT  = 90;       // one test, 4 clamp and 63 count cycles
    localparam int  CLAMP_DELAY = 20;       // ns, CLAMP to the outputs at the rail

    // -----------------------------------------------------------------------
    // Clock, sequencer and analog top
    // -----------------------------------------------------------------------

    logic       CLK   = 1'b0;
    logic       RST_N = 1'b0;
    logic       TEST  = 1'b0;
    logic       PD    = 1'b0;
    wire        ABOVE;
    wire        BELOW;
    wire        CLAMP;
    wire        BUSY;
    wire        DONE;
    wire        PASS;
    wire  [5:0] COUNT;

    // The clock can be stopped, keeping its phase, by clearing clock_on.
    logic clock_on = 1'b1;

    always #(PERIOD / 2)
        if (clock_on)
            CLK = ~CLK;

    selftest dut (
        .CLK   (CLK),
        .RST_N (RST_N),
        .TEST  (TEST),
        .ABOVE (ABOVE),
        .BELOW (BELOW),
        .PD    (PD),
        .CLAMP (CLAMP),
        .BUSY  (BUSY),
        .DONE  (DONE),
        .PASS  (PASS),
        .COUNT (COUNT)
    );

    analog_top analog (
        .CLAMP (CLAMP),
        .PD    (PD),
        .ABOVE (ABOVE),
        .BELOW (BELOW)
    );

    // -----------------------------------------------------------------------
    // Watchdog and monitors
    // -----------------------------------------------------------------------

    int cycles         = 0;
    int cycles_at_stop = 0;
    int clamp_cycles   = 0;
    int busy_starts    = 0;
    logic busy_last    = 1'b0;

    always @(posedge CLK) begin
        cycles = cycles + 1;
        if (cycles > CYCLE_LIMIT)
            $fatal(1, "selftest_tb: watchdog, %0d cycles", CYCLE_LIMIT);
    end

    // Outputs are sampled at the falling edge, half a cycle from the
    // sequencer's own edge.
    always @(negedge CLK) begin
        if (CLAMP === 1'b1)
            clamp_cycles = clamp_cycles + 1;
        if (BUSY === 1'b1 && busy_last !== 1'b1)
            busy_starts = busy_starts + 1;
        busy_last = BUSY;
    end

    // -----------------------------------------------------------------------
    // Case bookkeeping
    // -----------------------------------------------------------------------

    string case_name;
    bit    case_ok;
    int    cases    = 0;
    int    failures = 0;

    task automatic begin_case(input string name);
        case_name = name;
        case_ok   = 1'b1;
    endtask

    task automatic miss(input string what);
        $display("MISS %s: %s", case_name, what);
        case_ok = 1'b0;
    endtask

    task automatic end_case();
        cases = cases + 1;
        if (!case_ok)
            failures = failures + 1;
    endtask

    task automatic expect_outputs(input string when, input logic clamp, input logic busy,
                                  input logic done, input logic pass, input logic [5:0] count);
        if ({CLAMP, BUSY, DONE, PASS, COUNT} !== {clamp, busy, done, pass, count})
            miss($sformatf("%s: CLAMP %b BUSY %b DONE %b PASS %b COUNT %0d, expected %b %b %b %b %0d",
                           when, CLAMP, BUSY, DONE, PASS, COUNT, clamp, busy, done, pass, count));
    endtask

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------

    task automatic cycles_wait(input int count);
        repeat (count) @(negedge CLK);
    endtask

    task automatic pulse_test(input int length);
        @(negedge CLK);
        TEST = 1'b1;
        cycles_wait(length);
        TEST = 1'b0;
    endtask

    task automatic reset_sequencer();
        @(negedge CLK);
        RST_N = 1'b0;
        cycles_wait(2);
        RST_N = 1'b1;
        cycles_wait(1);
    endtask

    // Reset is asserted a quarter cycle after a rising edge and checked
    // before the next one, so the clear is seen to be asynchronous.
    task automatic reset_now(input string state);
        @(posedge CLK);
        #(PERIOD / 4);
        RST_N = 1'b0;
        #(PERIOD / 8);
        expect_outputs({"reset asserted in ", state}, 1'b0, 1'b0, 1'b0, 1'b0, 6'd0);
        cycles_wait(2);
        RST_N = 1'b1;
        cycles_wait(1);
        expect_outputs({"reset released in ", state}, 1'b0, 1'b0, 1'b0, 1'b0, 6'd0);
    endtask

    // PD is raised a quarter cycle after a rising edge and checked before
    // the next one, as reset is. The release is checked four cycles later,
    // after the two cycles of the clear synchroniser.
    task automatic power_down_now(input string state);
        @(posedge CLK);
        #(PERIOD / 4);
        PD = 1'b1;
        #(PERIOD / 8);
        expect_outputs({"PD raised in ", state}, 1'b0, 1'b0, 1'b0, 1'b0, 6'd0);
        repeat (4) begin
            cycles_wait(1);
            expect_outputs({"PD high in ", state}, 1'b0, 1'b0, 1'b0, 1'b0, 6'd0);
        end
        PD = 1'b0;
        cycles_wait(4);
        expect_outputs({"PD released in ", state}, 1'b0, 1'b0, 1'b0, 1'b0, 6'd0);
    endtask

    task automatic start_test(input int length = 2);
        clamp_cycles = 0;
        busy_starts  = 0;
        pulse_test(length);
    endtask

    // A TEST rise at a falling edge reaches the state machine at the third
    // rising edge. Just before that edge CLAMP tells HOLD from MEASURE, so
    // the case is known to pulse TEST in the state that it names.
    task automatic pulse_during(input int length, input logic clamp);
        @(negedge CLK);
        TEST = 1'b1;
        for (int k = 1; k <= length || k <= 2; k++) begin
            cycles_wait(1);
            if (k == length)
                TEST = 1'b0;
            if (k == 2 && (BUSY !== 1'b1 || CLAMP !== clamp))
                miss($sformatf("TEST rise not seen in %s", clamp ? "HOLD" : "MEASURE"));
        end
    endtask

    // Waits for DONE, then checks the result and that it holds with no
    // second test.
    task automatic finish_test(input logic [5:0] count, input logic pass);
        int waited = 0;
        while (BUSY !== 1'b1 && waited < 4) begin
            cycles_wait(1);
            waited = waited + 1;
        end
        if (BUSY !== 1'b1)
            miss("BUSY never rose");
        while (BUSY === 1'b1 && waited < TEST_LIMIT) begin
            if (DONE !== 1'b0 || PASS !== 1'b0)
                miss($sformatf("DONE %b PASS %b while BUSY", DONE, PASS));
            cycles_wait(1);
            waited = waited + 1;
        end
        expect_outputs("after the test", 1'b0, 1'b0, 1'b1, pass, count);
        cycles_wait(4);
        expect_outputs("four cycles later", 1'b0, 1'b0, 1'b1, pass, count);
        if (clamp_cycles != 4)
            miss($sformatf("CLAMP high for %0d cycles, expected 4", clamp_cycles));
        if (busy_starts != 1)
            miss($sformatf("%0d tests started, expected 1", busy_starts));
    endtask

    task automatic run_test(input logic [5:0] count, input logic pass);
        start_test();
        finish_test(count, pass);
    endtask

    // -----------------------------------------------------------------------
    // Parts
    // -----------------------------------------------------------------------

    // A good part: the clamp lifts the common mode above the window and it
    // enters the window a given time after the release.
    task automatic good_part(input int recovery);
        analog.part(INSIDE);
        analog.on_clamp(CLAMP_DELAY, HIGH);
        analog.on_release(recovery, INSIDE);
    endtask

    task automatic dead_clamp_part();
        analog.part(INSIDE);
    endtask

    // -----------------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------------

    // Recovery delays are odd multiples of half a period from the release
    // edge, so ABOVE and BELOW always change at a falling clock edge.
    initial begin
        good_part(120);

        begin_case("power-up reset");
        RST_N = 1'b0;
        cycles_wait(3);
        expect_outputs("reset asserted", 1'b0, 1'b0, 1'b0, 1'b0, 6'd0);
        RST_N = 1'b1;
        cycles_wait(4);
        expect_outputs("reset released", 1'b0, 1'b0, 1'b0, 1'b0, 6'd0);
        end_case();

        // passing parts
        begin_case("recovery 40 ns, count 4");
        good_part(40);
        run_test(6'd4, 1'b1);
        end_case();

        begin_case("recovery 120 ns, count 5");
        good_part(120);
        run_test(6'd5, 1'b1);
        end_case();

        begin_case("recovery 200 ns, count 6");
        good_part(200);
        run_test(6'd6, 1'b1);
        end_case();

        begin_case("recovery 280 ns, count 7");
        good_part(280);
        run_test(6'd7, 1'b1);
        end_case();

        begin_case("ABOVE late in the clamp, count 6");
        analog.part(INSIDE);
        analog.on_clamp(120, HIGH);
        analog.on_release(200, INSIDE);
        run_test(6'd6, 1'b1);
        end_case();

        // late parts
        begin_case("recovery 360 ns, count 8");
        good_part(360);
        run_test(6'd8, 1'b0);
        end_case();

        begin_case("recovery 520 ns, count 10");
        good_part(520);
        run_test(6'd10, 1'b0);
        end_case();

        begin_case("no recovery, timeout");
        analog.part(INSIDE);
        analog.on_clamp(CLAMP_DELAY, HIGH);
        run_test(6'd63, 1'b0);
        end_case();

        // clamp faults
        begin_case("dead clamp");
        dead_clamp_part();
        run_test(6'd2, 1'b0);
        end_case();

        begin_case("clamp to the wrong rail, BELOW instead of ABOVE");
        analog.part(INSIDE);
        analog.on_clamp(CLAMP_DELAY, LOW);
        analog.on_release(200, INSIDE);
        run_test(6'd6, 1'b0);
        end_case();

        begin_case("dead clamp, common mode above the window until the clamp");
        analog.part(HIGH);
        analog.on_clamp(CLAMP_DELAY, INSIDE);
        run_test(6'd2, 1'b0);
        end_case();

        // ringing and glitches
        begin_case("undershoot through BELOW, count 6");
        analog.part(INSIDE);
        analog.on_clamp(CLAMP_DELAY, HIGH);
        analog.on_release(120, LOW);
        analog.on_release(200, INSIDE);
        run_test(6'd6, 1'b1);
        end_case();

        begin_case("undershoot through BELOW, count 9");
        analog.part(INSIDE);
        analog.on_clamp(CLAMP_DELAY, HIGH);
        analog.on_release(120, LOW);
        analog.on_release(440, INSIDE);
        run_test(6'd9, 1'b0);
        end_case();

        begin_case("one-cycle window glitch, entry at count 7");
        analog.part(INSIDE);
        analog.on_clamp(CLAMP_DELAY, HIGH);
        analog.on_release(120, INSIDE);
        analog.on_release(200, HIGH);
        analog.on_release(280, INSIDE);
        run_test(6'd7, 1'b1);
        end_case();

        begin_case("one-cycle window glitch, entry at count 8");
        analog.part(INSIDE);
        analog.on_clamp(CLAMP_DELAY, HIGH);
        analog.on_release(120, INSIDE);
        analog.on_release(200, HIGH);
        analog.on_release(360, INSIDE);
        run_test(6'd8, 1'b0);
        end_case();

        // TEST during a test
        begin_case("TEST pulse in HOLD");
        good_part(200);
        start_test(1);
        pulse_during(2, 1'b1);
        finish_test(6'd6, 1'b1);
        end_case();

        begin_case("TEST pulses in MEASURE");
        good_part(280);
        start_test();
        cycles_wait(2);
        pulse_during(1, 1'b0);
        pulse_during(1, 1'b0);
        finish_test(6'd7, 1'b1);
        end_case();

        begin_case("TEST held high through the test");
        good_part(120);
        clamp_cycles = 0;
        busy_starts  = 0;
        @(negedge CLK);
        TEST = 1'b1;
        finish_test(6'd5, 1'b1);
        TEST = 1'b0;
        cycles_wait(4);
        expect_outputs("after TEST fell", 1'b0, 1'b0, 1'b1, 1'b1, 6'd5);
        end_case();

        begin_case("TEST glitch between clock edges");
        good_part(120);
        @(posedge CLK);
        #(PERIOD / 8);
        TEST = 1'b1;
        #(PERIOD / 4);
        TEST = 1'b0;
        cycles_wait(6);
        expect_outputs("after the glitch", 1'b0, 1'b0, 1'b1, 1'b1, 6'd5);
        end_case();

        // repeated tests
        begin_case("pass after a fail");
        good_part(360);
        run_test(6'd8, 1'b0);
        good_part(120);
        run_test(6'd5, 1'b1);
        end_case();

        begin_case("fail after a pass");
        good_part(200);
        run_test(6'd6, 1'b1);
        dead_clamp_part();
        run_test(6'd2, 1'b0);
        end_case();

        // reset in every state
        begin_case("reset in IDLE after a pass");
        good_part(120);
        run_test(6'd5, 1'b1);
        reset_now("IDLE");
        cycles_wait(4);
        expect_outputs("idle after reset", 1'b0, 1'b0, 1'b0, 1'b0, 6'd0);
        run_test(6'd5, 1'b1);
        end_case();

        begin_case("reset in HOLD");
        good_part(120);
        start_test();
        cycles_wait(2);
        if (CLAMP !== 1'b1 || BUSY !== 1'b1)
            miss("not in HOLD before reset");
        reset_now("HOLD");
        cycles_wait(4);
        expect_outputs("idle after reset", 1'b0, 1'b0, 1'b0, 1'b0, 6'd0);
        run_test(6'd5, 1'b1);
        end_case();

        begin_case("reset in MEASURE");
        good_part(520);
        start_test();
        cycles_wait(8);
        if (CLAMP !== 1'b0 || BUSY !== 1'b1)
            miss("not in MEASURE before reset");
        reset_now("MEASURE");
        cycles_wait(4);
        expect_outputs("idle after reset", 1'b0, 1'b0, 1'b0, 1'b0, 6'd0);
        good_part(200);
        run_test(6'd6, 1'b1);
        end_case();

        begin_case("TEST pulse inside reset");
        @(negedge CLK);
        RST_N = 1'b0;
        pulse_test(2);
        cycles_wait(1);
        RST_N = 1'b1;
        cycles_wait(6);
        expect_outputs("after reset", 1'b0, 1'b0, 1'b0, 1'b0, 6'd0);
        end_case();

        // power-down in every state
        begin_case("PD in IDLE after a fail");
        good_part(360);
        run_test(6'd8, 1'b0);
        power_down_now("IDLE");
        good_part(120);
        run_test(6'd5, 1'b1);
        end_case();

        begin_case("PD after DONE with PASS high");
        good_part(120);
        run_test(6'd5, 1'b1);
        power_down_now("IDLE after a pass");
        run_test(6'd5, 1'b1);
        end_case();

        begin_case("PD in HOLD");
        good_part(120);
        start_test();
        cycles_wait(2);
        if (CLAMP !== 1'b1 || BUSY !== 1'b1)
            miss("not in HOLD before PD");
        power_down_now("HOLD");
        good_part(120);
        run_test(6'd5, 1'b1);
        end_case();

        begin_case("PD in MEASURE");
        good_part(520);
        start_test();
        cycles_wait(8);
        if (CLAMP !== 1'b0 || BUSY !== 1'b1)
            miss("not in MEASURE before PD");
        power_down_now("MEASURE");
        good_part(200);
        run_test(6'd6, 1'b1);
        end_case();

        // The clock stops high, a quarter cycle after its last rising edge,
        // so nothing but the asynchronous clear can lower CLAMP.
        begin_case("PD in HOLD with the clock stopped");
        good_part(120);
        start_test();
        cycles_wait(2);
        if (CLAMP !== 1'b1 || BUSY !== 1'b1)
            miss("not in HOLD before PD");
        @(posedge CLK);
        #(PERIOD / 4);
        clock_on       = 1'b0;
        cycles_at_stop = cycles;
        PD             = 1'b1;
        #1;
        expect_outputs("PD raised, clock stopped", 1'b0, 1'b0, 1'b0, 1'b0, 6'd0);
        #(10 * PERIOD);
        expect_outputs("PD held, clock stopped", 1'b0, 1'b0, 1'b0, 1'b0, 6'd0);
        PD = 1'b0;
        #(2 * PERIOD);
        expect_outputs("PD released, clock stopped", 1'b0, 1'b0, 1'b0, 1'b0, 6'd0);
        if (cycles != cycles_at_stop)
            miss($sformatf("%0d clock edges while stopped", cycles - cycles_at_stop));
        clock_on = 1'b1;
        cycles_wait(4);
        expect_outputs("clock restarted", 1'b0, 1'b0, 1'b0, 1'b0, 6'd0);
        good_part(120);
        run_test(6'd5, 1'b1);
        end_case();

        begin_case("TEST pulse inside power-down");
        good_part(120);
        run_test(6'd5, 1'b1);
        busy_starts = 0;
        @(negedge CLK);
        PD = 1'b1;
        pulse_test(2);
        cycles_wait(1);
        PD = 1'b0;
        cycles_wait(6);
        expect_outputs("after power-down", 1'b0, 1'b0, 1'b0, 1'b0, 6'd0);
        if (busy_starts != 0)
            miss($sformatf("%0d tests started, expected none", busy_starts));
        end_case();

        $display("result failures %0d of %0d cases", failures, cases);
        $finish;
    end

endmodule
