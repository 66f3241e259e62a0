// Self-checking testbench of the wafer-sort sequencer around a behavioural pixel
`timescale 1ns / 1ps

module caber_sequencer_tb;

    localparam real CLOCK_NS = 10000.0;
    localparam int  SETTLE = 80;
    localparam int  QUIET = 100;
    localparam int  DWELL = 300;
    localparam real SORT_LIMIT_NS = 20.0e6;

    logic clock = 1'b0;
    logic reset_n = 1'b0;
    logic request_on_rg, request_off_rg, request_on_bg, request_off_bg;
    logic test, select_red, select_blue, ack_rg, ack_bg, pass, fail;

    caber_sequencer #(.SETTLE(SETTLE), .QUIET(QUIET), .DWELL(DWELL)) dut (
        .clock(clock),
        .reset_n(reset_n),
        .request_on_rg(request_on_rg),
        .request_off_rg(request_off_rg),
        .request_on_bg(request_on_bg),
        .request_off_bg(request_off_bg),
        .test(test),
        .select_red(select_red),
        .select_blue(select_blue),
        .ack_rg(ack_rg),
        .ack_bg(ack_bg),
        .pass(pass),
        .fail(fail)
    );

    caber_pixel_behaviour pixel (
        .test(test),
        .select_red(select_red),
        .select_blue(select_blue),
        .ack_rg(ack_rg),
        .ack_bg(ack_bg),
        .request_on_rg(request_on_rg),
        .request_off_rg(request_off_rg),
        .request_on_bg(request_on_bg),
        .request_off_bg(request_off_bg)
    );

    always #(CLOCK_NS / 2.0) clock = ~clock;

    int  failures = 0;
    int  case_mismatches;
    int  acks;
    int  select_step;
    bit  checking = 1'b0;
    bit  hold_over[2];
    real ack_rise[2];
    real test_rise;

    task automatic mismatch(input string what);
        case_mismatches++;
        $display("  mismatch at %0.1f us: %s", $realtime / 1000.0, what);
    endtask

    function automatic real after_test(input int clocks);
        return test_rise + clocks * CLOCK_NS;
    endfunction

    function automatic bit channel_request(input int channel);
        return channel == 0 ? (request_on_rg || request_off_rg) : (request_on_bg || request_off_bg);
    endfunction

    task automatic check_reset(input string when);
        if ({test, select_red, select_blue, ack_rg, ack_bg, pass, fail} !== 7'b0001100)
            mismatch($sformatf("outputs %b after %s, not 0001100", 
                     {test, select_red, select_blue, ack_rg, ack_bg, pass, fail}, when));
    endtask

    // TEST high from its rise to the verdict
    always @(posedge test) begin
        test_rise = $realtime;
        select_step = 0;
        hold_over[0] = 1'b0;
        hold_over[1] = 1'b0;
    end

    always @(negedge test) begin
        #1;
        if (checking && reset_n && !pass && !fail) mismatch("TEST fell before the verdict");
    end

    // ACK: start-up hold, then only on a request, for a clock at least, and released only
    // after the request has fallen
    task automatic ack_rose(input int channel);
        #1;
        if (!checking || !reset_n || pass || fail) return;
        ack_rise[channel] = $realtime - 1.0;
        acks++;
        if (!channel_request(channel))
            mismatch($sformatf("ACK %0d rose with no request", channel));
    endtask

    task automatic ack_fell(input int channel);
        #1;
        if (!checking || !reset_n) return;
        if (!hold_over[channel]) begin
            hold_over[channel] = 1'b1;
            if ($realtime - 1.0 != after_test(SETTLE))
                mismatch($sformatf("ACK %0d start-up hold ended at %0.1f us", channel,
                         ($realtime - 1.0 - test_rise) / 1000.0));
        end else begin
            if ($realtime - 1.0 - ack_rise[channel] < CLOCK_NS)
                mismatch($sformatf("ACK %0d shorter than a clock", channel));
            if (channel_request(channel))
                mismatch($sformatf("ACK %0d fell with its request still high", channel));
        end
    endtask

    always @(posedge ack_rg) ack_rose(0);
    always @(negedge ack_rg) ack_fell(0);
    always @(posedge ack_bg) ack_rose(1);
    always @(negedge ack_bg) ack_fell(1);

    // SEL_R up, down, SEL_B up, down, each on its clock
    task automatic select_edge(input int step);
        #1;
        if (!checking || !reset_n || pass || fail) return;
        if (step != select_step)
            mismatch($sformatf("select edge %0d came as edge %0d", step, select_step));
        if ($realtime - 1.0 != after_test(SETTLE + QUIET + step * DWELL))
            mismatch($sformatf("select edge %0d at %0.1f us", step,
                     ($realtime - 1.0 - test_rise) / 1000.0));
        if (select_red && select_blue) mismatch("SEL_R and SEL_B high together");
        if (!test) mismatch("select edge with TEST low");
        select_step++;
    endtask

    always @(posedge select_red) select_edge(0);
    always @(negedge select_red) select_edge(1);
    always @(posedge select_blue) select_edge(2);
    always @(negedge select_blue) select_edge(3);

    // One sort. verdict_dwell is where FAIL must rise: -1 in the first quiet window, 0 to 3 in
    // that dwell (its end included); PASS comes at the fourth dwell's end. A reset_at_us of 0 or
    // more resets the sort that far into it and then runs it again from the start.
    task automatic run_case(input string name, input bit expect_pass, input int verdict_dwell,
                            input real reset_at_us);
        real release_time, verdict_time, earliest, latest;
        bit  verdict;

        case_mismatches = 0;
        acks = 0;
        checking = 1'b1;
        reset_n = 1'b0;
        #(3.0 * CLOCK_NS + 1234.0);
        check_reset("reset");

        if (reset_at_us >= 0.0) begin
            reset_n = 1'b1;
            fork
                pixel.run();
                #(reset_at_us * 1000.0);
            join_any
            disable fork;
            reset_n = 1'b0;
            #1;
            check_reset("reset during the sort");
            pixel.request = '0;
            pixel.raised = 0;
            acks = 0;
            #(3.0 * CLOCK_NS);
        end

        reset_n = 1'b1;
        release_time = $realtime;
        fork
            pixel.run();
        join_none
        fork
            wait (pass || fail);
            #(SORT_LIMIT_NS);
        join_any
        disable fork;

        if (!pass && !fail) begin
            mismatch("no verdict within 20 ms");
        end else begin
            verdict_time = $realtime;
            verdict = pass;
            if (pass && fail) mismatch("PASS and FAIL together");
            if (verdict != expect_pass) mismatch($sformatf("%s, not %s", verdict ? "PASS" : "FAIL",
                                                          expect_pass ? "PASS" : "FAIL"));
            if (verdict_dwell < 0) begin
                earliest = after_test(SETTLE);
                latest = after_test(SETTLE + QUIET);
            end else begin
                earliest = after_test(SETTLE + QUIET + verdict_dwell * DWELL);
                latest = after_test(SETTLE + QUIET + (verdict_dwell + 1) * DWELL);
            end
            if (verdict_dwell == 4 ? verdict_time != earliest :
                (verdict_time <= earliest || verdict_time > latest))
                mismatch($sformatf("verdict at %0.1f us after TEST rose",
                         (verdict_time - test_rise) / 1000.0));
            if (verdict_time - release_time >= SORT_LIMIT_NS) mismatch("sort took 20 ms or more");
            if (expect_pass && acks != pixel.raised)
                mismatch($sformatf("%0d ACK pulses for %0d requests", acks, pixel.raised));

            // the verdict holds, with the pixel parked
            #(100.0 * CLOCK_NS);
            if (pass !== verdict || fail !== !verdict) mismatch("verdict did not hold");
            if ({test, select_red, select_blue, ack_rg, ack_bg} !== 5'b00011)
                mismatch("outputs not parked after the verdict");
        end

        checking = 1'b0;
        $display("case %s: expected %s, %0d mismatches", name, expect_pass ? "PASS" : "FAIL",
                 case_mismatches);
        failures += case_mismatches;
    endtask

    initial begin
        pixel.clear();
        run_case("one request a dwell", 1'b1, 4, -1.0);

        pixel.clear();
        for (int dwell = 0; dwell < 4; dwell++) pixel.plan(dwell, 2, dwell, 37.3, 151.7, 0.2);
        run_case("two requests a dwell", 1'b1, 4, -1.0);

        pixel.clear();
        for (int dwell = 0; dwell < 4; dwell++) pixel.plan(dwell, 3, dwell, 12.9, 80.1, 0.05);
        run_case("three requests a dwell", 1'b1, 4, -1.0);

        pixel.clear();
        for (int dwell = 0; dwell < 4; dwell++) pixel.plan(dwell, 1, dwell, 1975.0, 150.0, 0.2);
        run_case("each request at the end of its window", 1'b1, 4, -1.0);

        pixel.clear();
        for (int dwell = 0; dwell < 4; dwell++) pixel.plan(dwell, 2, dwell, 100.0, 150.0, 40.0);
        run_case("requests released 40 us after ACK", 1'b1, 4, -1.0);

        pixel.clear();
        run_case("reset during the sort", 1'b1, 4, 5300.0);

        pixel.clear();
        pixel.plan(1, 1, 1, 1985.0, 150.0, 0.2);
        run_case("late request in dwell 1", 1'b0, 1, -1.0);

        pixel.clear();
        pixel.plan(2, 2, 2, 100.0, 2000.0, 0.2);
        run_case("second request late in dwell 2", 1'b0, 2, -1.0);

        pixel.clear();
        pixel.plan(0, 4, 0, 100.0, 100.0, 0.2);
        run_case("four requests in dwell 0", 1'b0, 0, -1.0);

        pixel.clear();
        pixel.plan(2, 0, 2, 100.0, 150.0, 0.2);
        run_case("no request in dwell 2", 1'b0, 2, -1.0);

        pixel.clear();
        pixel.plan(0, 1, 1, 100.0, 150.0, 0.2);
        run_case("R/G OFF in the R/G ON dwell", 1'b0, 0, -1.0);

        pixel.clear();
        pixel.plan(1, 1, 2, 100.0, 150.0, 0.2);
        run_case("B/G ON in the R/G OFF dwell", 1'b0, 1, -1.0);

        pixel.clear();
        pixel.plan(2, 1, 3, 100.0, 150.0, 0.2);
        run_case("B/G OFF in the B/G ON dwell", 1'b0, 2, -1.0);

        pixel.clear();
        pixel.plan(3, 1, 0, 100.0, 150.0, 0.2);
        run_case("R/G ON in the B/G OFF dwell", 1'b0, 3, -1.0);

        pixel.clear();
        pixel.plan_quiet(500.0);
        run_case("request in the first quiet window", 1'b0, -1, -1.0);

        pixel.clear();
        pixel.plan(1, 1, 1, 100.0, 150.0, 100.0);
        run_case("request released 100 us after ACK", 1'b0, 1, -1.0);

        pixel.clear();
        pixel.plan(3, 1, 3, 100.0, 150.0, -1.0);
        run_case("stuck request in dwell 3", 1'b0, 3, -1.0);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
