// Reset test of the wafer-sort sequencer: output bits that are X or Z after reset
`timescale 1ns / 1ps

module caber_sequencer_reset_tb;

    localparam real CLOCK_NS = 10000.0;

    logic clock = 1'b0;
    logic reset_n = 1'b1;
    logic running = 1'b0;
    logic [3:0] request = '0;
    logic [6:0] outputs;
    int   unknowns = 0;
    int   checks = 0;

    caber_sequencer dut (
        .clock(clock),
        .reset_n(reset_n),
        .request_on_rg(request[0]),
        .request_off_rg(request[1]),
        .request_on_bg(request[2]),
        .request_off_bg(request[3]),
        .test(outputs[6]),
        .select_red(outputs[5]),
        .select_blue(outputs[4]),
        .ack_rg(outputs[3]),
        .ack_bg(outputs[2]),
        .pass(outputs[1]),
        .fail(outputs[0])
    );

    always #(CLOCK_NS / 2.0) if (running) clock = ~clock;

    task automatic count_unknowns(input string when);
        int bits = 0;
        for (int index = 0; index < 7; index++)
            if ($isunknown(outputs[index])) bits++;
        if (bits != 0) $display("  %0d unknown output bits %s: %b", bits, when, outputs);
        unknowns += bits;
        checks++;
    endtask

    // Reset first asserts with the clock stopped, so only the asynchronous path can clear the
    // flops, then holds through clock edges and is released between two of them.
    initial begin
        #1000.0;
        reset_n = 1'b0;
        #1.0;
        count_unknowns("at reset, clock stopped");

        running = 1'b1;
        repeat (3) @(negedge clock);
        count_unknowns("in reset, clocked");

        #(CLOCK_NS / 4.0);
        reset_n = 1'b1;
        repeat (60) begin
            @(negedge clock);
            count_unknowns($sformatf("at %0.1f us after release", $realtime / 1000.0));
        end

        $display("reset checks: %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
