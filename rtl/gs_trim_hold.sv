// TRIM register of gumsleep in the always-on domain. It drives the trial code while a run is busy
// and its stored code otherwise, and loads gs_sar's result only on done without err.
module gs_trim_hold (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       busy,
    input  logic       done,
    input  logic       err,
    input  logic [6:0] trial,
    input  logic [6:0] result,
    output logic [6:0] trim
);

    // untrimmed
    localparam logic [6:0] MIDDLE = 7'd64;

    logic [6:0] stored;

    // clk stops while the switched domain is off, and isolation then holds busy and done low
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) stored <= MIDDLE;
        else if (done && !err) stored <= result;
    end

    assign trim = busy ? trial : stored;

endmodule
