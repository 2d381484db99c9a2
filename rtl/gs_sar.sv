// Trim controller of gumsleep. A run measures eight trim codes, each by counting clk_ref cycles
// over 64 osc periods once two periods after the code change are discarded: seven successive-
// approximation steps from code 64, MSB first, then the other code of the pair that brackets the
// target. Of that pair, the code whose count lies nearer 62,500 goes out on result, and a serial
// divider gives the lower code on base and the target's place between the two counts, in 128ths,
// on fraction. A tracking run measures the pair that gs_trim_hold keeps in the always-on domain
// again, moves it by one code where a third measurement shows the target has left it, and renews
// result, base and fraction. err marks a run whose counter saturated, whose osc stopped, whose
// final count lies outside 62,500 +/- 1 %, or a tracking run that lost its pair or had none.
module gs_sar (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       start,
    input  logic       track,
    input  logic       osc,
    input  logic [6:0] pair_base,
    input  logic       pair_stored,
    output logic [6:0] trial,
    output logic [6:0] result,
    output logic [6:0] base,
    output logic [6:0] fraction,
    output logic       busy,
    output logic       done,
    output logic       err
);

    // 64 periods of 30.5176 us at 32 MHz; final counts from LOWEST to HIGHEST inclusive pass
    localparam logic [16:0] TARGET = 17'd62500;
    localparam logic [16:0] LOWEST = 17'd61875;
    localparam logic [16:0] HIGHEST = 17'd63125;
    localparam logic [16:0] FULL = 17'h1ffff;

    // A run ends in err after 8,192 cycles (256 us) without an osc rise. A 14 kHz oscillator rises
    // every 71 us and code 127 at ss_cold every 50 us, so neither trips it.
    localparam logic [12:0] QUIET_LAST = 13'h1fff;

    localparam logic [6:0] MIDDLE = 7'd64;

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        COUNT,
        DECIDE,
        DIVIDE,
        FINISH,
        RELEASE
    } state_t;

    state_t state;

    logic osc_meta, osc_sync, osc_last;
    logic start_last, track_last;
    logic tracking;
    logic clearing;
    logic [1:0] skipped;
    logic [5:0] periods;
    logic [16:0] count;
    logic [12:0] quiet;
    logic [2:0] step;
    logic [6:0] low;
    logic [16:0] pair_count;
    logic pair_low;
    logic [7:0] quotient;

    // osc synchroniser and rise detect
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            osc_meta <= 1'b0;
            osc_sync <= 1'b0;
            osc_last <= 1'b0;
        end else begin
            osc_meta <= osc;
            osc_sync <= osc_meta;
            osc_last <= osc_sync;
        end
    end

    logic rise;
    assign rise = osc_sync && !osc_last;

    logic track_rise;
    assign track_rise = track && !track_last;

    logic start_rise;
    assign start_rise = start && !start_last;

    // count after this cycle, held at FULL
    logic [16:0] count_next;
    assign count_next = (count == FULL) ? FULL : count + 17'd1;

    // SAR decision on the count just taken
    logic [2:0] bit_index;
    logic keep;
    logic [6:0] code_kept;
    assign bit_index = 3'd6 - step;
    assign keep = count <= TARGET;
    assign code_kept = keep ? trial : (trial & ~(7'd1 << bit_index));

    // pair around the target: low and low + 1
    logic [16:0] count_low, count_high, distance_low, distance_high;
    logic pick_high;
    logic [6:0] final_code;
    logic [16:0] final_count;
    assign count_low = pair_low ? pair_count : count;
    assign count_high = pair_low ? count : pair_count;
    assign distance_low = (count_low > TARGET) ? count_low - TARGET : TARGET - count_low;
    assign distance_high = (count_high > TARGET) ? count_high - TARGET : TARGET - count_high;

    // A tie goes to low + 1. Counts equally far either side of the target are not equally far
    // in frequency, and the slower code of the two is the nearer one.
    assign pick_high = (low != 7'd127) && (distance_high <= distance_low);
    assign final_code = pick_high ? low + 7'd1 : low;
    assign final_count = (low == 7'd127) ? count : (pick_high ? count_high : count_low);

    // Code 127 has no upper neighbour, and a low code slower than the target leaves nothing to
    // dither towards, so both keep fraction 0. A high code at or below the target rounds to 1.
    logic no_fraction, whole;
    assign no_fraction = (low == 7'd127) || (count_low > TARGET);
    assign whole = count_high <= TARGET;

    // tracking: the target below the pair, or above it
    logic go_lower, go_higher, brackets;
    assign go_lower = count_low > TARGET;
    assign go_higher = (low != 7'd127) && (count_high < TARGET);
    assign brackets = !go_lower && !go_higher;

    // The pair is complete after the eighth measurement of a full run, or once a tracking run's
    // pair brackets the target. A tracking run is lost without a pair, when a third code does not
    // bracket the target either, or when the code it needs lies beyond 0 or 127.
    logic pair_done, beyond, lost;
    assign pair_done = tracking ? (step != 3'd0 && brackets) : (step == 3'd7);
    assign beyond = go_lower ? low == 7'd0 : go_higher && low == 7'd126;
    assign lost = tracking && (!pair_stored || (step == 3'd1 && beyond) || (step == 3'd2 && !brackets));

    // Divider, one bit a cycle. count holds the remainder and pair_count the divisor, and eight
    // quotient bits give fraction rounded to the nearest 128th.
    logic [17:0] doubled;
    logic fits;
    logic [7:0] quotient_next, rounded;
    assign doubled = {count, 1'b0};
    assign fits = doubled >= {1'b0, pair_count};
    assign quotient_next = {quotient[6:0], fits};
    assign rounded = {1'b0, quotient_next[7:1]} + {7'd0, quotient_next[0]};

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            start_last <= 1'b0;
            track_last <= 1'b0;
            tracking <= 1'b0;
            clearing <= 1'b0;
            skipped <= '0;
            periods <= '0;
            count <= '0;
            quiet <= '0;
            step <= '0;
            low <= '0;
            pair_count <= '0;
            pair_low <= 1'b0;
            quotient <= '0;
            trial <= '0;
            result <= '0;
            base <= '0;
            fraction <= '0;
            busy <= 1'b0;
            done <= 1'b0;
            err <= 1'b0;
        end else begin
            start_last <= start;
            track_last <= track;

            // err falls a cycle after done at a new start, so done && !err never loads a stale result
            if (clearing) begin
                err <= 1'b0;
                clearing <= 1'b0;
            end

            case (state)
                // A rise of start begins a full run and a rise of track a tracking run, start
                // first. Neither is looked at while busy. A tracking run without a stored pair goes
                // straight to its decision, which refuses it.
                //
                // pair_base and pair_stored come from always-on registers on clk_ref, and those
                // load only at the clk_ref rise that takes a rise of this block's done, when it is
                // in RELEASE. They are read here and in DECIDE only, so they never move during a
                // run and need no synchroniser.
                IDLE: begin
                    if (start_rise || track_rise) begin
                        busy <= 1'b1;
                        done <= 1'b0;
                        clearing <= 1'b1;
                        tracking <= !start_rise;
                        step <= '0;
                        skipped <= '0;
                        quiet <= '0;
                        if (start_rise) begin
                            trial <= MIDDLE;
                            state <= SETTLE;
                        end else if (pair_stored) begin
                            low <= pair_base;
                            trial <= pair_base;
                            state <= SETTLE;
                        end else begin
                            state <= DECIDE;
                        end
                    end
                end

                // discard two periods after a code change
                SETTLE: begin
                    if (rise) begin
                        quiet <= '0;
                        if (skipped == 2'd2) begin
                            count <= '0;
                            periods <= '0;
                            state <= COUNT;
                        end else begin
                            skipped <= skipped + 2'd1;
                        end
                    end else if (quiet == QUIET_LAST) begin
                        // an aborted run returns the code it was measuring, with err
                        err <= 1'b1;
                        result <= trial;
                        state <= FINISH;
                    end else begin
                        quiet <= quiet + 13'd1;
                    end
                end

                // 64 periods
                COUNT: begin
                    count <= count_next;
                    if (count_next == FULL) begin
                        err <= 1'b1;
                        result <= trial;
                        state <= FINISH;
                    end else if (rise) begin
                        quiet <= '0;
                        periods <= periods + 6'd1;
                        if (periods == 6'd63) state <= DECIDE;
                    end else if (quiet == QUIET_LAST) begin
                        err <= 1'b1;
                        result <= trial;
                        state <= FINISH;
                    end else begin
                        quiet <= quiet + 13'd1;
                    end
                end

                DECIDE: begin
                    skipped <= '0;
                    quiet <= '0;
                    step <= step + 3'd1;
                    if (lost) begin
                        // the code measured last goes out with err
                        err <= 1'b1;
                        result <= trial;
                        state <= FINISH;
                    end else if (pair_done) begin
                        trial <= final_code;
                        result <= final_code;
                        err <= (final_count < LOWEST) || (final_count > HIGHEST);
                        if (no_fraction || whole) begin
                            base <= no_fraction ? low : low + 7'd1;
                            fraction <= '0;
                            state <= FINISH;
                        end else begin
                            count <= TARGET - count_low;
                            pair_count <= count_high - count_low;
                            quotient <= '0;
                            step <= '0;
                            state <= DIVIDE;
                        end
                    end else if (!tracking && step < 3'd6) begin
                        trial <= code_kept | (7'd1 << (bit_index - 3'd1));
                        state <= SETTLE;
                    end else if (!tracking) begin
                        // At code 127 there is no low + 1, so 127 is measured again.
                        low <= code_kept;
                        pair_count <= count;
                        pair_low <= keep;
                        trial <= (keep && code_kept != 7'd127) ? code_kept + 7'd1 : code_kept;
                        state <= SETTLE;
                    end else if (step == 3'd0) begin
                        pair_count <= count;
                        pair_low <= 1'b1;
                        trial <= (low == 7'd127) ? low : low + 7'd1;
                        state <= SETTLE;
                    end else if (go_lower) begin
                        // third code below: the pair becomes low - 1 and low
                        low <= low - 7'd1;
                        pair_count <= count_low;
                        pair_low <= 1'b0;
                        trial <= low - 7'd1;
                        state <= SETTLE;
                    end else begin
                        // third code above: the pair becomes low + 1 and low + 2
                        low <= low + 7'd1;
                        pair_count <= count_high;
                        pair_low <= 1'b1;
                        trial <= low + 7'd2;
                        state <= SETTLE;
                    end
                end

                // A quotient that rounds to 128 is handed over as low + 1 with fraction 0.
                DIVIDE: begin
                    count <= fits ? doubled[16:0] - pair_count : doubled[16:0];
                    quotient <= quotient_next;
                    step <= step + 3'd1;
                    if (step == 3'd7) begin
                        base <= rounded[7] ? low + 7'd1 : low;
                        fraction <= rounded[7] ? 7'd0 : rounded[6:0];
                        state <= FINISH;
                    end
                end

                // done rises with busy still high and trial already equal to result. A run that
                // ends in err leaves no fraction, and its done clears pair_stored in gs_trim_hold.
                FINISH: begin
                    done <= 1'b1;
                    if (err) fraction <= '0;
                    state <= RELEASE;
                end

                RELEASE: begin
                    busy <= 1'b0;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
