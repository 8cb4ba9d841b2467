// ============================================================================
// calibration.sv   resonator bank search by oscillation count
// ============================================================================
`timescale 1ns / 1ps

module calibration #(
    // model.oscillation.target_count() at R = 0.93525, typical corner
    parameter int unsigned TARGET = 276
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       pd,
    input  logic       osc,
    output logic [4:0] code,
    output logic       cal,
    output logic       done,
    output logic       error
);

    // ------------------------------------------------------------------------
    // Sequence constants, in clock cycles of 25 ns
    // ------------------------------------------------------------------------
    localparam int unsigned SETTLE_PERIODS = 4;
    localparam int unsigned COUNT_PERIODS  = 64;
    localparam int unsigned PERIOD_MIN     = 3;
    localparam int unsigned PERIOD_MAX     = 6;
    localparam int unsigned FIRST_TIMEOUT  = 80;                 // 2 us
    localparam int unsigned BIT_WATCHDOG   = COUNT_PERIODS * 12; // 768
    localparam int unsigned COUNT_LIMIT    = 512;
    localparam int unsigned WAKE_CYCLES    = 20;                 // 500 ns, the stage's wake-up limit
    localparam logic [4:0]  CODE_RESET     = 5'b10000;

    typedef enum logic [2:0] {
        IDLE,
        PARK,
        WAKE,
        FIRST,
        SETTLE,
        COUNT
    } state_t;

    state_t      state;
    logic [4:0]  trial;
    logic [9:0]  timer;
    logic [9:0]  cycles;
    logic [6:0]  edges;
    logic [2:0]  interval;
    logic        armed;

    // ------------------------------------------------------------------------
    // Power-down catch
    // ------------------------------------------------------------------------
    // A pd pulse shorter than a clock must still discard the bit, so pd sets
    // pd_seen asynchronously and the first clock edge with pd low clears it.
    // Reset sets it too, which leaves a single asynchronous pin on the flop.
    logic       pd_hold;
    logic       pd_seen;
    logic [1:0] pd_sync;
    logic       pd_event;

    assign pd_hold = pd | ~rst_n;

    always_ff @(posedge clk or posedge pd_hold)
        if (pd_hold) pd_seen <= 1'b1;
        else         pd_seen <= 1'b0;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) pd_sync <= 2'b11;
        else        pd_sync <= {pd_sync[0], pd_seen};

    assign pd_event = pd_sync[1];

    // ------------------------------------------------------------------------
    // Oscillation edges
    // ------------------------------------------------------------------------
    // osc is reset asynchronously by pd in the stage, so it is synchronised,
    // and one stage longer than pd so that a pd event always reaches the
    // state machine before an edge that the comparator's reset made.
    logic [3:0] osc_sync;
    logic       rise;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) osc_sync <= '0;
        else        osc_sync <= {osc_sync[2:0], osc};

    assign rise = osc_sync[2] & ~osc_sync[3];

    // ------------------------------------------------------------------------
    // Start edge
    // ------------------------------------------------------------------------
    logic start_q;
    logic begin_search;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) start_q <= 1'b0;
        else        start_q <= start;

    assign begin_search = start & ~start_q;

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------
    logic [9:0] elapsed;
    logic       period_ok;

    assign elapsed   = cycles + 10'd1;
    assign period_ok = armed && interval >= PERIOD_MIN && interval <= PERIOD_MAX;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= IDLE;
            code     <= CODE_RESET;
            trial    <= CODE_RESET;
            cal      <= 1'b0;
            done     <= 1'b0;
            error    <= 1'b0;
            timer    <= '0;
            cycles   <= '0;
            edges    <= '0;
            interval <= '0;
            armed    <= 1'b0;
        end else if (state == IDLE) begin
            if (begin_search) begin
                code  <= CODE_RESET;
                trial <= CODE_RESET;
                done  <= 1'b0;
                error <= 1'b0;
                timer <= '0;
                armed <= 1'b0;
                if (pd_event) begin
                    state <= PARK;
                end else begin
                    state <= FIRST;
                    cal   <= 1'b1;
                end
            end
        end else if (pd_event) begin
            // the bit under way is measured again after wake-up
            state <= PARK;
            cal   <= 1'b0;
        end else begin
            timer <= timer + 10'd1;

            case (state)
                PARK: begin
                    state <= WAKE;
                    timer <= '0;
                end

                WAKE: begin
                    if (timer == WAKE_CYCLES - 1) begin
                        state <= FIRST;
                        cal   <= 1'b1;
                        timer <= '0;
                        armed <= 1'b0;
                    end
                end

                // first full period: two rising edges 3 to 6 clocks apart
                FIRST: begin
                    if (interval != 3'd7)
                        interval <= interval + 3'd1;
                    if (rise) begin
                        interval <= 3'd1;
                        armed    <= 1'b1;
                    end

                    if (timer == FIRST_TIMEOUT - 1) begin
                        state <= IDLE;
                        cal   <= 1'b0;
                        done  <= 1'b1;
                        error <= 1'b1;
                        code  <= CODE_RESET;
                    end else if (rise && period_ok) begin
                        state <= SETTLE;
                        timer <= '0;
                        edges <= '0;
                    end
                end

                SETTLE: begin
                    if (timer == BIT_WATCHDOG - 1) begin
                        state <= IDLE;
                        cal   <= 1'b0;
                        done  <= 1'b1;
                        error <= 1'b1;
                        code  <= CODE_RESET;
                    end else if (rise) begin
                        edges <= edges + 7'd1;
                        if (edges == SETTLE_PERIODS - 1) begin
                            state  <= COUNT;
                            edges  <= '0;
                            cycles <= '0;
                        end
                    end
                end

                COUNT: begin
                    cycles <= elapsed;
                    if (timer == BIT_WATCHDOG - 1 || elapsed > COUNT_LIMIT) begin
                        state <= IDLE;
                        cal   <= 1'b0;
                        done  <= 1'b1;
                        error <= 1'b1;
                        code  <= CODE_RESET;
                    end else if (rise) begin
                        edges <= edges + 7'd1;
                        if (edges == COUNT_PERIODS - 1) begin
                            // slower than the target: clear the bit
                            if (elapsed > TARGET)
                                code <= (code & ~trial) | (trial >> 1);
                            else
                                code <= code | (trial >> 1);
                            trial <= trial >> 1;
                            timer <= '0;
                            edges <= '0;
                            if (trial == 5'b00001) begin
                                state <= IDLE;
                                cal   <= 1'b0;
                                done  <= 1'b1;
                            end else begin
                                state <= SETTLE;
                            end
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
