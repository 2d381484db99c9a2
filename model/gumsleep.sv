// gumsleep frequency model: T/2 = (C0 + code Cu) Vth / I_ch + t_d, with TRIM taken at the start
// of each half-period. Parameters come from block runs at one corner (model/params.tcl).
`timescale 1ns/1ps

module gumsleep_model (
    input  wire       en,
    input  wire [6:0] trim,
    output reg        clk
);

    // block parameters, SI units
    real c0 = 9.4e-12;
    real cu = 7.3e-14;
    real vth = 0.46;
    real ich = 0.42e-6;
    real td = 0.25e-6;

    // frequency multiplier for off-nominal testbench cases
    real scale = 1.0;

    function automatic real capacitance(input integer code);
        capacitance = c0 + code * cu;
    endfunction

    function automatic real half_period(input integer code);
        half_period = (capacitance(code) * vth / ich + td) / scale;
    endfunction

    function automatic real period(input integer code);
        period = 2.0 * half_period(code);
    endfunction

    task automatic load(input string path);
        integer file, count;
        logic [4:0] seen;
        string line, name;
        real value;
        seen = '0;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "gumsleep_model: cannot open %s", path);
        while ($fgets(line, file) != 0) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            count = $sscanf(line, "%s %f", name, value);
            if (count != 2) $fatal(1, "gumsleep_model: unreadable line in %s: %s", path, line);
            // if-else, since Icarus mis-compares strings in a case
            if (name == "c0") begin c0 = value; seen[0] = 1; end
            else if (name == "cu") begin cu = value; seen[1] = 1; end
            else if (name == "vth") begin vth = value; seen[2] = 1; end
            else if (name == "ich") begin ich = value; seen[3] = 1; end
            else if (name == "td") begin td = value; seen[4] = 1; end
            else $fatal(1, "gumsleep_model: unknown parameter %s in %s", name, path);
        end
        $fclose(file);
        if (seen != 5'b11111) $fatal(1, "gumsleep_model: %s lacks one of c0 cu vth ich td", path);
        if (c0 <= 0 || cu <= 0 || vth <= 0 || ich <= 0 || td < 0)
            $fatal(1, "gumsleep_model: parameters out of range in %s", path);
    endtask

    initial begin
        string path;
        if ($value$plusargs("model_params=%s", path)) load(path);
    end

    // Each bank latches TRIM while it is clamped and closes at the flip that releases it, so a
    // half-period runs at the code TRIM had at the toggle that began it. The code is read before
    // the toggle's own non-blocking updates land, so a change launched by that edge waits for the
    // next half-period.
    always begin
        clk = 0;
        wait (en);
        while (en) begin
            #(half_period(trim) * 1e9);
            // power-down waits for the fall, so the last high pulse is whole
            if (en || clk) clk = ~clk;
        end
    end

endmodule
