// ---------------------------------------------------------------------------
// analog_top.sv  --  behavioural analog top for the logic bench
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

package analog_model;

    // output common mode against the window
    typedef enum logic [1:0] {
        INSIDE = 2'd0,
        HIGH   = 2'd1,
        LOW    = 2'd2
    } region_t;

endpackage

module analog_top (
    input  logic CLAMP,
    input  logic PD,
    output logic ABOVE,
    output logic BELOW
);

    import analog_model::*;

    localparam int STEPS = 4;

    // -----------------------------------------------------------------------
    // Part under test
    // -----------------------------------------------------------------------

    // Each schedule is a list of (delay from the CLAMP edge, region) steps.
    // The last region holds until the next CLAMP edge.
    region_t region;
    int      clamp_delay   [STEPS];
    region_t clamp_region  [STEPS];
    int      clamp_steps;
    int      release_delay [STEPS];
    region_t release_region[STEPS];
    int      release_steps;
    int      epoch;
    logic    clamp_last;

    initial begin
        region        = INSIDE;
        clamp_steps   = 0;
        release_steps = 0;
        epoch         = 0;
        clamp_last    = 1'b0;
    end

    // The window comparator has no bias in power-down, so its outputs are
    // driven unknown there to show that the sequencer ignores them.
    assign ABOVE = (PD === 1'b0) ? (region == HIGH) : 1'bx;
    assign BELOW = (PD === 1'b0) ? (region == LOW)  : 1'bx;

    task automatic part(input region_t rest);
        epoch         = epoch + 1;
        region        = rest;
        clamp_steps   = 0;
        release_steps = 0;
    endtask

    task automatic on_clamp(input int delay, input region_t next);
        if (clamp_steps == STEPS)
            $fatal(1, "analog_top: more than %0d clamp steps", STEPS);
        clamp_delay[clamp_steps]  = delay;
        clamp_region[clamp_steps] = next;
        clamp_steps               = clamp_steps + 1;
    endtask

    task automatic on_release(input int delay, input region_t next);
        if (release_steps == STEPS)
            $fatal(1, "analog_top: more than %0d release steps", STEPS);
        release_delay[release_steps]  = delay;
        release_region[release_steps] = next;
        release_steps                 = release_steps + 1;
    endtask

    // -----------------------------------------------------------------------
    // Response to CLAMP
    // -----------------------------------------------------------------------

    // A newer CLAMP edge or part bumps the epoch, so a schedule still
    // running from an earlier edge stops changing the region.
    task automatic follow(input int mine, input logic clamped);
        int elapsed = 0;
        int steps   = clamped ? clamp_steps : release_steps;
        for (int k = 0; k < steps; k++) begin
            int delay = clamped ? clamp_delay[k] : release_delay[k];
            #(delay - elapsed);
            elapsed = delay;
            if (mine != epoch)
                return;
            if (clamped)
                region = clamp_region[k];
            else
                region = release_region[k];
        end
    endtask

    // Only 0-to-1 and 1-to-0 edges count, so the X of CLAMP before reset
    // starts no schedule.
    always @(CLAMP) begin
        if (CLAMP === 1'b1 && clamp_last === 1'b0 || CLAMP === 1'b0 && clamp_last === 1'b1) begin
            epoch = epoch + 1;
            fork
                follow(epoch, CLAMP);
            join_none
        end
        if (CLAMP === 1'b0 || CLAMP === 1'b1)
            clamp_last = CLAMP;
    end

endmodule
