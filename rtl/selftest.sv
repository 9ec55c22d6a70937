// ---------------------------------------------------------------------------
// selftest.sv  --  clamp-and-release self-test sequencer
// ---------------------------------------------------------------------------

module selftest (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TEST,
    input  logic       ABOVE,
    input  logic       BELOW,
    input  logic       PD,
    output logic       CLAMP,
    output logic       BUSY,
    output logic       DONE,
    output logic       PASS,
    output logic [5:0] COUNT
);

    // -----------------------------------------------------------------------
    // Parameters
    // -----------------------------------------------------------------------

    localparam logic [1:0] CLAMP_LAST = 2'd3;    // four cycles of clamp
    localparam logic [5:0] COUNT_PASS = 6'd7;
    localparam logic [5:0] COUNT_LAST = 6'd63;

    typedef enum logic [1:0] {
        IDLE    = 2'b00,
        HOLD    = 2'b01,
        MEASURE = 2'b10
    } state_t;

    state_t     state;
    logic [1:0] clamp_cycles;
    logic [5:0] count_next;
    logic       above_seen;
    logic       window_last;

    // -----------------------------------------------------------------------
    // Clear
    // -----------------------------------------------------------------------

    // RST_N low or PD high clears every register at once, with no clock.
    // The clear is released through two flops, so that every register
    // leaves it on the same rising edge of CLK.
    logic       clear_request_n;
    logic [1:0] clear_sync;
    logic       clear_n;

    assign clear_request_n = RST_N & ~PD;

    always_ff @(posedge CLK or negedge clear_request_n) begin
        if (!clear_request_n)
            clear_sync <= '0;
        else
            clear_sync <= {clear_sync[0], 1'b1};
    end

    assign clear_n = clear_sync[1];

    // -----------------------------------------------------------------------
    // Synchronisers and edge detector
    // -----------------------------------------------------------------------

    logic [1:0] above_sync;
    logic [1:0] below_sync;
    logic [2:0] test_sync;
    logic       test_rise;
    logic       window;

    always_ff @(posedge CLK or negedge clear_n) begin
        if (!clear_n) begin
            above_sync <= '0;
            below_sync <= '0;
            test_sync  <= '0;
        end else begin
            above_sync <= {above_sync[0], ABOVE};
            below_sync <= {below_sync[0], BELOW};
            test_sync  <= {test_sync[1:0], TEST};
        end
    end

    assign test_rise  = test_sync[1] & ~test_sync[2];
    assign window     = ~above_sync[1] & ~below_sync[1];
    assign count_next = COUNT + 6'd1;

    // -----------------------------------------------------------------------
    // Sequencer
    // -----------------------------------------------------------------------

    // COUNT is the number of cycles from the release to the cycle that
    // confirms the window, so it includes two cycles of synchroniser and one
    // of confirmation. CLAMP is written in every state, so an unreset
    // register can hold it for at most one pass through HOLD.
    always_ff @(posedge CLK or negedge clear_n) begin
        if (!clear_n) begin
            state        <= IDLE;
            CLAMP        <= 1'b0;
            DONE         <= 1'b0;
            PASS         <= 1'b0;
            COUNT        <= '0;
            clamp_cycles <= '0;
            above_seen   <= 1'b0;
            window_last  <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    CLAMP <= test_rise;
                    if (test_rise) begin
                        state        <= HOLD;
                        DONE         <= 1'b0;
                        PASS         <= 1'b0;
                        COUNT        <= '0;
                        clamp_cycles <= '0;
                        above_seen   <= 1'b0;
                    end
                end

                // The synchroniser delays ABOVE by two cycles, so only the
                // last two cycles of HOLD see samples taken with CLAMP high.
                HOLD: begin
                    clamp_cycles <= clamp_cycles + 2'd1;
                    if (above_sync[1] && clamp_cycles >= 2'd2)
                        above_seen <= 1'b1;
                    CLAMP <= (clamp_cycles != CLAMP_LAST);
                    if (clamp_cycles == CLAMP_LAST) begin
                        state       <= MEASURE;
                        window_last <= 1'b0;
                    end
                end

                MEASURE: begin
                    CLAMP       <= 1'b0;
                    COUNT       <= count_next;
                    window_last <= window;
                    if (window && window_last) begin
                        state <= IDLE;
                        DONE  <= 1'b1;
                        PASS  <= above_seen && (count_next <= COUNT_PASS);
                    end else if (COUNT >= COUNT_LAST - 6'd1) begin
                        state <= IDLE;
                        COUNT <= COUNT_LAST;
                        DONE  <= 1'b1;
                        PASS  <= 1'b0;
                    end
                end

                default: begin
                    state <= IDLE;
                    CLAMP <= 1'b0;
                end
            endcase
        end
    end

    assign BUSY = (state != IDLE);

endmodule
