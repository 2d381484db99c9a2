// Self-checking testbench of gs_sar and gs_trim_hold around the gumsleep model
// (+cases=DIR names the folder of parameter files)
`timescale 1ns/1ps

module gs_tb;

    localparam real CLOCK_NS = 31.25;
    localparam real NOMINAL_S = 1.0 / 32768.0;
    localparam int TARGET = 62500;
    localparam int LOWEST = 61875;
    localparam int HIGHEST = 63125;
    localparam real PERIOD_NS = 1.0e9 / 32768.0;

    // reference clock
    logic clk_ref = 1'b0;
    always #(CLOCK_NS / 2.0) clk_ref = ~clk_ref;

    // switched domain
    logic domain_on = 1'b1;
    logic sar_rst_n = 1'b1;
    logic hold_rst_n = 1'b1;
    logic start = 1'b0;
    logic track = 1'b0;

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

    wire [6:0] sar_trial, sar_result, sar_base, sar_fraction;
    wire sar_busy, sar_done, sar_err;

    // stored pair, from the always-on side into gs_sar
    wire [6:0] pair_base;
    wire pair_stored;

    gs_sar sar (
        .clk_ref(clk_ref),
        .rst_n(sar_rst_n),
        .start(start),
        .track(track),
        .osc(osc),
        .pair_base(pair_base),
        .pair_stored(pair_stored),
        .trial(sar_trial),
        .result(sar_result),
        .base(sar_base),
        .fraction(sar_fraction),
        .busy(sar_busy),
        .done(sar_done),
        .err(sar_err)
    );

    // An unpowered gs_sar drives X, and isolation clamps every output low while the domain is off
    // or in reset. The reference clock into the always-on side stops with the domain.
    wire isolate = !domain_on || !sar_rst_n;
    wire [6:0] powered_trial = domain_on ? sar_trial : 7'bx;
    wire [6:0] powered_result = domain_on ? sar_result : 7'bx;
    wire [6:0] powered_base = domain_on ? sar_base : 7'bx;
    wire [6:0] powered_fraction = domain_on ? sar_fraction : 7'bx;
    wire powered_busy = domain_on ? sar_busy : 1'bx;
    wire powered_done = domain_on ? sar_done : 1'bx;
    wire powered_err = domain_on ? sar_err : 1'bx;
    wire [6:0] iso_trial = isolate ? 7'd0 : powered_trial;
    wire [6:0] iso_result = isolate ? 7'd0 : powered_result;
    wire [6:0] iso_base = isolate ? 7'd0 : powered_base;
    wire [6:0] iso_fraction = isolate ? 7'd0 : powered_fraction;
    wire iso_busy = isolate ? 1'b0 : powered_busy;
    wire iso_done = isolate ? 1'b0 : powered_done;
    wire iso_err = isolate ? 1'b0 : powered_err;
    wire hold_clk_ref = clk_ref & domain_on;

    // CLK into gs_trim_hold is osc, or a clock the bench places against clk_ref
    logic placed = 1'b0;
    logic placed_clk = 1'b0;
    real placed_gap_ns = PERIOD_NS / 2.0;
    wire hold_clk = placed ? placed_clk : osc;
    wire [6:0] trim;

    gs_trim_hold hold (
        .clk_ref(hold_clk_ref),
        .clk(hold_clk),
        .rst_n(hold_rst_n),
        .busy(iso_busy),
        .done(iso_done),
        .err(iso_err),
        .trial(iso_trial),
        .result(iso_result),
        .base(iso_base),
        .fraction(iso_fraction),
        .trim(trim),
        .pair_base(pair_base),
        .pair_stored(pair_stored)
    );

    // A disable restarts the placed clock low, with its next rise placed_gap_ns later.
    always begin : placed_clock
        placed_clk = 1'b0;
        #(placed_gap_ns);
        forever begin
            placed_clk = 1'b1;
            #(PERIOD_NS / 2.0);
            placed_clk = 1'b0;
            #(PERIOD_NS / 2.0);
        end
    end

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
    int expected_base = 64;
    int expected_fraction = 0;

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
            if (^{sar_trial, sar_result, sar_base, sar_fraction, sar_busy, sar_done, sar_err, trim, pair_base,
                  pair_stored} === 1'bx)
                fail($sformatf({"an output is X or Z: trial %b result %b base %b fraction %b busy %b done %b err %b",
                                " TRIM %b pair_base %b pair_stored %b"}, sar_trial, sar_result, sar_base,
                               sar_fraction, sar_busy, sar_done, sar_err, trim, pair_base, pair_stored));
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
    // and its err. margin is the closest any decision came to its threshold, in counts. The pair's
    // place base * 128 + fraction lies between place_lowest and place_highest for counts rounded
    // either way.
    real counts [0:127];
    int reference_trials [$];
    int reference_code;
    bit reference_err;
    int place_lowest, place_highest;
    real margin;

    task automatic note_trial(input int code);
        if (reference_trials.size() == 0 || reference_trials[reference_trials.size() - 1] != code)
            reference_trials.push_back(code);
    endtask

    task automatic near_threshold(input real count, input real threshold);
        margin = (margin < abs_real(count - threshold)) ? margin : abs_real(count - threshold);
    endtask

    // fraction of the pair low and low + 1 in 128ths, 128 where it rounds to the upper code
    function automatic int fraction_of(input int low, input real count_low, input real count_high);
        if (low == 127 || count_low > TARGET) return 0;
        if (count_high <= TARGET) return 128;
        return int'($floor(128.0 * (TARGET - count_low) / (count_high - count_low) + 0.5));
    endfunction

    // the nearer code of the pair, its err, and the place of the fraction
    task automatic finish_reference(input int low);
        real low_count, high_count, final_count;
        int place;
        if (low == 127) begin
            reference_code = 127;
            final_count = counts[127];
        end else begin
            low_count = abs_real(counts[low] - TARGET);
            high_count = abs_real(counts[low + 1] - TARGET);
            margin = (margin < abs_real(low_count - high_count)) ? margin : abs_real(low_count - high_count);
            reference_code = (high_count <= low_count) ? low + 1 : low;
            final_count = counts[reference_code];
        end
        note_trial(reference_code);
        reference_err = final_count < LOWEST || final_count > HIGHEST;
        near_threshold(final_count, LOWEST);
        near_threshold(final_count, HIGHEST);
        place_lowest = 128 * 128;
        place_highest = -1;
        for (int down = 0; down < 4; down++) begin
            real rounded_low, rounded_high;
            rounded_low = down[0] ? $floor(counts[low]) : $ceil(counts[low]);
            rounded_high = (low == 127) ? rounded_low : (down[1] ? $floor(counts[low + 1]) : $ceil(counts[low + 1]));
            place = 128 * low + fraction_of(low, rounded_low, rounded_high);
            place_lowest = (place < place_lowest) ? place : place_lowest;
            place_highest = (place > place_highest) ? place : place_highest;
        end
    endtask

    task automatic reference();
        int kept, code;
        reference_trials.delete();
        margin = 1.0e9;
        kept = 0;
        code = 0;
        for (int b = 6; b >= 0; b--) begin
            code = kept | (1 << b);
            note_trial(code);
            near_threshold(counts[code], TARGET);
            if (counts[code] <= TARGET) kept = code;
        end
        note_trial((kept == code && kept != 127) ? kept + 1 : kept);
        finish_reference(kept);
    endtask

    // Reference of a tracking run from the pair low and low + 1. reference_err is set where the
    // run loses its pair, and reference_code is then the code it measured last.
    int measurements;
    task automatic track_reference(input int low);
        int high, third;
        bit lower, higher;
        reference_trials.delete();
        margin = 1.0e9;
        measurements = 2;
        high = (low == 127) ? 127 : low + 1;
        note_trial(low);
        note_trial(high);
        near_threshold(counts[low], TARGET);
        near_threshold(counts[high], TARGET);
        lower = counts[low] > TARGET;
        higher = low != 127 && counts[high] < TARGET;
        if (lower || higher) begin
            third = lower ? low - 1 : low + 2;
            if (third < 0 || third > 127) begin
                reference_code = high;
                reference_err = 1'b1;
                return;
            end
            note_trial(third);
            measurements = 3;
            near_threshold(counts[third], TARGET);
            if (lower ? counts[third] > TARGET : counts[third] < TARGET) begin
                reference_code = third;
                reference_err = 1'b1;
                return;
            end
            low = lower ? low - 1 : low + 1;
        end
        finish_reference(low);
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

    // one run: a start or track pulse, then done or the time limit
    real run_us;
    task automatic run_once(input real limit_us, input bit hold_start, input bit tracking = 1'b0);
        real begun;
        trials.delete();
        done_rises = 0;
        @(negedge clk_ref) begin
            if (tracking) track = 1'b1;
            else start = 1'b1;
        end
        begun = $realtime;
        @(negedge clk_ref) if (!hold_start) {start, track} = 2'b00;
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
        int previous, place;
        bit near;
        previous = expected_code;
        near = !exact && margin < 2.0;
        place = 128 * iso_base + iso_fraction;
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
        if (iso_err && iso_fraction !== 7'd0) fail($sformatf("fraction %0d with err", iso_fraction));
        if (!iso_err && !reference_err && (place < place_lowest || place > place_highest)) begin
            if (near) $display("note %s: base and fraction differ from the reference within 2 counts", case_name);
            else fail($sformatf("base %0d, fraction %0d/128, expected %s", iso_base, iso_fraction, place_text()));
        end
        if (!iso_err) begin
            expected_code = iso_result;
            expected_fraction = iso_fraction;
            expected_base = (iso_fraction == 0) ? iso_result : iso_base;
        end
        if (iso_err ? !held(trim) : trim !== expected_code)
            fail($sformatf("TRIM %0d after the run, expected %0d (previous %0d)", trim, expected_code, previous));
        if (done_rises != 1) fail($sformatf("done rose %0d times", done_rises));
    endtask

    function automatic string place_text();
        if (place_lowest == place_highest)
            return $sformatf("base %0d, fraction %0d/128", place_lowest / 128, place_lowest % 128);
        return $sformatf("base %0d, fraction %0d/128 to base %0d, fraction %0d/128", place_lowest / 128,
                         place_lowest % 128, place_highest / 128, place_highest % 128);
    endfunction

    // a code of the stored pair, or the result until the CLK side has copied it
    function automatic bit held(input logic [6:0] code);
        return code === expected_code || code === expected_base ||
               (expected_fraction != 0 && code === expected_base + 1);
    endfunction

    function automatic string pair_text();
        return $sformatf("base %0d, phi %0d/128", iso_base, iso_fraction);
    endfunction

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
        $display("%s: code %0d, err %0d, %s, f error %0.3f %%, %0.1f us, codes%s", name, iso_result, iso_err,
                 pair_text(), f_error_pct(iso_result), run_us, trials_text());
    endtask

    // A tracking run from the pair stored in gs_trim_hold, 2.2 ms or less a measurement of 66
    // periods
    task automatic tracking(input string name, input bit exact);
        case_name = name;
        if (source == FROM_MODEL) model_counts();
        else ideal_counts_to_reference();
        if (pair_stored !== 1'b1) fail("set-up: no pair stored");
        track_reference(pair_base);
        run_once(10000.0, 1'b0, 1'b1);
        judge(exact);
        if (run_us > 2200.0 * measurements)
            fail($sformatf("%0.1f us for %0d measurements", run_us, measurements));
        $display("%s: code %0d, err %0d, %s, %0.1f us, codes%s", name, iso_result, iso_err, pair_text(),
                 run_us, trials_text());
    endtask

    // model scale that puts the target at place, in codes, between low and low + 1
    function automatic real scale_at(input int low, input real place);
        real low_count, high_count;
        low_count = 64.0 * model.period(low) * model.scale / (CLOCK_NS * 1.0e-9);
        high_count = 64.0 * model.period(low + 1) * model.scale / (CLOCK_NS * 1.0e-9);
        return ((1.0 - place) * low_count + place * high_count) / TARGET;
    endfunction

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
        $display("%s: code %0d, err %0d, %s, %0.1f us, codes%s", name, iso_result, iso_err, pair_text(), run_us,
                 trials_text());
    endtask

    // an aborted run: err, the previous code kept, a duration inside the window
    task automatic abort_check(input real shortest_us, input real longest_us);
        if (iso_err !== 1'b1) fail("no err");
        if (!held(trim)) fail($sformatf("TRIM %0d, previous code %0d not kept", trim, expected_code));
        if (iso_fraction !== 7'd0) fail($sformatf("fraction %0d with err", iso_fraction));
        if (run_us < shortest_us || run_us > longest_us)
            fail($sformatf("run lasted %0.1f us, expected %0.1f..%0.1f", run_us, shortest_us, longest_us));
        if (done_rises != 1) fail($sformatf("done rose %0d times", done_rises));
        $display("%s: err %0d, TRIM %0d kept, %0.1f us, codes%s", case_name, iso_err, trim, run_us, trials_text());
    endtask

    // period of the held pair's code, or of the result alone
    function automatic real held_period(input bit upper);
        if (expected_fraction == 0) return model.period(expected_code);
        return model.period(upper ? expected_base + 1 : expected_base);
    endfunction

    // 100 model periods, each between the periods of the stored pair's codes within a part per
    // million for rounding. With the dither running a single period lies up to a code from the
    // target, 0.52 % at tt, so the periods are held to their pair rather than to 32.768 kHz.
    task automatic check_periods(input string state);
        real last, now, period, deviation, worst, shortest, longest;
        int outside;
        worst = 0.0;
        outside = 0;
        shortest = held_period(1'b0) * (1.0 - 1.0e-6) * 1.0e9;
        longest = held_period(1'b1) * (1.0 + 1.0e-6) * 1.0e9;
        @(posedge model_clk) last = $realtime;
        for (int i = 0; i < 100; i++) begin
            @(posedge model_clk) now = $realtime;
            period = now - last;
            deviation = (period * 1.0e-9 / NOMINAL_S - 1.0) * 100.0;
            if (abs_real(deviation) > abs_real(worst)) worst = deviation;
            if (period < shortest || period > longest) outside++;
            if (!held(trim)) fail($sformatf("%s: TRIM %0d, stored code %0d", state, trim, expected_code));
            last = now;
        end
        if (outside > 0) fail($sformatf("%s: %0d of 100 periods off the pair's", state, outside));
        $display("%s, %s: TRIM %0d, worst period error %0.3f %%", case_name, state, trim, worst);
    endtask

    // The average over 128 model periods once the CLK side has taken the pair and turned its
    // accumulator past the copy. TRIM is sampled at each fall, after the rise that set it.
    task automatic check_dither(input string state);
        real first, last, average, ppm, expected_ppm;
        int raised;
        raised = 0;
        repeat (8) @(posedge model_clk);
        @(posedge model_clk) first = $realtime;
        for (int i = 0; i < 128; i++) begin
            @(negedge model_clk);
            if (!held(trim)) fail($sformatf("%s: TRIM %0d off the pair at base %0d", state, trim, expected_base));
            if (expected_fraction != 0 && trim === expected_base + 1) raised++;
            @(posedge model_clk) last = $realtime;
        end
        ppm = (128.0e9 / (last - first) / 32768.0 - 1.0) * 1.0e6;
        average = (1.0 - expected_fraction / 128.0) * held_period(1'b0) + expected_fraction / 128.0 * held_period(1'b1);
        expected_ppm = (1.0 / average / 32768.0 - 1.0) * 1.0e6;
        if (raised != expected_fraction)
            fail($sformatf("%s: %0d of 128 periods at base + 1, phi %0d/128", state, raised, expected_fraction));
        if (abs_real(ppm - expected_ppm) > 0.1)
            fail($sformatf("%s: average %+0.2f ppm, its pair gives %+0.2f ppm", state, ppm, expected_ppm));
        if (abs_real(ppm) > 100.0) fail($sformatf("%s: average %+0.1f ppm, outside +-100 ppm", state, ppm));
        $display("%s, %s: base %0d, phi %0d/128, 128 periods at %+0.1f ppm", case_name, state, expected_base,
                 expected_fraction, ppm);
    endtask

    task automatic expect_pair(input int base, input int fraction);
        if (iso_base !== base || iso_fraction !== fraction)
            fail($sformatf("base %0d, phi %0d/128, expected base %0d, phi %0d/128", iso_base, iso_fraction,
                           base, fraction));
    endtask

    // a full run and a tracking run at one corner, each followed by the dithered average
    task automatic fine_corner(input string corner);
        calibration(corner, corner, 1.0, 1'b1);
        check_dither("after the full run");
        tracking({corner, ", tracking"}, 1'b0);
        check_dither("after the tracking run");
    endtask

    // A tracking run refused for want of a pair ends within a few cycles, with err.
    task automatic refused(input string name);
        case_name = name;
        run_once(100.0, 1'b0, 1'b1);
        if (iso_err !== 1'b1) fail("no err");
        if (iso_fraction !== 7'd0) fail($sformatf("fraction %0d with err", iso_fraction));
        if (!held(trim)) fail($sformatf("TRIM %0d, previous code %0d not kept", trim, expected_code));
        if (run_us > 0.2) fail($sformatf("run lasted %0.3f us", run_us));
        if (done_rises != 1) fail($sformatf("done rose %0d times", done_rises));
        $display("%s: err %0d, TRIM %0d kept, %0.3f us", name, iso_err, trim, run_us);
    endtask

    // The switched domain goes off a while after done, with the CLK side yet to copy the pair at
    // 1 us and about to at 40 us. The pair stored on clk_ref must outlive isolation.
    task automatic domain_off_after(input string name, input real scale, input real delay_us);
        int old_base, old_fraction;
        old_base = expected_base;
        old_fraction = expected_fraction;
        case_name = name;
        use_model("tt", scale);
        fork
            begin
                run_once(40000.0, 1'b0);
                judge(1'b0);
            end
            begin
                @(posedge iso_done);
                #(delay_us * 1000.0);
                domain_on = 1'b0;
                sar_rst_n = 1'b0;
            end
        join
        if (iso_err || (expected_base == old_base && expected_fraction == old_fraction))
            fail("set-up: no new pair stored");
        $display("%s: code %0d, %s, domain off %0.1f us after done", name, expected_code,
                 $sformatf("base %0d, phi %0d/128", expected_base, expected_fraction), delay_us);
        check_dither("domain off");
        domain_on = 1'b1;
        #1;
        expect_reset_outputs("domain on, reset held");
        @(negedge clk_ref) sar_rst_n = 1'b1;
        repeat (100) @(posedge clk_ref);
        if (iso_busy || iso_done) fail("busy or done after the domain came back");
        check_dither("domain back");
    endtask

    // Codes of the old and the new pair, which are all TRIM may show from busy's fall on.
    int old_code, old_base, old_fraction, new_code, new_base, new_fraction;
    bit watch_pairs = 1'b0;

    function automatic bit in_pair(input logic [6:0] code, input int result, input int base, input int fraction);
        return code === result || code === base || (fraction != 0 && code === base + 1);
    endfunction

    always @(trim or iso_busy) begin
        if (watch_pairs && !iso_busy && !in_pair(trim, old_code, old_base, old_fraction) &&
            !in_pair(trim, new_code, new_base, new_fraction))
            fail($sformatf("TRIM %0d, neither of base %0d, phi %0d/128 nor of base %0d, phi %0d/128", trim,
                           old_base, old_fraction, new_base, new_fraction));
    end

    // A load on clk_ref offset_ns after a rise of CLK, the placed clock standing in for it. The
    // CLK side must copy the new pair whole at the second or third rise after the load.
    task automatic placed_load(input string name, input int code, input int at, input real offset_ns);
        int rises, raised;
        case_name = name;
        old_code = expected_code;
        old_base = expected_base;
        old_fraction = expected_fraction;
        ideal_line(code, at, 400);
        source = FROM_IDEAL;
        ideal_counts_to_reference();
        reference();
        new_code = reference_code;
        new_fraction = place_lowest % 128;
        new_base = (new_fraction == 0) ? reference_code : place_lowest / 128;
        if (new_base == old_base || reference_err) fail("set-up: no new pair");
        placed = 1'b1;
        #100us;
        watch_pairs = 1'b1;
        fork
            run_once(40000.0, 1'b0);
            begin
                @(posedge iso_done);
                placed_gap_ns = CLOCK_NS + offset_ns;
                disable placed_clock;
            end
        join
        judge(1'b1);
        rises = 0;
        while (hold.pending === 1'b1 && rises < 4) begin
            @(posedge placed_clk);
            #1;
            rises++;
        end
        if (rises < 2 || rises > 3) fail($sformatf("pair copied at CLK rise %0d after the load", rises));
        repeat (8) @(posedge placed_clk);
        raised = 0;
        for (int i = 0; i < 128; i++) begin
            @(negedge placed_clk);
            if (!in_pair(trim, new_code, new_base, new_fraction)) fail($sformatf("TRIM %0d off the new pair", trim));
            if (new_fraction != 0 && trim === new_base + 1) raised++;
        end
        if (raised != new_fraction)
            fail($sformatf("%0d of 128 periods at base + 1, phi %0d/128", raised, new_fraction));
        watch_pairs = 1'b0;
        placed = 1'b0;
        $display("%s: base %0d, phi %0d/128 after base %0d, phi %0d/128, copied at CLK rise %0d, %0d of 128 periods at base + 1",
                 name, new_base, new_fraction, old_base, old_fraction, rises, raised);
    endtask

    task automatic expect_reset_outputs(input string when);
        if ({sar_trial, sar_result, sar_base, sar_fraction, sar_busy, sar_done, sar_err} !== 31'd0)
            fail($sformatf("%s: gs_sar outputs not all 0", when));
        if ({iso_trial, iso_result, iso_base, iso_fraction, iso_busy, iso_done, iso_err} !== 31'd0)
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

        // calibration at each corner, then a tracking run, each with the dithered average
        fine_corner("ss_cold");
        fine_corner("ff_hot");
        fine_corner("tt");

        // switched domain off after done, then on with its reset held
        case_name = "domain off";
        check_periods("after done");
        domain_on = 1'b0;
        sar_rst_n = 1'b0;
        #1;
        if ({iso_trial, iso_result, iso_base, iso_fraction, iso_busy, iso_done, iso_err} !== 31'd0)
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

        // tracking from the always-on pair once the domain is back, the target moved within it
        begin
            int pair, fraction_before;
            pair = pair_base;
            fraction_before = expected_fraction;
            model.scale = scale_at(pair, 0.5);
            #200us;
            tracking("track after the domain came back", 1'b0);
            if (iso_base !== pair) fail($sformatf("pair moved from %0d to %0d", pair, iso_base));
            if (iso_fraction === fraction_before) fail($sformatf("phi %0d/128 not renewed", iso_fraction));
            check_dither("after the tracking run");
        end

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
                if (!held(trim)) fail("TRIM lost in reset");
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
        if (!held(trim)) fail($sformatf("TRIM %0d after the reset, stored %0d", trim, expected_code));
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

        // fraction on exact counts
        ideal_line(70, 62500, 500);
        ideal_run("phi 0", 40000.0);
        expect_pair(70, 0);
        ideal_line(50, 62300, 400);
        ideal_run("phi 1/2", 40000.0);
        expect_pair(50, 64);
        ideal_line(90, 62490, 1280);
        ideal_run("phi 1/128", 40000.0);
        expect_pair(90, 1);
        ideal_line(90, 61226, 1280);
        ideal_run("phi 127/128", 40000.0);
        expect_pair(90, 127);
        ideal_line(90, 61224, 1280);
        ideal_run("phi rounds to 1", 40000.0);
        expect_pair(91, 0);
        ideal_line(0, 62700, 300);
        ideal_run("base 0 beyond reach", 40000.0);
        expect_pair(0, 0);
        ideal_line(127, 62400, 300);
        ideal_run("base 127", 40000.0);
        expect_pair(127, 0);

        // tracking on exact counts
        ideal_line(50, 62300, 400);
        ideal_run("tracking set-up at 50", 40000.0);
        ideal_line(50, 62400, 400);
        tracking("track, pair kept", 1'b1);
        expect_pair(50, 32);
        ideal_line(50, 62000, 400);
        tracking("track, pair moves up", 1'b1);
        expect_pair(51, 32);
        ideal_line(51, 62700, 400);
        tracking("track, pair moves down", 1'b1);
        expect_pair(50, 64);
        ideal_line(50, 63300, 400);
        tracking("track, target two codes below", 1'b1);
        refused("track after a lost pair");
        ideal_line(0, 62400, 400);
        ideal_run("tracking set-up at 0", 40000.0);
        ideal_line(0, 62600, 400);
        tracking("track below code 0", 1'b1);
        ideal_line(126, 62400, 400);
        ideal_run("tracking set-up at 126", 40000.0);
        ideal_line(126, 62000, 400);
        tracking("track above code 127", 1'b1);
        ideal_line(127, 62400, 300);
        ideal_run("tracking set-up at 127", 40000.0);
        tracking("track at 127, kept", 1'b1);
        expect_pair(127, 0);
        ideal_line(127, 62600, 300);
        tracking("track from 127 down", 1'b1);
        expect_pair(126, 85);

        // tracking around the model at tt, its frequency shifted between runs
        begin
            int pair;
            calibration("model tracking set-up", "tt", 1.0, 1'b1);
            pair = sar_base;
            model.scale = scale_at(pair, 0.3);
            #200us;
            tracking("model, pair kept", 1'b0);
            if (sar_base !== pair) fail($sformatf("pair moved to %0d", sar_base));
            check_dither("after the tracking run");
            model.scale = scale_at(pair + 1, 0.4);
            #200us;
            tracking("model, pair moves up", 1'b0);
            if (sar_base !== pair + 1) fail($sformatf("pair at %0d, not %0d", sar_base, pair + 1));
            check_dither("after the tracking run");
            model.scale = scale_at(pair, 0.7);
            #200us;
            tracking("model, pair moves down", 1'b0);
            if (sar_base !== pair) fail($sformatf("pair at %0d, not %0d", sar_base, pair));
            check_dither("after the tracking run");
            model.scale = scale_at(pair - 3, 0.5);
            #200us;
            tracking("model, pair lost", 1'b0);
            if (iso_err !== 1'b1) fail("no err");
        end

        // switched domain off soon after done
        domain_off_after("domain off 1 us after done", 0.97, 1.0);
        domain_off_after("domain off 40 us after done", 1.03, 40.0);

        // loads close to a rise of CLK
        placed_load("load 0.5 ns after a CLK rise", 30, 62400, -0.5);
        placed_load("load at a CLK rise", 70, 62200, 0.0);
        placed_load("load 0.5 ns before a CLK rise", 100, 62300, 0.5);

        // Always-on reset with a pair stored, the switched domain reset with it as at power-on.
        // gs_trim_hold alone in reset would take gs_sar's done, still high, as a new one.
        case_name = "always-on reset";
        if (pair_stored !== 1'b1) fail("set-up: no pair stored");
        @(negedge clk_ref) begin
            hold_rst_n = 1'b0;
            sar_rst_n = 1'b0;
        end
        #1;
        if (pair_stored !== 1'b0 || pair_base !== 7'd64 || trim !== 7'd64)
            fail($sformatf("in reset: pair_stored %b, pair_base %0d, TRIM %0d", pair_stored, pair_base, trim));
        repeat (4) @(negedge clk_ref);
        hold_rst_n = 1'b1;
        sar_rst_n = 1'b1;
        repeat (4) @(negedge clk_ref);
        expected_code = 64;
        expected_base = 64;
        expected_fraction = 0;
        refused("track after the always-on reset");
        if (pair_stored !== 1'b0) fail("pair_stored set by a refused run");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
