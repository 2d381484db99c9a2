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
for it. Figures come from the schematic (no block is drawn yet) in the run named beside them.

RESULTS_TABLE

The rows that are not met or not built yet are listed, with their reasons, in `signoff/pending`,
which CI prints.

## Use

On a fresh machine, from the project's root:

```
make osc      # the whole oscillator at typical, from an EN edge; prints f_err_pct, wake_us, iactive_ua
make check    # unit tests, then signoff run on every configuration in signoff/, then signoff/pending
```

`.ci/run` calls `make check`. `make sim BENCH=drift CORNER=ss_cold` runs one bench at one corner,
and `make tc-sweep` and `make cost` renew the records in `runs/`.

The project needs `signoff`, the sign-off command installed on this machine, together with
ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff run` prints one verdict on its last
line, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on
the pending list.

## Files

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a file, and the top level `gumsleep.sp` |
| `benches/` | ngspice decks, the shared pin fixture and `clockmeas.tcl`, which turns their waveforms into figures |
| `signoff/` | the configuration, the locked limits copy and `pending` |
| `runs/` | recorded sweeps and costs, with their generators |
| `doc/` | design notes and the design review table |
| `tests/` | unit tests of the measurement code, their cases and the planted faults |
