// Behavioural Caber pixel for the sequencer's testbench
`timescale 1ns / 1ps

module caber_pixel_behaviour (
    input  logic test,
    input  logic select_red,
    input  logic select_blue,
    input  logic ack_rg,
    input  logic ack_bg,
    output logic request_on_rg,
    output logic request_off_rg,
    output logic request_on_bg,
    output logic request_off_bg
);

    // The testbench sets the plan through clear() and the tasks below it. Request kinds are
    // numbered in the dwells' order: R/G ON, R/G OFF, B/G ON, B/G OFF.
    int  answers[4];
    int  kind[4];
    real first_us[4];
    real gap_us[4];
    real release_us[4];
    real quiet_us;
    int  raised;

    logic [3:0] request;
    event       never;

    assign {request_off_bg, request_on_bg, request_off_rg, request_on_rg} = request;

    initial request = '0;

    // a correct pixel: one request of the dwell's kind, 100 us into each dwell
    task automatic clear();
        for (int dwell = 0; dwell < 4; dwell++) begin
            answers[dwell] = 1;
            kind[dwell] = dwell;
            first_us[dwell] = 100.0;
            gap_us[dwell] = 150.0;
            release_us[dwell] = 0.2;
        end
        quiet_us = -1.0;
        raised = 0;
        request = '0;
    endtask

    task automatic plan(input int dwell, input int count, input int request_kind,
                        input real first, input real gap, input real release_delay);
        answers[dwell] = count;
        kind[dwell] = request_kind;
        first_us[dwell] = first;
        gap_us[dwell] = gap;
        release_us[dwell] = release_delay;
    endtask

    task automatic plan_quiet(input real delay);
        quiet_us = delay;
    endtask

    // A request stays high until its channel's ACK rises, and falls release_delay later, as the
    // pixel's reset switch clears its comparator. A negative release_delay leaves it stuck.
    task automatic raise(input int which, input real release_delay);
        request[which] = 1'b1;
        raised++;
        if (which < 2) wait (ack_rg === 1'b1);
        else wait (ack_bg === 1'b1);
        if (release_delay < 0.0) @(never);
        #(release_delay * 1000.0);
        request[which] = 1'b0;
        if (which < 2) wait (ack_rg === 1'b0);
        else wait (ack_bg === 1'b0);
    endtask

    task automatic answer(input int dwell);
        for (int index = 0; index < answers[dwell]; index++) begin
            if (index == 0) #(first_us[dwell] * 1000.0);
            else #(gap_us[dwell] * 1000.0);
            raise(kind[dwell], release_us[dwell]);
        end
    endtask

    // one sort, from TEST's rise
    task automatic run();
        wait (test === 1'b1);
        wait (ack_rg === 1'b0);
        if (quiet_us >= 0.0) begin
            #(quiet_us * 1000.0);
            raise(0, 0.2);
        end
        wait (select_red === 1'b1);
        answer(0);
        wait (select_red === 1'b0);
        answer(1);
        wait (select_blue === 1'b1);
        answer(2);
        wait (select_blue === 1'b0);
        answer(3);
    endtask

endmodule
