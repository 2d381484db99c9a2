// One calibration of the model by gs_sar and gs_trim_hold (+model_params=FILE): the stored code,
// err, and the model's frequency at the stored code, then the dithered average after the full run
// and after a tracking run
`timescale 1ns/1ps

module calibrate;

    logic clk_ref = 1'b0;
    always #15.625 clk_ref = ~clk_ref;

    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic track = 1'b0;
    logic en = 1'b0;

    wire [6:0] trial, result, base, fraction, trim, pair_base;
    wire busy, done, err, osc, pair_stored;

    gs_sar sar (
        .clk_ref(clk_ref),
        .rst_n(rst_n),
        .start(start),
        .track(track),
        .osc(osc),
        .pair_base(pair_base),
        .pair_stored(pair_stored),
        .trial(trial),
        .result(result),
        .base(base),
        .fraction(fraction),
        .busy(busy),
        .done(done),
        .err(err)
    );

    gs_trim_hold hold (
        .clk_ref(clk_ref),
        .clk(osc),
        .rst_n(rst_n),
        .busy(busy),
        .done(done),
        .err(err),
        .trial(trial),
        .result(result),
        .base(base),
        .fraction(fraction),
        .trim(trim),
        .pair_base(pair_base),
        .pair_stored(pair_stored)
    );

    gumsleep_model model (
        .en(en),
        .trim(trim),
        .clk(osc)
    );

    real begun;

    // one run from a pulse on start or track, to done
    task automatic run(input bit tracking);
        @(negedge clk_ref) begin
            if (tracking) track = 1'b1;
            else start = 1'b1;
        end
        @(negedge clk_ref) {start, track} = 2'b00;
        begun = $realtime;

        // eight measurements take about 16 ms at 32.768 kHz and 26 ms at 20 kHz
        while (!done && $realtime - begun < 60.0e6) @(posedge clk_ref);
        if (!done) $fatal(1, "calibrate: no done within 60 ms");
        repeat (4) @(posedge clk_ref);
        if (busy) $fatal(1, "calibrate: busy still high after done");
    endtask

    // Average frequency over 128 periods in ppm of 32.768 kHz, once the CLK side has copied the
    // pair and its accumulator has turned past the copy
    function automatic real average_ppm(input real first, input real last);
        return (128.0e9 / (last - first) / 32768.0 - 1.0) * 1.0e6;
    endfunction

    task automatic dithered(output real ppm);
        real first, last;
        repeat (8) @(posedge osc);
        @(posedge osc) first = $realtime;
        repeat (128) @(posedge osc);
        last = $realtime;
        ppm = average_ppm(first, last);
    endtask

    real full_ppm, track_ppm;

    initial begin
        #1 rst_n = 1'b0;
        repeat (4) @(negedge clk_ref);
        rst_n = 1'b1;
        en = 1'b1;
        #200us;

        run(1'b0);
        $display("code = %0d", trim);
        $display("err = %0d", err);
        $display("f_hz = %.9g", 1.0 / model.period(trim));
        $display("base = %0d", base);
        $display("fraction = %0d", fraction);
        dithered(full_ppm);

        run(1'b1);
        $display("track_err = %0d", err);
        $display("track_base = %0d", base);
        $display("track_fraction = %0d", fraction);
        dithered(track_ppm);

        $display("fine_full_ppm = %.6g", full_ppm);
        $display("fine_track_ppm = %.6g", track_ppm);
        $finish;
    end

endmodule
