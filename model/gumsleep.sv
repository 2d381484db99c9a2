// gumsleep frequency model: T/2 = (C0 + code Cu) Vth / I_ch + t_d, with charge sharing when TRIM
// changes during a ramp. Parameters come from block runs at one corner (model/params.tcl).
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

    // A TRIM change during a ramp also takes charge from it: the switched units' bottom-plate
    // parasitic, k_share times their capacitance at the ramp voltage. Fitted to the trimstep bench
    // at tt (about 45 ns longer landing halves for a step of 64 units at 70 % of the ramp).
    real k_share = 0.0104;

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
            else if (name == "k_share") k_share = value;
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

    // Ramp state. The ramp's charge is kept in volt-seconds of I_ch scaled by the frequency
    // multiplier, so that q / C is the ramp voltage and dq/dt = ich * scale.
    real q, c_now, t_last;
    reg ramping = 0;
    event retime;

    // A change of TRIM during a ramp. Added units come in discharged and share the charge. The
    // charge of removed units cancels between their own plates, which are tied together, so the
    // ramp keeps its voltage.
    always @(trim) begin
        if (en && ramping) begin
            real volts, switched;
            q = q + ich * scale * ($realtime - t_last) * 1e-9;
            t_last = $realtime;
            volts = q / c_now;
            switched = capacitance(trim) - c_now;
            if (switched < 0) begin
                switched = -switched;
                q = volts * capacitance(trim);
            end
            q = q - k_share * switched * volts;
            c_now = capacitance(trim);
            -> retime;
        end
    end

    // one half-period: ramp to Vth, then the comparator and latch delay
    always begin
        clk = 0;
        ramping = 0;
        wait (en);
        while (en) begin
            q = 0.0;
            c_now = capacitance(trim);
            t_last = $realtime;
            ramping = 1;
            while (ramping) begin : ramp
                real remaining;
                remaining = (c_now * vth - q) / (ich * scale);
                if (remaining <= 0) begin
                    ramping = 0;
                end else begin
                    fork : step
                        begin
                            #(remaining * 1e9);
                            q = c_now * vth;
                            ramping = 0;
                        end
                        @(retime);
                    join_any
                    disable step;
                end
            end
            #(td / scale * 1e9);
            // power-down waits for the fall, so the last high pulse is whole
            if (en || clk) clk = ~clk;
        end
    end

endmodule
