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

    // Share of a removed trim unit's charge that leaves the ramp (1 when the unit's plates are
    // shorted at once). Added units start discharged and share charge without loss.
    real k_share = 1.0;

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
        string name;
        real value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "gumsleep_model: cannot open %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count == 2) begin
                case (name)
                    "c0": c0 = value;
                    "cu": cu = value;
                    "vth": vth = value;
                    "ich": ich = value;
                    "td": td = value;
                    "k_share": k_share = value;
                    default: $fatal(1, "gumsleep_model: unknown parameter %s in %s", name, path);
                endcase
            end else if (count != -1) begin
                $fatal(1, "gumsleep_model: unreadable line in %s", path);
            end
        end
        $fclose(file);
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

    // A change of TRIM during a ramp: added units come in discharged, removed units take
    // k_share of their charge with them.
    always @(trim) begin
        if (en && ramping) begin
            q = q + ich * scale * ($realtime - t_last) * 1e-9;
            t_last = $realtime;
            if (capacitance(trim) < c_now)
                q = q - k_share * (c_now - capacitance(trim)) * q / c_now;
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
