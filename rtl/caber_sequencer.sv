// Wafer-sort sequencer for the Caber pixel. After reset it raises TEST with both ACK lines
// held high while the dark pixel starts up, releases them for a quiet window, and then
// steps SEL_R high and low and SEL_B high and low, one dwell each. In every dwell the pixel
// must raise one to three requests of that dwell's kind (R/G ON, R/G OFF, B/G ON, B/G OFF),
// each answered by a four-phase handshake, and then stay quiet. We raise PASS after the
// fourth dwell and FAIL at the first fault, and hold either until the next reset.
module caber_sequencer #(
    parameter int SETTLE = 80,
    parameter int QUIET = 100,
    parameter int DWELL = 300,
    parameter int ACK_MINIMUM = 1,
    parameter int ACK_TIMEOUT = 8,
    parameter int REQUESTS_MAXIMUM = 3
) (
    input  logic clock,
    input  logic reset_n,
    input  logic request_on_rg,
    input  logic request_off_rg,
    input  logic request_on_bg,
    input  logic request_off_bg,
    output logic test,
    output logic select_red,
    output logic select_blue,
    output logic ack_rg,
    output logic ack_bg,
    output logic pass,
    output logic fail
);

    // A handshake must end inside its dwell's quiet window, or it would run into the next dwell.
    if (QUIET <= ACK_TIMEOUT + 2) begin : quiet_check
        $error("QUIET must exceed ACK_TIMEOUT + 2 clocks");
    end
    if (DWELL <= QUIET) begin : dwell_check
        $error("DWELL must exceed QUIET");
    end

    localparam int LONGEST = DWELL > SETTLE ? DWELL : SETTLE;
    localparam int TIMER_WIDTH = $clog2(LONGEST + 1);
    localparam int COUNT_WIDTH = $clog2(REQUESTS_MAXIMUM + 1);
    localparam int ACK_WIDTH = $clog2(ACK_TIMEOUT + 1);

    typedef enum logic [2:0] {
        IDLE,
        SETTLING,
        WAITING,
        SORTING,
        PASSED,
        FAILED
    } state_t;

    // reset release
    // Reset asserts at once and releases on the second clock edge, so no flop sees the
    // release close to its clock edge.
    logic [1:0] reset_pipe;
    logic       running_n;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) reset_pipe <= '0;
        else          reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign running_n = reset_pipe[1];

    // request synchronisers
    // Order is the dwells' order: R/G ON, R/G OFF, B/G ON, B/G OFF.
    logic [3:0] request_raw, request_meta, request_seen;

    assign request_raw = {request_off_bg, request_on_bg, request_off_rg, request_on_rg};

    always_ff @(posedge clock or negedge running_n) begin
        if (!running_n) begin
            request_meta <= '0;
            request_seen <= '0;
        end else begin
            request_meta <= request_raw;
            request_seen <= request_meta;
        end
    end

    // sort state
    state_t                 state, state_next;
    logic [1:0]             dwell, dwell_next;
    logic [TIMER_WIDTH-1:0] timer, timer_next;
    logic [COUNT_WIDTH-1:0] count, count_next;
    logic                   acknowledging, acknowledging_next;
    logic [ACK_WIDTH-1:0]   ack_clocks, ack_clocks_next;

    logic expected, other, accepting, dwell_end;

    assign expected  = request_seen[dwell];
    assign other     = |(request_seen & ~(4'b0001 << dwell));
    assign accepting = timer < TIMER_WIDTH'(DWELL - QUIET);
    assign dwell_end = timer == TIMER_WIDTH'(DWELL - 1);

    always_comb begin
        state_next = state;
        dwell_next = dwell;
        timer_next = timer + 1'b1;
        count_next = count;
        acknowledging_next = acknowledging;
        ack_clocks_next = ack_clocks;

        case (state)
            IDLE: begin
                state_next = SETTLING;
                timer_next = '0;
            end

            // both channels held in reset while the pixel starts up
            SETTLING: begin
                if (timer == TIMER_WIDTH'(SETTLE - 1)) begin
                    state_next = WAITING;
                    timer_next = '0;
                end
            end

            WAITING: begin
                if (|request_seen) begin
                    state_next = FAILED;
                end else if (timer == TIMER_WIDTH'(QUIET - 1)) begin
                    state_next = SORTING;
                    timer_next = '0;
                end
            end

            // The ACK stays high until the synchronised request is seen low. Dropped any
            // earlier, the request still high in the synchronisers would count again.
            SORTING: begin
                if (other) begin
                    state_next = FAILED;
                end else if (acknowledging) begin
                    if (ack_clocks != ACK_WIDTH'(ACK_TIMEOUT)) ack_clocks_next = ack_clocks + 1'b1;
                    if (!expected && ack_clocks >= ACK_WIDTH'(ACK_MINIMUM)) begin
                        acknowledging_next = 1'b0;
                    end else if (expected && ack_clocks == ACK_WIDTH'(ACK_TIMEOUT)) begin
                        state_next = FAILED;
                    end
                end else if (expected) begin
                    if (!accepting || count == COUNT_WIDTH'(REQUESTS_MAXIMUM)) begin
                        state_next = FAILED;
                    end else begin
                        count_next = count + 1'b1;
                        acknowledging_next = 1'b1;
                        ack_clocks_next = '0;
                    end
                end

                if (state_next != FAILED && dwell_end) begin
                    timer_next = '0;
                    count_next = '0;
                    dwell_next = dwell + 1'b1;
                    if (count == '0) state_next = FAILED;
                    else if (dwell == 2'd3) state_next = PASSED;
                end
            end

            default: begin
                timer_next = timer;
            end
        endcase

        if (state_next == FAILED || state_next == PASSED) acknowledging_next = 1'b0;
    end

    always_ff @(posedge clock or negedge running_n) begin
        if (!running_n) begin
            state <= IDLE;
            dwell <= '0;
            timer <= '0;
            count <= '0;
            acknowledging <= 1'b0;
            ack_clocks <= '0;
        end else begin
            state <= state_next;
            dwell <= dwell_next;
            timer <= timer_next;
            count <= count_next;
            acknowledging <= acknowledging_next;
            ack_clocks <= ack_clocks_next;
        end
    end

    // outputs, each straight from a flop
    // Both ACK lines are high in reset, during the start-up hold and after the verdict, so
    // the pixel's channels are held reset whenever no sort is running.
    logic parked_next;

    assign parked_next = state_next == IDLE || state_next == SETTLING
                      || state_next == PASSED || state_next == FAILED;

    always_ff @(posedge clock or negedge running_n) begin
        if (!running_n) begin
            test <= 1'b0;
            select_red <= 1'b0;
            select_blue <= 1'b0;
            ack_rg <= 1'b1;
            ack_bg <= 1'b1;
            pass <= 1'b0;
            fail <= 1'b0;
        end else begin
            test <= state_next == SETTLING || state_next == WAITING || state_next == SORTING;
            select_red <= state_next == SORTING && dwell_next == 2'd0;
            select_blue <= state_next == SORTING && dwell_next == 2'd2;
            ack_rg <= parked_next || (acknowledging_next && !dwell_next[1]);
            ack_bg <= parked_next || (acknowledging_next && dwell_next[1]);
            pass <= state_next == PASSED;
            fail <= state_next == FAILED;
        end
    end

endmodule
