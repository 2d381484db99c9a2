// TRIM register of gumsleep in the always-on domain. On clk_ref it stores gs_sar's result, base
// and fraction once per rise of done without err, and toggles a flag that two flops carry into
// the CLK domain. There the stored pair is copied, a seven-bit accumulator adds the fraction at
// every CLK rise, and TRIM is base + 1 for the periods in which it carries and base otherwise.
// While busy, TRIM is gs_sar's trial. The stored base goes back to gs_sar as the pair of its next
// tracking run, with pair_stored, which a done without err sets and a done with err clears, so
// tracking survives a power-down of the switched domain.
module gs_trim_hold (
    input  logic       clk_ref,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       busy,
    input  logic       done,
    input  logic       err,
    input  logic [6:0] trial,
    input  logic [6:0] result,
    input  logic [6:0] base,
    input  logic [6:0] fraction,
    output logic [6:0] trim,
    output logic [6:0] pair_base,
    output logic       pair_stored
);

    // untrimmed
    localparam logic [6:0] MIDDLE = 7'd64;

    logic done_last, flag;
    logic [6:0] stored_result, stored_base, stored_fraction;

    // Load on clk_ref, once per rise of done. clk_ref stops while the switched domain is off, and
    // isolation then holds busy and done low. Without a fraction the result stands in for base,
    // so the CLK side needs no copy of it.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            done_last <= 1'b0;
            flag <= 1'b0;
            stored_result <= MIDDLE;
            stored_base <= MIDDLE;
            stored_fraction <= '0;
            pair_stored <= 1'b0;
        end else begin
            done_last <= done;
            if (done && !done_last) pair_stored <= !err;
            if (done && !done_last && !err) begin
                stored_result <= result;
                stored_base <= (fraction == 7'd0) ? result : base;
                stored_fraction <= fraction;
                flag <= !flag;
            end
        end
    end

    // Without a fraction gs_sar's base equals its result, so stored_base is always its base.
    assign pair_base = stored_base;

    logic flag_meta, flag_sync, flag_seen;
    logic [6:0] held_base, held_fraction, sum, held_trim;
    logic [7:0] sum_next;
    logic carry;
    assign sum_next = {1'b0, sum} + {1'b0, held_fraction};
    assign carry = sum_next[7] && (held_base != 7'd127);

    // Copy on CLK once the flag has come through two flops. The stored registers changed with the
    // flag, so they have been still for two CLK periods by then. The reset state repeats itself
    // at every CLK rise, so a release of rst_n close to a rise needs no synchroniser.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            flag_meta <= 1'b0;
            flag_sync <= 1'b0;
            flag_seen <= 1'b0;
            held_base <= MIDDLE;
            held_fraction <= '0;
            sum <= '0;
            held_trim <= MIDDLE;
        end else begin
            flag_meta <= flag;
            flag_sync <= flag_meta;
            flag_seen <= flag_sync;
            if (flag_sync != flag_seen) begin
                held_base <= stored_base;
                held_fraction <= stored_fraction;
                sum <= '0;
                held_trim <= stored_base;
            end else begin
                sum <= sum_next[6:0];
                held_trim <= carry ? held_base + 7'd1 : held_base;
            end
        end
    end

    // The stored result drives TRIM until the CLK side has copied it, so TRIM keeps the code of
    // done when busy falls rather than return to the old pair for up to three periods.
    logic pending;
    assign pending = flag != flag_seen;
    assign trim = busy ? trial : (pending ? stored_result : held_trim);

endmodule
