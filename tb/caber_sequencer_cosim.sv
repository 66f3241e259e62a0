`timescale 1ns / 1ns

// The sequencer as ngspice's d_cosim sees it. d_cosim maps the first node of its input and
// output lists to the most significant bit, so each vector reads in port order from the top.
module caber_sequencer_cosim (
    input  wire [5:0] inputs,
    output wire [6:0] outputs
);
    caber_sequencer sequencer (
        .clock         (inputs[5]),
        .reset_n       (inputs[4]),
        .request_on_rg (inputs[3]),
        .request_off_rg(inputs[2]),
        .request_on_bg (inputs[1]),
        .request_off_bg(inputs[0]),
        .test          (outputs[6]),
        .select_red    (outputs[5]),
        .select_blue   (outputs[4]),
        .ack_rg        (outputs[3]),
        .ack_bg        (outputs[2]),
        .pass          (outputs[1]),
        .fail          (outputs[0])
    );
endmodule
