// Reset test of gs_sar and gs_trim_hold: output bits that are X or Z after a reset
`timescale 1ns/1ps

module gs_reset_tb;

    // reference clock, held low until it is let run
    logic clock_on = 1'b0;
    logic clk_ref = 1'b0;
    always #15.625 clk_ref = clock_on ? ~clk_ref : 1'b0;

    logic sar_rst_n = 1'bx;
    logic hold_rst_n = 1'bx;
    logic start = 1'bx;
    logic osc = 1'bx;

    // about 32 kHz, free-running once enabled
    logic osc_on = 1'b0;
    always #15258 if (osc_on) osc = ~osc;

    wire [6:0] trial, result, trim;
    wire busy, done, err;

    gs_sar sar (
        .clk_ref(clk_ref),
        .rst_n(sar_rst_n),
        .start(start),
        .osc(osc),
        .trial(trial),
        .result(result),
        .busy(busy),
        .done(done),
        .err(err)
    );

    gs_trim_hold hold (
        .clk(clk_ref),
        .rst_n(hold_rst_n),
        .busy(busy),
        .done(done),
        .err(err),
        .trial(trial),
        .result(result),
        .trim(trim)
    );

    int unknowns = 0;

    task automatic look(input string when);
        logic [23:0] outputs;
        int found;
        outputs = {trial, result, busy, done, err, trim};
        found = 0;
        for (int i = 0; i < 24; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) found++;
        unknowns += found;
        $display("%s: %0d unknown output bits", when, found);
    endtask

    initial begin
        // asynchronous reset with every input unknown and no clock
        #10;
        sar_rst_n = 1'b0;
        hold_rst_n = 1'b0;
        #10;
        look("reset, no clock");

        // clock running, inputs still unknown
        clock_on = 1'b1;
        #500;
        look("reset, clock running, inputs unknown");

        // released and idle
        start = 1'b0;
        osc = 1'b0;
        osc_on = 1'b1;
        #100;
        @(negedge clk_ref);
        sar_rst_n = 1'b1;
        hold_rst_n = 1'b1;
        #1000;
        look("after release");

        // gs_sar reset between clock edges in the middle of a run
        @(negedge clk_ref) start = 1'b1;
        @(negedge clk_ref) start = 1'b0;
        #300000;
        if (busy !== 1'b1) $fatal(1, "gs_reset_tb: the run did not start");
        #7.3;
        sar_rst_n = 1'b0;
        #1;
        look("gs_sar reset mid-run");

        // both in reset, inputs unknown again
        start = 1'bx;
        hold_rst_n = 1'b0;
        #1;
        look("both in reset, inputs unknown");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
