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
for it. Every figure comes from the schematic, since no block is drawn yet.

The run is `.ci/run` in a fresh clone of commit 68941d0 on this machine (8 cores, 28.2 min of
wall time). Its `signoff run` ended SIGNOFF OPEN: everything that failed stands in
`signoff/pending`. The worst corner is named. TC code 5, trim code 64.

| row | limit | figure | worst corner | source |
|---|---|---|---|---|
| osc_tt (f error, typical) | -3 to +3 % | -0.65 % | tt | schematic |
| osc (f error, every corner) | -25 to +25 % | -17.81 % to +22.35 % | ss_cold, ff_hot | schematic |
| trim (reach, least side) | at least 25 % | 27.22 % (down; up is 61.9 %) | ff_hot | schematic |
| drift, -40 to 85 C | at most 1.5 % | 0.188 % (0.154 tt, 0.111 ss_cold) | ff_hot | schematic; the row asks for gs_igen extracted, which is not drawn yet |
| line, 3.0 to 3.6 V at 27 C | at most 0.3 % | 0.214 % at tt; 0.168 % and 0.282 % from the same runs measured outside signoff (`runs/line_27c.md`) | ff_hot | schematic; pending (`tool:`) at ss_cold and ff_hot |
| wake | at most 150 us | 73.58 us | ss_cold | schematic |
| ipd, 85 C, ff, 3.6 V | at most 50 nA | 2.29 nA (VDD 2.04, VDDL 0.25) | ff_hot | schematic |
| iactive | at most 10 uA | 4.55 uA | tt | schematic |
| untrim, 3 sigma of 30 seeds | -6 to +6 % | -2.12 % to +0.97 % | tt | schematic |
| cal (after calibration) | -0.5 to +0.5 % | not built | | model, pending |
| model_agree | at most 0.5 % | not built | | model, pending |
| drift_stretch | at most 0.75 % | 0.188 % | ff_hot | schematic |
| ipd_stretch | at most 10 nA | 2.29 nA | ff_hot | schematic |
| startup | at most 100 us | 5.23 us | ss_cold | schematic, gs_igen alone |
| stab (loop margin) | at least 3 dB | 5.88 dB | ss_cold | schematic, gs_igen alone |
| logic, logic_reset | 0 | not built | | pending |
| flow_violations, flow_setup, flow_hold | 0, 0 ns, 0 ns | not built | | pending |

The project's own rows, from the design review, in the same run:

| row | limit | figure | worst corner |
|---|---|---|---|
| ramp_start | at most 0.5 mV | 0.521 mV (pending) | ff_hot |
| pd_entry_pulse (shortest CLK high pulse / T/2) | at least 0.4 | 0.99995 | tt |
| pd_entry_stops | 0 | 0 | all |
| pd_level | at most 10 mV | 0.0007 mV | ff_hot |
| reenable (1 us power-down) | at most 150 us | 59.0 us | ss_cold |
| reenable_late | at most 150 us | 73.7 us | ss_cold |
| comp_delay | at most 300 ns | 199.2 ns | ss_cold |
| comp_delay_temp | at most 30 ns | 13.9 ns | ff_hot |
| npn_dvbe | at most 2 % | 1.51 % | ss_cold |
| npn_dvbe_dt | -2.0 to -1.2 mV/K | -1.44 to -1.48 mV/K | |
| shift | 0 | 0 | all |

The planted fault (`tests/faults/startup_open.patch`) was caught by `startup`. One simulated
period of the whole circuit costs 18.9 CPU-s at tt (`runs/cost.md`), over the 7 CPU-s budget.

The rows that are not met or not built yet are listed, with their reasons, in `signoff/pending`,
which CI prints.

## Use

On a fresh machine, from the project's root:

```
make osc      # the whole oscillator at typical, from an EN edge; prints f_err_pct, wake_us, iactive_ua
make check    # unit tests, gs_igen's layout and rule script, signoff run on every configuration, signoff/pending
```

`.ci/run` calls `make check`. `make sim BENCH=drift CORNER=ss_cold` runs one bench at one corner.
`make layout` draws gs_igen into `build/layout/gs_igen.gds`, and `make rules` runs the project's
own LU.b and wide-metal spacing script on it. These targets renew the records in `runs/`, outside
CI: `tc-sweep` (drift against TC code), `cost` (CPU of every whole-circuit bench at each corner,
`JOBS=2` runs two at a time), `timestep` (f against the step cap), `drift-mc` (drift over 10
mismatch seeds), `crossings` (each block's shortest bench at the crossings of the ranges) and
`line-parts` (the period split into ramps, comparators and swaps at 3.0 and 3.6 V).

The project needs `signoff`, the sign-off command installed on this machine, together with
ngspice, Magic, Netgen and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff run` prints one verdict
on its last line, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list.

## Files

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a file, and the top level `gumsleep.sp` |
| `layout/` | `gs_igen.tcl`, the Magic script that draws gs_igen; `extblock.tcl`, which adds the kit's EXTBlock over the rppd units; `rules.tcl`, the LU.b and wide-metal spacing check; `picture.py`, which renders `doc/gs_igen_layout.png` (Python, because KLayout's renderer has no Tcl binding) |
| `benches/` | ngspice decks, the shared pin fixture, `clockmeas.tcl`, which turns their waveforms into figures, and `loopcut.tcl`, the stab bench's loop cut |
| `signoff/` | the configurations, the locked limits copies and `pending` |
| `runs/` | recorded sweeps, costs and crossings, with their generators and their own configurations |
| `doc/` | design notes, the design review table and the layout picture |
| `tests/` | unit tests of the measurement, loop-cut and rule code, their cases and the planted faults |
