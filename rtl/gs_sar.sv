// Trim controller of gumsleep. A run measures eight trim codes, each by counting clk_ref cycles
// over 64 osc periods once two periods after the code change are discarded: seven successive-
// approximation steps from code 64, MSB first, then the other code of the pair that brackets the
// target. Of that pair, the code whose count lies nearer 62,500 goes out on result. err marks a run
// whose counter saturated, whose osc stopped, or whose final count lies outside 62,500 +/- 1 %.
module gs_sar (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       start,
    input  logic       osc,
    output logic [6:0] trial,
    output logic [6:0] result,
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
        FINISH,
        RELEASE
    } state_t;

    state_t state;

    logic osc_meta, osc_sync, osc_last;
    logic start_last;
    logic clearing;
    logic [1:0] skipped;
    logic [5:0] periods;
    logic [16:0] count;
    logic [12:0] quiet;
    logic [2:0] step;
    logic [6:0] base;
    logic [16:0] pair_count;
    logic pair_low;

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

    // pair around the target: base and base + 1
    logic [16:0] count_low, count_high, distance_low, distance_high;
    logic pick_high;
    logic [6:0] final_code;
    logic [16:0] final_count;
    assign count_low = pair_low ? pair_count : count;
    assign count_high = pair_low ? count : pair_count;
    assign distance_low = (count_low > TARGET) ? count_low - TARGET : TARGET - count_low;
    assign distance_high = (count_high > TARGET) ? count_high - TARGET : TARGET - count_high;

    // A tie goes to base + 1. Counts equally far either side of the target are not equally far
    // in frequency, and the slower code of the two is the nearer one.
    assign pick_high = (base != 7'd127) && (distance_high <= distance_low);
    assign final_code = pick_high ? base + 7'd1 : base;
    assign final_count = (base == 7'd127) ? count : (pick_high ? count_high : count_low);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            start_last <= 1'b0;
            clearing <= 1'b0;
            skipped <= '0;
            periods <= '0;
            count <= '0;
            quiet <= '0;
            step <= '0;
            base <= '0;
            pair_count <= '0;
            pair_low <= 1'b0;
            trial <= '0;
            result <= '0;
            busy <= 1'b0;
            done <= 1'b0;
            err <= 1'b0;
        end else begin
            start_last <= start;

            // err falls a cycle after done at a new start, so done && !err never loads a stale result
            if (clearing) begin
                err <= 1'b0;
                clearing <= 1'b0;
            end

            case (state)
                // A rise of start begins a run. start is not looked at while busy.
                IDLE: begin
                    if (start_rise) begin
                        busy <= 1'b1;
                        done <= 1'b0;
                        clearing <= 1'b1;
                        trial <= MIDDLE;
                        step <= '0;
                        skipped <= '0;
                        quiet <= '0;
                        state <= SETTLE;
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
                    if (step < 3'd6) begin
                        trial <= code_kept | (7'd1 << (bit_index - 3'd1));
                        state <= SETTLE;
                    end else if (step == 3'd6) begin
                        // At code 127 there is no base + 1, so 127 is measured again.
                        base <= code_kept;
                        pair_count <= count;
                        pair_low <= keep;
                        trial <= (keep && code_kept != 7'd127) ? code_kept + 7'd1 : code_kept;
                        state <= SETTLE;
                    end else begin
                        trial <= final_code;
                        result <= final_code;
                        err <= (final_count < LOWEST) || (final_count > HIGHEST);
                        state <= FINISH;
                    end
                end

                // done rises with busy still high and trial already equal to result
                FINISH: begin
                    done <= 1'b1;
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
