# gumsleep

gumsleep is the always-on 32.768 kHz sleep clock of an IHP SG13G2 radio SoC. It is a ping-pong
relaxation oscillator: a temperature-compensated current ramps one of two cap_cmim banks from 0 V
while the other is held discharged, and when the ramp crosses a threshold its comparator flips an
SR latch that swaps the banks. The threshold is a tap of the same rppd resistor that sets the CTAT
part of the charging current, so VBE and its spread divide out of the frequency, and a 3-bit TC
pin weights a small PTAT share that cancels the drift of rppd and cap_cmim. A 7-bit binary
capacitor trim covers more than +/-25 %. The analog core runs on sg13_hv devices from VDD = 3.0 to
3.6 V; the pins and the output are on VDDL = 1.08 to 1.32 V.

```
 EN, TC[2:0], TRIM[6:0] (VDDL)
   │
   ▼
 gs_iface ── en_hv, tc_hv[2:0] ──────────► gs_igen ── ich ──► gs_cap ── va, vb ──► gs_comp x2
   │ up-shifters, enable,                    │ ΔVBE loop,                  ▲              │ ca, cb
   │ bias-good delay         ◄── ibg ────────┤ R_C tap = vth ──────────────┼──► gs_comp   ▼
   │ trim_hv[6:0] ──────────────────────────────────────────────► gs_cap   │          gs_latch
   │ rst ──────────────────────────────────────────────────────────────────┼──────────► │
   │                                                            ph, phb ───┴────────────┤
   └─◄── down-shifter ◄── ck_hv ────────────────────────────────────────────────────────┘
 CLK (VDDL)
```

| pin | supply | function |
|---|---|---|
| VDD | | analog supply, 3.0 to 3.6 V |
| VDDL | | logic and output supply, 1.08 to 1.32 V |
| VSS | | ground |
| EN | VDDL | high runs the clock; low powers down after the next fall of CLK |
| TC2..TC0 | VDDL | PTAT weighting, set once by design (code 4) |
| TRIM6..TRIM0 | VDDL | capacitor trim; a higher code lowers f, code 64 is untrimmed |
| CLK | VDDL | 32.768 kHz output, low in power-down |

## Results

Every row of the specification's lock, with its limit and the figure that `signoff run` printed
for it in CI. gs_igen is drawn (`layout/gs_igen.tcl`) and every whole-circuit bench simulates its
capacitance-only extraction; the other blocks are their schematics. The source column says which,
and "model" marks a figure of the real-number model, whose parameters the `model` bench takes from
block runs at the same corner.

The run is `.ci/run` in a fresh clone of commit 73a2ea6 on this machine (8 cores, 33.1 min of
wall time and 227.9 CPU-min in all, every process counted, with an empty HOME). Two runs of
`.ci/run` in fresh clones of d37d7cd, whose circuits and benches differ from those of 73a2ea6
only in comments and descriptions, printed the same worst-corner figure as the tables below for
every row of `signoff run signoff/gumsleep.toml`, read at the tables' precision, and both gave
the same text for every row and fault. The second of them, under /usr/bin/time, took 24.2 min of
wall time and 162.3 CPU-min in all (`runs/ci_time.md`).
This machine runs the same ngspice deck in about 1.9 times the CPU of the machine on which CI of
3430919 took 17.8 min and 119.8 CPU-min (`doc/design-notes.md`).
In each of these CI runs, `signoff run signoff/gumsleep.toml` and `signoff run
signoff/gs_igen.toml` both ended SIGNOFF PASS. The worst corner is named. TC code 4, trim code 64 unless calibrated.

| row | limit | figure | worst corner | source |
|---|---|---|---|---|
| osc_tt (f error, typical) | -3 to +3 % | -1.80 % | tt | gs_igen extracted |
| osc (f error, every corner) | -25 to +25 % | -18.68 % to +20.97 % | ss_cold, ff_hot | gs_igen extracted |
| trim (reach, least side) | at least 25 % | 27.28 % | ff_hot | gs_igen extracted |
| drift, -40 to 85 C | at most 1.5 % | 0.097 % (0.054 tt, 0.040 ss_cold) | ff_hot | gs_igen extracted |
| line, 3.0 to 3.6 V at 27 C | at most 0.3 % | 0.086 % (0.073 tt, 0.063 ss_cold) | ff_hot | gs_igen extracted |
| wake | at most 150 us | 72.27 us | ss_cold | gs_igen extracted |
| ipd, 85 C, ff, 3.6 V | at most 50 nA | 2.29 nA (VDD 2.04, VDDL 0.25) | ff_hot | gs_igen extracted |
| iactive | at most 10 uA | 4.45 uA | tt | gs_igen extracted |
| untrim, 3 sigma of 30 seeds | -6 to +6 % | -3.88 % to -0.23 % | tt | gs_igen extracted |
| cal (after calibration) | -0.5 to +0.5 % | -0.156 % (tt -0.037, ff_hot +0.033) | ss_cold | model |
| model_agree (model against transistors at the calibrated code) | at most 0.5 % | 0.119 % (ss_cold 0.113, ff_hot 0.060) | tt | model; gs_igen extracted |
| drift_stretch | at most 0.75 % | 0.097 % | ff_hot | gs_igen extracted |
| ipd_stretch | at most 10 nA | 2.29 nA | ff_hot | gs_igen extracted |
| startup | at most 100 us | 7.02 us | ss_cold | gs_igen alone, extracted |
| stab (loop margin) | at least 3 dB | 5.82 dB | ss_cold | gs_igen alone, extracted |
| logic, logic_reset (Icarus) | 0 | 0 failures, 0 unknown outputs | | RTL and model |
| flow_violations, flow_setup, flow_hold | 0, at least 0 ns | 0, 10.414 ns, 0.126 ns | slow or fast Liberty, 5 % derate | routed netlist |

The project's own rows, from the design review, in the same run:

| row | limit | figure | worst corner | source |
|---|---|---|---|---|
| stopped_ipd, stopped_clk (clock stopped, 100 us after EN fell) | at most 50 nA and 10 mV | 2.30 nA (0.055 tt, 0.031 ss_cold); CLK 0.0007 mV | ff_hot | gs_igen extracted |
| pd_timeout (power-down after EN fell with the clock stopped, in T) | at most 1.5 | 1.17 (0.84 tt, 0.63 ff_hot) | ss_cold | gs_igen extracted |
| trim_change (periods disturbed by a TRIM step 64 to 0 and back) | at most 2 | 1 | all | gs_igen extracted |
| ramp_start | at most 0.5 mV | 0.267 mV | ff_hot | gs_igen extracted |
| line_plan | at most 0.1 % | 0.086 % (0.073 tt, 0.063 ss_cold) | ff_hot | gs_igen extracted |
| pd_entry_pulse (shortest CLK high pulse / T/2) | at least 0.4 | 0.9995 | ff_hot | gs_igen extracted |
| pd_entry_stops | 0 | 0 | all | gs_igen extracted |
| pd_level | at most 10 mV | 0.0007 mV | ff_hot | gs_igen extracted |
| ipd_vdd, ipd_vddl | at most 5 and 3 nA | 2.04 and 0.25 nA | ff_hot | gs_igen extracted |
| reenable (EN low 1 us while running; EN is back before the next CLK fall, so there is no power-down and the clock runs on) | at most 150 us | 58.9 us | ss_cold | gs_igen extracted |
| reenable_late | at most 150 us | 71.8 us | ss_cold | gs_igen extracted |
| comp_delay | at most 300 ns | 198.9 ns | ss_cold | schematic |
| comp_delay_temp | at most 30 ns | 16.1 ns | ff_hot | schematic |
| comp_delay_sigma (30 seeds) | at most 67 ns | 49.9 ns | tt | schematic |
| npn_dvbe | at most 2 % | 1.51 % | ss_cold | kit devices |
| npn_dvbe_dt | -2.0 to -1.2 mV/K | -1.44 to -1.48 mV/K | | kit devices |
| npn_dvbe_mc (sigma/mean, 30 seeds) | at most 0.1 | 0.050 | tt | kit devices |
| ramp_start_mc (30 seeds) | at most 0.5 mV | 0.174 mV | tt | gs_igen extracted |
| shift | 0 | 0 | all | schematic |

The frequency benches stop once their figure is taken: `osc` at the third CLK rise after EN, with
the settled period taken from the last whole one; the mismatch samples of `untrim` and each
temperature of `drift` at the second rise, from the first period (0.012 to 0.014 % above the
settled one, alike at each corner); `trim` and `line` run their three codes or supplies in one
run each. The line with the comparator's preamp loads at 0.4/8 um is under the plan's 0.1 % at
every corner, and `runs/line_parts.md` splits it by cause.

`m=` copies of a kit device share one mismatch draw in these models, so the untrimmed spread
overstates what the bank capacitors and the PTAT legs contribute. gs_igen is simulated from its
extraction, where every device is an instance of its own.

The model (`model/gumsleep.sv`) reads as T/2 = (C0 + code Cu) Vth / I_ch + t_d. At each corner
the `model` bench simulates gs_igen for I_ch and Vth, and gs_cap with both comparators and the
latch at codes 0, 64 and 127 for C0, Cu and t_d; gs_sar then calibrates the model in Icarus, and
the whole oscillator runs on transistors at the calibrated code. The datasheet gives the
parameters. A TRIM step while a bank ramps disturbs only the period it lands in (`trimstep`), and
the model's charge sharing was fitted to that bench at tt.

On this machine CI's 24.2 min and 162.3 CPU-min (d37d7cd) are within the 25 min but over the 90
CPU-min of revision 3,
and the whole-circuit benches take 14 to 61 CPU-s a simulated period, 28.6 over all of them, against
10 (`runs/cost.md` of 078fe94); both stand in `signoff/pending`. Decision probes in
`benches/pins.inc` copy each comparator's internal nodes into the truncation-error control, so the
step cap went from 20 to 50 ns and the `osc` and `stopped` decks at tt take 16 and 21 % fewer
Newton iterations (`runs/cost.md` of 078fe94 against that of 850a76d); the power-on, the EN edge and the CLK swaps of every run set most of the rest.
The `stopped` bench runs once per bank with gear and `trtol=1`; `ipd` runs on the common options.

Four planted faults were caught: `tests/faults/igen_kick_open.patch` (the start-up kick device's
drain left unwired in the layout script) by `startup` in `signoff/gs_igen.toml`;
`tests/faults/comp_inputs_swapped.patch` by `comp_delay`; `tests/faults/cap_unit_halved.patch`
(bank A's code-64 capacitor with 32 units) by `model_agree`, at 2.63 % at tt, 5.68 % at ss_cold
and 0.63 % at ff_hot; and `tests/faults/sar_counter_wraps.patch` (gs_sar's counter wraps instead of
saturating) by `logic`, with 10 failures. gs_igen alone passes DRC, LVS and its extraction, and
`make rules` finds no LU.b or wide-metal spacing violation on it.

Records outside CI, each in `runs/` with its generator, with gs_igen extracted unless the row says otherwise:

| record | what it shows |
|---|---|
| `runs/timestep.md` | with the decision probes, 100 ns is the largest converged step cap (halving 50 or 100 ns moves f by at most 0.0012 %) at tt, ss_cold and ff at -40 C, ngspice stops ss_cold at 200 ns at Q1, and halving reltol at the benches' 50 ns moves f by at most 0.0012 %; commit 8d7c367 |
| `runs/tc_sweep.md` | drift at tt against TC code: code 4 best at 0.054 %; code 0 stopped by ngspice at -40 C; commit f7bd8e9; run with the 20 ns step cap and without the decision probes, on the circuit of today |
| `runs/drift_mc.md` | drift at tt over 10 mismatch seeds: worst seed 1 at 0.275 %; commit f7bd8e9; run with the 20 ns step cap and without the decision probes, on the circuit of today |
| `runs/crossings.md` | 78 runs at 18 crossings of the ranges at commit d0cefb7, the `model` and `drift` benches at every crossing of MOS and passives: every row met, cal -0.195 to -0.004 %, agreement within 0.146 %, drift at most 0.071 %, line 0.065 to 0.083 % at each MOS corner of the kit; run with the 20 ns step cap and without the decision probes, on the circuit of today |
| `runs/line_parts.md` | the change of the period from 3.0 to 3.6 V split by cause at tt, ff and sf on the schematics, at d0cefb7; run with the 20 ns step cap and without the decision probes, on the circuit of today |
| `runs/cost.md` | CPU, simulated periods and ngspice's statistics of every whole-circuit bench at each corner, and the CPU of the whole `.ci/run` of 73a2ea6; commit 078fe94 |

The rows that are not met or not built yet are listed, with their reasons, in `signoff/pending`,
which CI prints.

![gs_igen as drawn](doc/gs_igen_layout.png)

`doc/gs_igen_layout.png` is made by `layout/picture.py` from `build/layout/gs_igen.gds`.

`doc/datasheet.md` gives the pins, the wake-up and power-down sequences, the trim procedure and
every frequency error before and after trim with its source. Its curves (`doc/f_temperature.png`,
`doc/f_code.png`, `doc/wake.png`) were drawn by `doc/plots.tcl` from the run folders of the CI run
above.

## Use

On a fresh machine, from the project's root:

```
make osc      # the whole oscillator at typical, from an EN edge; prints f_err_pct, wake_us, iactive_ua
make check    # unit tests, gs_igen's layout and rule script, signoff run on every configuration, signoff/pending
```

`.ci/run` calls `make check`. `make sim BENCH=drift CORNER=ss_cold` runs one bench at one corner.
`make logic` runs the trim controller's Icarus testbench and reset test around the model, and
`make flow` takes gs_sar and gs_trim_hold through the kit's stock OpenROAD flow and times them at
its slow and fast corners (about 2.5 min on 8 cores). The flow's `make lvs` fails as installed, so
the flow stops at `make finish` and no LVS of the logic is run. `make plots RUN=...` draws the
datasheet's curves from the run folders of a whole `signoff run` (it needs gnuplot, which CI does
not use).
`make layout` draws gs_igen into `build/layout/gs_igen.gds`, and `make rules` runs the project's
own LU.b and wide-metal spacing script on it. These targets renew the records in `runs/`, outside
CI: `tc-sweep` (drift against TC code), `cost` (CPU, periods and ngspice's statistics of every
whole-circuit bench at each corner, `JOBS=2` runs two at a time), `ci-time` (wall time and CPU of a
whole `.ci/run` in a clean clone of HEAD), `timestep` (f against the step cap and reltol),
`drift-mc` (drift over 10 mismatch seeds), `crossings` (each block's shortest bench, and the model
and drift benches, at the crossings of the ranges) and `line-parts` (the change of the period from
3.0 to 3.6 V split by cause).

The project needs `signoff`, the sign-off command installed on this machine, together with
ngspice, Magic, Netgen, Icarus Verilog, Yosys, OpenROAD with the stock flow in `$FLOW_HOME`,
KLayout, tcllib and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff run` prints one verdict
on its last line, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list.

## Files

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a file, and the top level `gumsleep.sp` |
| `layout/` | `gs_igen.tcl`, the Magic script that draws gs_igen; `extblock.tcl`, which adds the kit's EXTBlock over the rppd units; `rules.tcl`, the LU.b and wide-metal spacing check; `picture.py`, which renders `doc/gs_igen_layout.png` (Python, because KLayout's renderer has no Tcl binding) |
| `benches/` | ngspice decks, the shared pin fixture, `clockmeas.tcl`, which turns their waveforms into figures, and `loopcut.tcl`, the stab bench's loop cut; `line_parts.sp`, `line_comp.sp` and `line_igen.sp` serve the line split only |
| `signoff/` | the configurations, the locked limits copies and `pending` |
| `runs/` | recorded sweeps, costs and crossings, with their generators and their own configurations |
| `model/` | `gumsleep.sv`, the real-number model; `bench.tcl` and `params.tcl`, the model bench that takes its parameters from block runs, calibrates it with gs_sar in Icarus and runs the transistors at the calibrated code |
| `rtl/` | `gs_sar.sv`, the trim controller, and `gs_trim_hold.sv`, the always-on TRIM register |
| `tb/` | the Icarus testbench and reset test of the trim controller around the model, one calibration run, and `run.tcl`, which runs them |
| `flow/` | the stock-flow configurations, constraints and `run.tcl`, which runs the flow and times each corner |
| `doc/` | the datasheet and its curves with `plots.tcl`, the design notes, the design review table and the layout picture |
| `tests/` | unit tests of the measurement, model-parameter, logic-runner, flow-report, loop-cut and rule code, their cases and the planted faults |
