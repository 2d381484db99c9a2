// One calibration of the model by gs_sar and gs_trim_hold (+model_params=FILE): the stored code,
// err, and the model's frequency at the stored code
`timescale 1ns/1ps

module calibrate;

    logic clk_ref = 1'b0;
    always #15.625 clk_ref = ~clk_ref;

    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic en = 1'b0;

    wire [6:0] trial, result, trim;
    wire busy, done, err, osc;

    gs_sar sar (
        .clk_ref(clk_ref),
        .rst_n(rst_n),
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
        .rst_n(rst_n),
        .busy(busy),
        .done(done),
        .err(err),
        .trial(trial),
        .result(result),
        .trim(trim)
    );

    gumsleep_model model (
        .en(en),
        .trim(trim),
        .clk(osc)
    );

    real begun;

    initial begin
        #1 rst_n = 1'b0;
        repeat (4) @(negedge clk_ref);
        rst_n = 1'b1;
        en = 1'b1;
        #200us;

        @(negedge clk_ref) start = 1'b1;
        @(negedge clk_ref) start = 1'b0;
        begun = $realtime;

        // eight measurements take about 16 ms at 32.768 kHz and 26 ms at 20 kHz
        while (!done && $realtime - begun < 60.0e6) @(posedge clk_ref);
        if (!done) $fatal(1, "calibrate: no done within 60 ms");
        repeat (4) @(posedge clk_ref);
        if (busy) $fatal(1, "calibrate: busy still high after done");

        $display("code = %0d", trim);
        $display("err = %0d", err);
        $display("f_hz = %.9g", 1.0 / model.period(trim));
        $finish;
    end

endmodule
