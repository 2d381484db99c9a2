* gumsleep with its pin drivers and output load

* Supplies ramp up in 1 us with EN low. The enable flop and the bias-good node have two DC
* solutions while EN is low, so the power-down state is reached from a power-on, not from .op.
* Pin drivers and the CLK load are on sources of their own.
.param vsup = {vdd}
Vvdd vdd 0 pwl(0 0 1u {vsup})
Vvddl vddl 0 pwl(0 0 1u {vddl})
Vdrive vdrive 0 pwl(0 0 1u {vddl})
Vload vload 0 pwl(0 0 1u {vddl})

* Step cap of the benches' transients, read back by their control blocks (runs/timestep.md)
.param stepcap = 50n
Vstepcap stepcap 0 {stepcap}

* Decision probes. Each comparator's preamp difference, second stage and starved stage are
* copied by a VCCS into 100 ohm || 10 pF (1 ns), so that ngspice's truncation-error control
* resolves the decision: the nodes' own charges of a few fF sit near chgtol, and with
* large steps the decision then came one step early. A VCCS stamps only its own node's row,
* so the circuit's equations and solution are unchanged; only the step sizes follow the probes.
Gprobe_da 0 probe_da xdut.xcompa.d1 xdut.xcompa.d2 10m
Rprobe_da probe_da 0 100
Cprobe_da probe_da 0 10p
Gprobe_o2a 0 probe_o2a xdut.xcompa.o2 0 10m
Rprobe_o2a probe_o2a 0 100
Cprobe_o2a probe_o2a 0 10p
Gprobe_o3a 0 probe_o3a xdut.xcompa.o3 0 10m
Rprobe_o3a probe_o3a 0 100
Cprobe_o3a probe_o3a 0 10p
Gprobe_db 0 probe_db xdut.xcompb.d1 xdut.xcompb.d2 10m
Rprobe_db probe_db 0 100
Cprobe_db probe_db 0 10p
Gprobe_o2b 0 probe_o2b xdut.xcompb.o2 0 10m
Rprobe_o2b probe_o2b 0 100
Cprobe_o2b probe_o2b 0 10p
Gprobe_o3b 0 probe_o3b xdut.xcompb.o3 0 10m
Rprobe_o3b probe_o3b 0 100
Cprobe_o3b probe_o3b 0 10p

* TC code chosen at typical (runs/tc_sweep.md), trim code 64 untrimmed
.param tc = 4
.param code = 64

* static TC and TRIM pins through kit buffers
.param bit_tc2 = {floor(tc/4) - 2*floor(tc/8)}
.param bit_tc1 = {floor(tc/2) - 2*floor(tc/4)}
.param bit_tc0 = {tc - 2*floor(tc/2)}
.param bit_trim6 = {floor(code/64) - 2*floor(code/128)}
.param bit_trim5 = {floor(code/32) - 2*floor(code/64)}
.param bit_trim4 = {floor(code/16) - 2*floor(code/32)}
.param bit_trim3 = {floor(code/8) - 2*floor(code/16)}
.param bit_trim2 = {floor(code/4) - 2*floor(code/8)}
.param bit_trim1 = {floor(code/2) - 2*floor(code/4)}
.param bit_trim0 = {code - 2*floor(code/2)}
Vtc2 tc2_in 0 {vddl*bit_tc2}
Vtc1 tc1_in 0 {vddl*bit_tc1}
Vtc0 tc0_in 0 {vddl*bit_tc0}
Vtrim6 trim6_in 0 {vddl*bit_trim6}
Vtrim5 trim5_in 0 {vddl*bit_trim5}
Vtrim4 trim4_in 0 {vddl*bit_trim4}
Vtrim3 trim3_in 0 {vddl*bit_trim3}
Vtrim2 trim2_in 0 {vddl*bit_trim2}
Vtrim1 trim1_in 0 {vddl*bit_trim1}
Vtrim0 trim0_in 0 {vddl*bit_trim0}
Xdtc2 tc2 tc2_in vdrive 0 sg13g2_buf_1
Xdtc1 tc1 tc1_in vdrive 0 sg13g2_buf_1
Xdtc0 tc0 tc0_in vdrive 0 sg13g2_buf_1
Xdtrim6 trim6 trim6_in vdrive 0 sg13g2_buf_1
Xdtrim5 trim5 trim5_in vdrive 0 sg13g2_buf_1
Xdtrim4 trim4 trim4_in vdrive 0 sg13g2_buf_1
Xdtrim3 trim3 trim3_in vdrive 0 sg13g2_buf_1
Xdtrim2 trim2 trim2_in vdrive 0 sg13g2_buf_1
Xdtrim1 trim1 trim1_in vdrive 0 sg13g2_buf_1
Xdtrim0 trim0 trim0_in vdrive 0 sg13g2_buf_1

* EN through a kit buffer from the deck's en_in
Xden en en_in vdrive 0 sg13g2_buf_1

Xdut vdd vddl 0 en tc2 tc1 tc0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 clk gumsleep

* CLK into a kit buffer, as the SoC's first gate
Xload clk_out clk vload 0 sg13g2_buf_1
Cload clk_out 0 5f
