# gumsleep datasheet

gumsleep is the always-on 32.768 kHz sleep clock of an IHP SG13G2 radio SoC. A charging current
ramps one of two cap_cmim banks from 0 V while the other is held discharged, and when the ramp
crosses a threshold a comparator flips a latch that swaps the banks. The threshold is a tap of the
rppd resistor that sets the CTAT part of the current, so VBE and its spread cancel out of the
frequency, and a small PTAT share, weighted by the TC pins, cancels the drift of rppd and cap_cmim.
A 7-bit capacitor trim centres the frequency. It is calibrated against the radio's crystal by the
trim controller gs_sar, and the code is kept through sleep by gs_trim_hold.

Every figure below names its source and the run that gave it. "CI" is the `signoff run` of
`.ci/run` quoted in the README (commit 73a2ea6, in a fresh clone), with gs_igen simulated from
its extracted layout and the other blocks from their schematics. "Model" figures come from the
real-number model, whose parameters the same run took from block simulations at each corner.

## Pins

| pin | supply | direction | function |
|---|---|---|---|
| VDD | | supply | analog supply, 3.0 to 3.6 V |
| VDDL | | supply | logic and output supply, 1.08 to 1.32 V |
| VSS | | supply | ground |
| EN | VDDL | in | high runs the clock; low powers down after the next fall of CLK |
| TC2..TC0 | VDDL | in | PTAT weighting, tied to code 4 by design |
| TRIM6..TRIM0 | VDDL | in | capacitor trim from gs_trim_hold; a higher code lowers f, code 64 is untrimmed |
| CLK | VDDL | out | 32.768 kHz after trim, low in power-down |

## Operating conditions

| quantity | min | typ | max |
|---|---|---|---|
| VDD | 3.0 V | 3.3 V | 3.6 V |
| VDDL | 1.08 V | 1.2 V | 1.32 V |
| temperature | -40 C | 27 C | 85 C |
| CLK load | | one sg13g2_buf_1 input | |

The signed-off corners are tt (3.3 V, 27 C), ss_cold (slow MOS and worst-case passives and HBT,
3.0 V, -40 C) and ff_hot (fast MOS and best-case passives and HBT, 3.6 V, 85 C), with VDDL at
1.2, 1.08 and 1.32 V.

VDDL must be up no later than VDD. While VDD is up and VDDL is at 0 V, the up-shifters can read EN,
TC and TRIM as high, and the core then runs at its active current.

## Characteristics

All figures are from CI, TC code 4, with gs_igen extracted and the other blocks schematic, unless
the source says otherwise. Where three values are given they are tt, ss_cold and ff_hot.

| quantity | condition | value | limit |
|---|---|---|---|
| frequency, untrimmed (code 64) | tt | -1.80 % from 32.768 kHz | -3 to +3 % |
| frequency, untrimmed (code 64) | ss_cold, ff_hot | -18.68 %, +20.97 % | -25 to +25 % |
| untrimmed spread, mean +/- 3 sigma of 30 mismatch seeds | tt | -3.88 to -0.23 % | -6 to +6 % |
| trim reach, code 0 and code 127 against code 64 | every corner | +62.2 % and -27.3 % at least | 25 % each way |
| frequency after calibration (model) | tt, ss_cold, ff_hot | -0.037, -0.156, +0.033 % | -0.5 to +0.5 % |
| drift, -40 to 85 C, from f at 27 C | tt, ss_cold, ff_hot | 0.054, 0.040, 0.097 % | 1.5 % |
| line, VDD 3.0 to 3.6 V at 27 C | tt, ss_cold, ff_hot | 0.073, 0.063, 0.086 % | 0.3 % |
| wake, EN to the first settled edge | tt, ss_cold, ff_hot | 56.0, 72.3, 42.8 us | 150 us |
| active current, VDD and VDDL | tt | 4.45 uA | 10 uA |
| power-down current, VDD and VDDL | ff_hot | 2.29 nA (VDD 2.04, VDDL 0.25) | 50 nA |
| power-down with the clock stopped, after EN fell | tt, ss_cold, ff_hot | 0.84, 1.17, 0.63 T | 1.5 T |
| bias start-up, worst of two supply ramps and an EN edge | ss_cold | 7.02 us | 100 us |
| bias loop stability margin | ss_cold | 5.82 dB | 3 dB |
| periods disturbed by a TRIM step of 64 codes | every corner | 1 | 2 |

gs_sar and gs_trim_hold close timing in the kit's stock flow at 32 MHz with a 5 % derate: 10.41 ns
of setup slack and 0.126 ns of hold slack at the worst of the slow and fast corners, with no
routing, antenna, slew, capacitance or fanout violation (CI, `flow` bench).

## Wake-up and power-down

When EN rises, the start-up circuit of gs_igen kicks its bias loop, and a copy of the PTAT current
charges the bias-good capacitor in gs_iface. Once that node crosses an inverter threshold, the latch
reset is released, bank A ramps from 0 V, and the first CLK rise comes half a period later. The
release comes about 9 us after the EN edge at tt, 16 us at ss_cold and 5 us at ff_hot (the wake
figures of CI less 1.5 untrimmed periods). The figure `wake` is the time from the EN edge to the
first CLK rise whose period lies within 1 % of the settled one.

![Wake-up at tt: EN, CLK and the two bank voltages](wake.png)

When EN falls, gumsleep waits for the next fall of CLK, so the last high pulse is whole, and then
turns the bias off, discharges both banks, resets the latch and holds CLK low. The wait is at most
half a period with the bias still on. If the clock has stopped, a timer in gs_iface enters
power-down by itself once ck_hv has had no edge for 0.6 to 1.2 T. In the `stopped` bench, with one
bank held at 0 V from outside, power-down came 0.84 T after EN fell at tt, 1.17 T at ss_cold and
0.63 T at ff_hot (CI). The timer draws no crowbar: while it waits, the supply current peaks at 4.37
uA at tt, below the 4.45 uA of the running clock. A low pulse on EN restarts the bias-good delay
from zero. A low pulse on EN that ends before the next fall of CLK leaves the clock running.

## Trim procedure

The SoC calibrates gumsleep while the radio's crystal runs, in the switched VDDL domain where
gs_sar sits. gs_sar counts its 32 MHz reference (clk_ref, from the crystal) over 64 periods of
CLK, which is 62,500 counts at exactly 32.768 kHz. The procedure is:

1. Power the switched domain, run clk_ref and release gs_sar's rst_n. EN must already be high.
2. Raise start. busy rises and TRIM follows gs_sar's trial codes from here on.
3. gs_sar makes eight measurements of 66 periods: two periods are discarded after each code
   change, because the change disturbs the half-period in which it lands, and 64 are counted.
   Seven successive-approximation steps start at code 64, MSB first (a count above 62,500 means
   too slow and clears the bit). The eighth measures the neighbour of the search's code that it
   has not measured yet, and the code whose count lies nearer 62,500 is kept; a tie goes to the
   higher code, whose frequency is the nearer one. The run takes about 16 ms.
4. done rises. If err is low, gs_trim_hold stores the result and drives it on TRIM from then on.
   If err is high, gs_trim_hold keeps the code it had.
5. The switched domain can then be powered down. Its isolation holds busy and done low, so
   gs_trim_hold keeps driving its stored code through sleep.

err is raised, and the run ends, in three cases:

| cause | condition | what it means |
|---|---|---|
| counter overflow | the 17-bit count saturates at 131,071 | CLK below about 15.6 kHz at the code under test |
| stopped clock | no rise of CLK for 8,192 reference cycles (256 us) | EN low, or the oscillator dead |
| out of range | the final count lies outside 61,875 to 63,125 (62,500 +/- 1 %, limits included) | the target lies outside the trim's reach |

gs_trim_hold resets to code 64 on the always-on reset. A start while busy is ignored, and a reset
of gs_sar during a run returns TRIM to the stored code.

| gs_sar port | direction | function |
|---|---|---|
| clk_ref | in | 32 MHz reference |
| rst_n | in | asynchronous reset, active low |
| start | in | a rising edge starts a run while idle |
| osc | in | CLK of gumsleep, synchronised by two flops |
| trial[6:0] | out | code under test |
| result[6:0] | out | code chosen by the run |
| busy | out | high during a run |
| done | out | high from the end of a run until the next start or reset |
| err | out | the run failed; valid while done is high |

| gs_trim_hold port | direction | function |
|---|---|---|
| clk | in | clk_ref through isolation |
| rst_n | in | always-on reset, stores code 64 |
| busy, done, err | in | from gs_sar through isolation (busy and done held low when it is off) |
| trial[6:0], result[6:0] | in | from gs_sar |
| trim[6:0] | out | TRIM6..TRIM0: trial while busy, the stored code otherwise |

gs_trim_hold is the SoC's always-on TRIM register, so its leakage is the always-on domain's and
is not part of gumsleep's power-down current. In the stock flow's timing of the routed netlist
with the kit's Liberty it leaks 78.0 nW at the slow corner (1.08 V, 125 C), about 72 nA, and
37.1 nW at the fast corner (1.32 V, -40 C), about 28 nA (CI, `flow` bench). gs_sar leaks about
0.8 uW at the slow corner, but its domain is off whenever the crystal is.

## Frequency error

Before trim the frequency carries the process and the mismatch. Calibration removes both at the
temperature and supply where it runs, and leaves the trim step, the count's quantisation and the
model's own error. Temperature and supply then move the frequency from its calibrated value.

| source | before or after trim | size | from |
|---|---|---|---|
| process, supply and temperature corner | before | -18.68 to +20.97 % at code 64 | CI, `osc` |
| mismatch, 3 sigma of 30 seeds | before | -3.88 to -0.23 % at tt, mean -2.06 % | CI, `untrim` |
| trim step, half a code at the calibrated code | after | +/-0.31 % tt, +/-0.37 % ss_cold, +/-0.25 % ff_hot | model parameters of CI's `model` bench: Cu Vth / I_ch against T/2 |
| count quantisation, one reference cycle at each end of 62,500 | after | +/-0.003 % | gs_sar's count |
| calibration result, the model at the stored code | after | -0.037, -0.156, +0.033 % | CI, `model` (cal) |
| model against transistors at the calibrated code | after | 0.119, 0.113, 0.060 % | CI, `model` (model_agree) |
| temperature, -40 to 85 C | after | 0.054, 0.040, 0.097 % | CI, `drift` |
| temperature over mismatch, 10 seeds at tt | after | 0.275 % worst | `runs/drift_mc.md` |
| supply, VDD 3.0 to 3.6 V at 27 C | after | 0.073, 0.063, 0.086 % | CI, `line` |

So a part calibrated at one corner stays within about 0.16 + 0.12 + 0.10 + 0.09 = 0.5 % of
32.768 kHz over temperature and supply at that corner, against the specification's 1.5 %. During a
calibration, one CLK period after each TRIM change differs from both codes' periods (by up to
22 % for a step of 64 codes, in the `trimstep` bench), and gs_sar discards two.

![Frequency change from 27 C against temperature at the three corners](f_temperature.png)

![Frequency against trim code: the model at each corner, and the transistor runs](f_code.png)

## Model

The model in `model/gumsleep.sv` is real-number SystemVerilog:

    T/2 = (C0 + code Cu) Vth / I_ch + t_d

I_ch and Vth come from a run of the extracted gs_igen loaded by both comparators' bias inputs, with
I_ch taken over the ramp from 0 V to Vth. t_d is the delay of gs_comp loaded by gs_latch from a
bank's crossing of Vth to the next swap, on the ramp of code 64. C0 and Cu are the line through the
half-periods of gs_cap, gs_comp and gs_latch at codes 0, 64 and 127, fed with that current, so
that switch and wiring capacitance, and the change of the comparator delay with the ramp's slope,
are in them. A TRIM change during a ramp shares the ramp's charge with the switched units and
loses about 1 % of their capacitance at the ramp voltage to their bottom plates.

The parameters that CI's `model` bench took at each corner, and what it found there:

| corner | C0 | Cu | Vth | I_ch | t_d | calibrated code | cal | model_agree |
|---|---|---|---|---|---|---|---|---|
| tt | 7.278 pF | 72.04 fF | 0.4657 V | 0.3602 uA | 171.5 ns | 61 | -0.037 % | 0.119 % |
| ss_cold | 7.981 pF | 79.21 fF | 0.5339 V | 0.3754 uA | 211.9 ns | 33 | -0.156 % | 0.113 % |
| ff_hot | 6.579 pF | 64.89 fF | 0.4062 V | 0.3493 uA | 133.5 ns | 99 | +0.033 % | 0.060 % |

The whole oscillator on transistors at the calibrated code ran at 32.795, 32.754 and 32.799 kHz.
The planted fault `tests/faults/cap_unit_halved.patch` (bank A's code-64 capacitor with 32 units)
bends the capacitance against the code, and in CI's faults check the model then missed the
transistors by 2.63 % at tt, 5.68 % at ss_cold and 0.63 % at ff_hot.

## Device model limits

At 0.2 uA the npn13G2 pair of gs_igen runs with VBE of about 0.62 V at 27 C and 0.50 V at 85 C,
below the 0.65 to 0.96 V over which the kit's VBIC card was fitted. The frequency depends on the
card only through the PTAT share of I_ch, about 4.8 % at 27 C, so an error of 5 % in dVBE/dT leaves
about 4 ppm/K, or about 0.3 % at -40 C. The block bench `npn` checks the card at the operating
currents over -40 to 85 C: dVBE lies within 1.51 % of nf VT ln 8 at every corner, dVBE1/dT is -1.44
to -1.48 mV/K, and the spread of dVBE over 30 mismatch seeds is 0.050 of its mean (CI). These
figures are the card's, not silicon's.

## Layout

gs_igen is drawn: the npn13G2 units in a 3x3 common-centroid array, the 46 rppd units of R_P and
R_C interdigitated with dummies, and the matched pairs interleaved, inside a substrate tie ring.
The other blocks are schematics with estimated wire loads.

![gs_igen as drawn](gs_igen_layout.png)
