// Self-checking testbench of gs_sar and gs_trim_hold around the gumsleep model
// (+cases=DIR names the folder of parameter files)
`timescale 1ns/1ps

module gs_tb;

    localparam real CLOCK_NS = 31.25;
    localparam real NOMINAL_S = 1.0 / 32768.0;
    localparam int TARGET = 62500;
    localparam int LOWEST = 61875;
    localparam int HIGHEST = 63125;

    // reference clock
    logic clk_ref = 1'b0;
    always #(CLOCK_NS / 2.0) clk_ref = ~clk_ref;

    // switched domain
    logic domain_on = 1'b1;
    logic sar_rst_n = 1'b1;
    logic hold_rst_n = 1'b1;
    logic start = 1'b0;

    // osc sources
    localparam int FROM_MODEL = 0;
    localparam int FROM_IDEAL = 1;
    localparam int STUCK_HIGH = 2;
    int source = FROM_MODEL;
    logic model_en = 1'b0;
    logic ideal_osc = 1'b0;
    wire model_clk;
    wire osc = (source == FROM_MODEL) ? model_clk :
               (source == FROM_IDEAL) ? ideal_osc :
               (source == STUCK_HIGH);

    wire [6:0] sar_trial, sar_result;
    wire sar_busy, sar_done, sar_err;

    gs_sar sar (
        .clk_ref(clk_ref),
        .rst_n(sar_rst_n),
        .start(start),
        .osc(osc),
        .trial(sar_trial),
        .result(sar_result),
        .busy(sar_busy),
        .done(sar_done),
        .err(sar_err)
    );

    // An unpowered gs_sar drives X, and isolation clamps every output low while the domain is off
    // or in reset. The reference clock into the always-on side stops with the domain.
    wire isolate = !domain_on || !sar_rst_n;
    wire [6:0] powered_trial = domain_on ? sar_trial : 7'bx;
    wire [6:0] powered_result = domain_on ? sar_result : 7'bx;
    wire powered_busy = domain_on ? sar_busy : 1'bx;
    wire powered_done = domain_on ? sar_done : 1'bx;
    wire powered_err = domain_on ? sar_err : 1'bx;
    wire [6:0] iso_trial = isolate ? 7'd0 : powered_trial;
    wire [6:0] iso_result = isolate ? 7'd0 : powered_result;
    wire iso_busy = isolate ? 1'b0 : powered_busy;
    wire iso_done = isolate ? 1'b0 : powered_done;
    wire iso_err = isolate ? 1'b0 : powered_err;
    wire hold_clk = clk_ref & domain_on;
    wire [6:0] trim;

    gs_trim_hold hold (
        .clk(hold_clk),
        .rst_n(hold_rst_n),
        .busy(iso_busy),
        .done(iso_done),
        .err(iso_err),
        .trial(iso_trial),
        .result(iso_result),
        .trim(trim)
    );

    gumsleep_model model (
        .en(model_en),
        .trim(trim),
        .clk(model_clk)
    );

    // bookkeeping
    int failures = 0;
    string case_name = "start-up";
    string case_dir = "tests/cases";
    int expected_code = 64;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f us, %s: %s", $realtime / 1000.0, case_name, what);
    endtask

    // Ideal osc locked to clk_ref. Every 64 consecutive periods at one code add up to exactly
    // ideal_count[code] cycles, so a measurement reads that count whatever its phase. The two
    // whole periods after a code change are 300 cycles long each, so a count that takes them in
    // is off.
    localparam int DISTURBANCE = 300;
    int ideal_count [0:127];
    int ideal_phase = 0;
    int ideal_span = 0;
    int ideal_elapsed = 0;
    int ideal_disturbed = 0;
    logic [6:0] ideal_code = '0;
    always @(negedge clk_ref) begin
        if (source != FROM_IDEAL) begin
            ideal_osc = 1'b0;
            ideal_elapsed = 0;
            ideal_span = 0;
        end else if (ideal_elapsed == ideal_span) begin
            longint total;
            if (trim !== ideal_code) ideal_disturbed = 2;
            ideal_code = trim;
            total = ideal_count[trim];
            ideal_span = int'(((ideal_phase + 1) * total) / 64 - (ideal_phase * total) / 64);
            if (ideal_disturbed > 0) begin
                ideal_span += DISTURBANCE;
                ideal_disturbed--;
            end
            ideal_phase = (ideal_phase + 1) % 64;
            ideal_elapsed = 1;
            ideal_osc = 1'b1;
        end else begin
            if (ideal_elapsed == ideal_span / 2) ideal_osc = 1'b0;
            ideal_elapsed++;
        end
    end

    // monitors of the hand-over rules, the trim mux and unknown outputs
    logic watch_last = 1'b0;
    logic busy_last = 1'b0, done_last = 1'b0, done_before = 1'b0, err_last = 1'b0;
    logic [6:0] trial_last = '0, trim_last = '0;
    int done_rises = 0;
    int trials [$];
    wire watching = domain_on && sar_rst_n && hold_rst_n;

    always @(posedge clk_ref) begin
        if (watching && watch_last) begin
            // reduction xor: Icarus' $isunknown reads any concatenation as unknown
            if (^{sar_trial, sar_result, sar_busy, sar_done, sar_err, trim} === 1'bx)
                fail($sformatf("an output is X or Z: trial %b result %b busy %b done %b err %b TRIM %b",
                               sar_trial, sar_result, sar_busy, sar_done, sar_err, trim));
            if (iso_done && !done_last) begin
                done_rises++;
                if (!iso_busy) fail("done rose while busy was low");
                if (iso_trial !== iso_result) fail("done rose with trial unequal to result");
                if (iso_err !== err_last) fail("err changed with the rise of done");
            end
            if (!iso_done && done_last && iso_err !== err_last)
                fail("err changed with the fall of done");
            if (!iso_busy && busy_last) begin
                if (!(done_last && !done_before))
                    fail("busy did not fall exactly one cycle after done rose");
                if (!iso_err && trim !== trim_last) fail("TRIM changed when busy fell");
            end
            if (iso_busy && trim !== iso_trial) fail("TRIM is not the trial code while busy");
            if (iso_busy && (!busy_last || iso_trial !== trial_last)) trials.push_back(iso_trial);
        end
        watch_last = watching;
        busy_last = iso_busy;
        done_before = done_last;
        done_last = iso_done;
        err_last = iso_err;
        trial_last = iso_trial;
        trim_last = trim;
    end

    // Reference of the search on ideal counts: the codes measured, in order, then the code kept
    // and its err. margin is the closest any decision came to its threshold, in counts.
    real counts [0:127];
    int reference_trials [$];
    int reference_code;
    bit reference_err;
    real margin;

    task automatic note_trial(input int code);
        if (reference_trials.size() == 0 || reference_trials[reference_trials.size() - 1] != code)
            reference_trials.push_back(code);
    endtask

    task automatic reference();
        int kept, code, base;
        real low, high, final_count;
        bit pick_high;
        reference_trials.delete();
        margin = 1.0e9;
        kept = 0;
        code = 0;
        for (int b = 6; b >= 0; b--) begin
            code = kept | (1 << b);
            note_trial(code);
            margin = (margin < abs_real(counts[code] - TARGET)) ? margin : abs_real(counts[code] - TARGET);
            if (counts[code] <= TARGET) kept = code;
        end
        base = kept;
        note_trial((kept == code && base != 127) ? base + 1 : base);
        if (base == 127) begin
            reference_code = 127;
            final_count = counts[127];
        end else begin
            low = abs_real(counts[base] - TARGET);
            high = abs_real(counts[base + 1] - TARGET);
            margin = (margin < abs_real(low - high)) ? margin : abs_real(low - high);
            pick_high = high <= low;
            reference_code = pick_high ? base + 1 : base;
            final_count = counts[reference_code];
        end
        note_trial(reference_code);
        reference_err = final_count < LOWEST || final_count > HIGHEST;
        margin = (margin < abs_real(final_count - LOWEST)) ? margin : abs_real(final_count - LOWEST);
        margin = (margin < abs_real(final_count - HIGHEST)) ? margin : abs_real(final_count - HIGHEST);
    endtask

    function automatic real abs_real(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // counts of the model at its present parameters and scale
    task automatic model_counts();
        for (int code = 0; code < 128; code++)
            counts[code] = 64.0 * model.period(code) / (CLOCK_NS * 1.0e-9);
    endtask

    task automatic ideal_counts_to_reference();
        for (int code = 0; code < 128; code++) counts[code] = ideal_count[code];
    endtask

    function automatic real f_error_pct(input int code);
        return (1.0 / model.period(code) / 32768.0 - 1.0) * 100.0;
    endfunction

    // one run: a start pulse, then done or the time limit
    real run_us;
    task automatic run_once(input real limit_us, input bit hold_start);
        real begun;
        trials.delete();
        done_rises = 0;
        @(negedge clk_ref) start = 1'b1;
        begun = $realtime;
        @(negedge clk_ref) if (!hold_start) start = 1'b0;
        while (!iso_done && ($realtime - begun) < limit_us * 1000.0) @(posedge clk_ref);
        run_us = ($realtime - begun) / 1000.0;
        if (!iso_done) fail($sformatf("no done within %0.0f us", limit_us));
        repeat (4) @(posedge clk_ref);
        if (iso_busy) fail("busy still high after done");
    endtask

    function automatic string trials_text();
        string text = "";
        foreach (trials[i]) text = {text, $sformatf(" %0d", trials[i])};
        return text;
    endfunction

    function automatic string reference_text();
        string text = "";
        foreach (reference_trials[i]) text = {text, $sformatf(" %0d", reference_trials[i])};
        return text;
    endfunction

    function automatic bit same_trials();
        if (trials.size() != reference_trials.size()) return 1'b0;
        foreach (trials[i]) if (trials[i] != reference_trials[i]) return 1'b0;
        return 1'b1;
    endfunction

    // judge a finished run against the reference; exact runs allow no quantisation slack
    task automatic judge(input bit exact);
        int previous;
        bit near;
        previous = expected_code;
        near = !exact && margin < 2.0;
        if (iso_err !== reference_err) begin
            if (near) $display("note %s: err differs from the reference within 2 counts", case_name);
            else fail($sformatf("err %0d, expected %0d", iso_err, reference_err));
        end
        if (iso_result !== reference_code) begin
            if (near) $display("note %s: code differs from the reference within 2 counts", case_name);
            else fail($sformatf("result %0d, expected %0d", iso_result, reference_code));
        end
        if (!same_trials() && !near)
            fail($sformatf("codes tried%s, expected%s", trials_text(), reference_text()));
        if (!iso_err) expected_code = iso_result;
        if (trim !== expected_code)
            fail($sformatf("TRIM %0d after the run, expected %0d (previous %0d)", trim, expected_code, previous));
        if (done_rises != 1) fail($sformatf("done rose %0d times", done_rises));
    endtask

    // settle the model at a parameter file and scale
    task automatic use_model(input string corner, input real scale);
        model.load({case_dir, "/logic_", corner, ".params"});
        model.scale = scale;
        source = FROM_MODEL;
        model_en = 1'b1;
        #200us;
        model_counts();
        reference();
    endtask

    task automatic calibration(input string name, input string corner, input real scale, input bit reachable);
        case_name = name;
        use_model(corner, scale);
        if (reference_err == reachable)
            fail($sformatf("set-up: the model %s within reach", reachable ? "is not" : "is"));
        run_once(40000.0, 1'b0);
        judge(1'b0);
        if (!iso_err && (f_error_pct(iso_result) > 0.5 || f_error_pct(iso_result) < -0.5))
            fail($sformatf("f error %0.3f %% at code %0d", f_error_pct(iso_result), iso_result));
        $display("%s: code %0d, err %0d, f error %0.3f %%, %0.1f us, codes%s", name, iso_result, iso_err,
                 f_error_pct(iso_result), run_us, trials_text());
    endtask

    // ideal counts: a line through (code, at) of the given slope, held within 20,000..140,000
    task automatic ideal_line(input int code, input int at, input int slope);
        for (int c = 0; c < 128; c++) begin
            longint value;
            value = at + slope * (c - code);
            ideal_count[c] = value < 20000 ? 20000 : (value > 140000 ? 140000 : int'(value));
        end
    endtask

    task automatic ideal_run(input string name, input real limit_us);
        case_name = name;
        source = FROM_IDEAL;
        ideal_counts_to_reference();
        reference();
        #100us;
        run_once(limit_us, 1'b0);
        judge(1'b1);
        $display("%s: code %0d, err %0d, %0.1f us, codes%s", name, iso_result, iso_err, run_us, trials_text());
    endtask

    // an aborted run: err, the previous code kept, a duration inside the window
    task automatic abort_check(input real shortest_us, input real longest_us);
        if (iso_err !== 1'b1) fail("no err");
        if (trim !== expected_code) fail($sformatf("TRIM %0d, previous code %0d not kept", trim, expected_code));
        if (run_us < shortest_us || run_us > longest_us)
            fail($sformatf("run lasted %0.1f us, expected %0.1f..%0.1f", run_us, shortest_us, longest_us));
        if (done_rises != 1) fail($sformatf("done rose %0d times", done_rises));
        $display("%s: err %0d, TRIM %0d kept, %0.1f us, codes%s", case_name, iso_err, trim, run_us, trials_text());
    endtask

    // 100 model periods, each within 0.5 % of 30.52 us
    task automatic check_periods(input string state);
        real last, now, deviation, worst;
        int outside;
        worst = 0.0;
        outside = 0;
        @(posedge model_clk) last = $realtime;
        for (int i = 0; i < 100; i++) begin
            @(posedge model_clk) now = $realtime;
            deviation = ((now - last) * 1.0e-9 / NOMINAL_S - 1.0) * 100.0;
            if (abs_real(deviation) > abs_real(worst)) worst = deviation;
            if (abs_real(deviation) > 0.5) outside++;
            last = now;
        end
        if (outside > 0) fail($sformatf("%s: %0d of 100 periods outside 0.5 %%", state, outside));
        if (trim !== expected_code) fail($sformatf("%s: TRIM %0d, stored code %0d", state, trim, expected_code));
        $display("%s, %s: TRIM %0d, worst period error %0.3f %%", case_name, state, trim, worst);
    endtask

    task automatic expect_reset_outputs(input string when);
        if ({sar_trial, sar_result, sar_busy, sar_done, sar_err} !== 17'd0)
            fail($sformatf("%s: gs_sar outputs not all 0", when));
        if ({iso_trial, iso_result, iso_busy, iso_done, iso_err} !== 17'd0)
            fail($sformatf("%s: isolated outputs not all 0", when));
    endtask

    real slow_scale;

    initial begin
        void'($value$plusargs("cases=%s", case_dir));

        // power-on reset of both domains
        #1 sar_rst_n = 1'b0;
        hold_rst_n = 1'b0;
        #100;
        expect_reset_outputs("in reset");
        if (trim !== 7'd64) fail("TRIM is not 64 in reset");
        repeat (4) @(negedge clk_ref);
        hold_rst_n = 1'b1;
        sar_rst_n = 1'b1;
        repeat (4) @(negedge clk_ref);
        expect_reset_outputs("after reset");
        if (trim !== 7'd64) fail("TRIM is not 64 after reset");

        // calibration at each corner
        calibration("ss_cold", "ss_cold", 1.0, 1'b1);
        calibration("ff_hot", "ff_hot", 1.0, 1'b1);
        calibration("tt", "tt", 1.0, 1'b1);

        // switched domain off after done, then on with its reset held
        case_name = "domain off";
        check_periods("after done");
        domain_on = 1'b0;
        sar_rst_n = 1'b0;
        #1;
        if ({iso_trial, iso_result, iso_busy, iso_done, iso_err} !== 17'd0)
            fail("isolated outputs not 0 with the domain off");
        check_periods("domain off");
        domain_on = 1'b1;
        #1;
        expect_reset_outputs("domain on, reset held");
        check_periods("domain on, reset held");
        @(negedge clk_ref) sar_rst_n = 1'b1;
        repeat (100) @(posedge clk_ref);
        if (iso_busy || iso_done) fail("busy or done after the domain came back");
        check_periods("domain on, reset released");

        // far from nominal: +-30 % at typical is within reach, and beyond at the extreme corners
        calibration("tt -30 %", "tt", 0.7, 1'b1);
        calibration("tt +30 %", "tt", 1.3, 1'b1);
        calibration("ss_cold -30 %", "ss_cold", 0.7, 1'b0);
        calibration("ff_hot +30 %", "ff_hot", 1.3, 1'b0);
        calibration("tt", "tt", 1.0, 1'b1);

        // osc stopped low and stuck high
        case_name = "osc stopped";
        model_en = 1'b0;
        #200us;
        run_once(40000.0, 1'b0);
        abort_check(8192 * CLOCK_NS / 1000.0, 8192 * CLOCK_NS / 1000.0 + 1.0);

        case_name = "osc stuck high";
        source = STUCK_HIGH;
        #100us;
        run_once(40000.0, 1'b0);
        abort_check(8192 * CLOCK_NS / 1000.0, 8192 * CLOCK_NS / 1000.0 + 1.0);

        // 14 kHz at code 64: the first count saturates, so the run ends within one measurement
        case_name = "14 kHz";
        model.load({case_dir, "/logic_tt.params"});
        model.scale = 1.0;
        slow_scale = 14000.0 * model.period(64);
        model.scale = slow_scale;
        source = FROM_MODEL;
        model_en = 1'b1;
        #300us;
        run_once(40000.0, 1'b0);
        abort_check(2.0 / 14.0e3 * 1.0e6 + 131071 * CLOCK_NS / 1000.0,
                    3.0 / 14.0e3 * 1.0e6 + 131071 * CLOCK_NS / 1000.0 + 1.0);
        if (trials.size() != 1 || trials[0] != 64) fail("codes other than 64 tried");

        // osc stopped in the middle of a count
        case_name = "osc stops mid-run";
        model.scale = 1.0;
        #200us;
        fork
            begin
                #5000us;
                model_en = 1'b0;
            end
            run_once(40000.0, 1'b0);
        join
        abort_check(5000.0 - 35.0 + 8192 * CLOCK_NS / 1000.0, 5000.0 + 8192 * CLOCK_NS / 1000.0 + 1.0);

        // start while busy is ignored, and a start held high past done starts nothing
        case_name = "start mid-run";
        use_model("tt", 1.0);
        fork
            begin
                #3000us;
                @(negedge clk_ref) start = 1'b1;
                @(negedge clk_ref) start = 1'b0;
                #6000us;
                @(negedge clk_ref) start = 1'b1;
            end
            run_once(40000.0, 1'b0);
        join
        judge(1'b0);
        repeat (32000) @(posedge clk_ref);
        if (iso_busy || !iso_done || done_rises != 1) fail("a start held high past done began a new run");
        @(negedge clk_ref) start = 1'b0;
        $display("%s: code %0d, err %0d, %0.1f us, codes%s", case_name, iso_result, iso_err, run_us, trials_text());

        // reset in the middle of a run: outputs 0, the stored code kept, no run afterwards
        case_name = "reset mid-run";
        model.scale = 0.9;
        #200us;
        fork
            begin
                #6000.3us;
                sar_rst_n = 1'b0;
                #1;
                expect_reset_outputs("reset mid-run");
                if (trim !== expected_code) fail("TRIM lost in reset");
                #2us;
                @(negedge clk_ref) sar_rst_n = 1'b1;
            end
            begin
                trials.delete();
                @(negedge clk_ref) start = 1'b1;
                @(negedge clk_ref) start = 1'b0;
            end
        join
        repeat (64000) @(posedge clk_ref);
        if (iso_busy || iso_done) fail("busy or done after the reset");
        if (trim !== expected_code) fail($sformatf("TRIM %0d after the reset, stored %0d", trim, expected_code));
        $display("%s: TRIM %0d kept", case_name, trim);
        calibration("after the reset", "tt", 0.9, 1'b1);

        // exact counts at the boundaries
        ideal_line(64, 62500, 400);
        ideal_run("62,500 at a trial", 40000.0);
        ideal_line(40, 61874, 2000);
        ideal_run("final 61,874", 40000.0);
        ideal_line(40, 61875, 2000);
        ideal_run("final 61,875", 40000.0);
        ideal_line(41, 63126, 2000);
        ideal_run("final 63,126", 40000.0);
        ideal_line(41, 63125, 2000);
        ideal_run("final 63,125", 40000.0);

        case_name = "count 131,071";
        for (int c = 0; c < 128; c++) ideal_count[c] = 131071;
        source = FROM_IDEAL;
        #100us;
        run_once(80000.0, 1'b0);
        abort_check(131071 * CLOCK_NS / 1000.0, 131071 * CLOCK_NS / 1000.0 + 3.0 * 2048 * CLOCK_NS / 1000.0 + 1.0);
        if (trials.size() != 1 || trials[0] != 64) fail("codes other than 64 tried");

        ideal_line(81, 62200, 600);
        ideal_run("tie, odd base", 40000.0);
        ideal_line(80, 62200, 600);
        ideal_run("tie, even base", 40000.0);
        ideal_line(127, 62000, 100);
        ideal_run("127 in range", 40000.0);
        for (int c = 0; c < 128; c++) ideal_count[c] = 131070;
        ideal_run("count 131,070", 80000.0);
        ideal_line(0, 62900, 100);
        ideal_run("0 in range", 40000.0);
        for (int c = 0; c < 128; c++) ideal_count[c] = 50000;
        ideal_run("all fast", 40000.0);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
