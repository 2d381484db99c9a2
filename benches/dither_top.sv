// gs_trim_hold in the dither bench, clocked by the transistor CLK through ngspice's d_cosim
`timescale 1ns / 1ps

module dither_top (
    input  logic       clk,
    output logic [6:0] trim,
    output logic       window,
    output logic       finish
);

    // CLK rises that start each load
    localparam int LOAD_LOW = 1;
    localparam int LOAD_HIGH = 6;
    localparam int LOAD_DITHER = 11;

    // A code loaded at rise L drives TRIM from just after L, and the CLK side copies it at rise
    // L + 3. The reference periods run from rise L + 3 to L + 5. Under a fraction the copy at
    // L + 3 and the first sum at L + 4 both give base, so the dither alternates from rise L + 5,
    // and the first period whose two halves follow the accumulator starts there.
    localparam int SETTLE = 3;
    localparam int REFERENCE_PERIODS = 2;
    localparam int DITHER_START = LOAD_DITHER + 5;
    localparam int DITHER_PERIODS = 8;
    localparam int LAST_RISE = DITHER_START + DITHER_PERIODS;

    // 32 MHz reference, only in bursts around a load, in ns
    localparam real REF_HALF = 15.625;
    localparam real REF_AFTER_RISE = 10.0;

    localparam logic [6:0] LOW_CODE = 7'd63;
    localparam logic [6:0] HIGH_CODE = 7'd64;
    localparam logic [6:0] HALF_FRACTION = 7'd64;

    logic clk_ref, rst_n, done;
    logic [6:0] result, base, fraction;

    gs_trim_hold hold (
        .clk_ref(clk_ref),
        .clk(clk),
        .rst_n(rst_n),
        .busy(1'b0),
        .done(done),
        .err(1'b0),
        .trial(7'd0),
        .result(result),
        .base(base),
        .fraction(fraction),
        .trim(trim)
    );

    // rise count
    int rises = 0;
    always @(posedge clk) rises <= rises + 1;

    function automatic logic reference(int rise, int load);
        return rise >= load + SETTLE && rise <= load + SETTLE + REFERENCE_PERIODS;
    endfunction

    // The window holds the rises that bound the measured periods. It moves only at CLK falls,
    // half a period from any rise, so the measurement can tell which rises lie inside.
    initial window = 1'b0;
    always @(negedge clk) begin
        window <= reference(rises + 1, LOAD_LOW) || reference(rises + 1, LOAD_HIGH)
            || rises + 1 >= DITHER_START;
    end

    initial finish = 1'b0;
    always @(posedge clk) finish <= rises + 1 >= LAST_RISE;

    // loads
    task automatic reference_cycles(int count);
        repeat (count) begin
            #REF_HALF clk_ref = 1'b1;
            #REF_HALF clk_ref = 1'b0;
        end
    endtask

    task automatic load(logic [6:0] new_result, logic [6:0] new_base, logic [6:0] new_fraction);
        #REF_AFTER_RISE;
        result = new_result;
        base = new_base;
        fraction = new_fraction;
        reference_cycles(2);
        done = 1'b1;
        reference_cycles(2);
        done = 1'b0;
        reference_cycles(2);
    endtask

    initial begin
        clk_ref = 1'b0;
        done = 1'b0;
        result = HIGH_CODE;
        base = HIGH_CODE;
        fraction = '0;
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        reference_cycles(2);
        rst_n = 1'b1;

        wait (rises >= LOAD_LOW);
        load(LOW_CODE, LOW_CODE, '0);
        wait (rises >= LOAD_HIGH);
        load(HIGH_CODE, HIGH_CODE, '0);
        wait (rises >= LOAD_DITHER);
        load(HIGH_CODE, LOW_CODE, HALF_FRACTION);
    end

endmodule
