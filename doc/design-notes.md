# Design notes

Each design failure met on the way, with its cause and its fix. Figures of a single block come
from `signoff sim` runs of that block's bench on its schematic while it was designed, at the
corner named. Whole-circuit figures come from `signoff sim` runs of the named bench with
gs_igen extracted from its layout and the other blocks on their schematics, unless the entry says
schematic; the records in `runs/` name their own runs.

## gs_igen

- **Kick through a capacitor did not start the slow ramp.** A kick coupled from en_hv through
  96 fF could not start the loop on the 1 ms supply ramp, because the 0.3 pA it couples is below the
  leakage of the node it must lift. We replaced it with a start-up that holds its state at DC.
- **Cross-coupled start-up latch came up done.** From an all-zero start the copy of the mirror gate
  charged the latch's sense node first, so the latch reported a running loop that was not running.
  The latch was dropped.
- **Start-up released too early at ss_cold.** A latch released by the NMOS gate voltage let go at
  VDD of about 0.8 V on the slow ramp and left the loop starved at 0.1 nA with the cascode bias
  high. The start-up now charges a small MIM from a copy of the loop current only, and a NOR pulls
  the mirror gate and cascode bias down while that node lags VDD. It re-arms while the supply keeps
  rising with the loop starved, and draws nothing once the loop runs.
- **Self-heating is not the cause of the stall.** With the kick disabled the loop stays at 0.1 pA at
  ss_cold with `selft=0` and `selft=1` alike, and with the kick both give the same start-up times.
  The stall is the real zero-current state. The npn13G2 instances use `selft=0`, since 0.15 uW
  warms a unit by about 2 mK.
- **I_ch flatness 0.06 % at ff_hot.** Impact ionisation in a single output cascode with 3.2 V across
  it. A second cascode biased from the NMOS rail brought the flatness to 3e-5 % and also cleaned up
  the drift curve.
- **Cascode bias out of its window.** A single long diode for the cascode bias moved the wrong way
  over temperature, and the CTAT mirror in strong inversion did not fit the loop mirror's cascode
  window: the CTAT mirror's input device had 0.195 V of Vds at ss_cold and the loop's input cascode
  0.024 V at ff_hot. A replica diode in series with a wide diode in its own well now biases both
  cascodes, with the CTAT mirror at the loop's current density.
- **Trapezoidal integration gave wrong meter currents.** After settling, uA-level branch currents
  came out 30 to 50 % wrong. Gear with reltol 1e-4 agrees with the operating point within 0.03 %.
- **I_P moved 1.0 % with VDD.** MN2's drain is vgp, which follows VDD, while MN1's drain is vgn,
  which does not. Drain-induced barrier lowering in MN2 then offsets pb from qa: 0.95 mV at 3.0 V
  and 1.51 mV at 3.6 V in an operating point of gs_igen alone on its schematic at tt, so the loop
  current rose 1.01 %. At L = 8 um (W = 40 um for the same density) the change is 0.46 %. The rest
  comes from impact ionisation in MN3 (about 0.04 %) and the PTAT legs (about 0.02 %). An NMOS
  cascode on MN3 with its gate on vgn put MN3 in triode (31 mV of Vds) and was not kept; cascodes on
  MN2 and MN3 need a bias of their own.
- **A dc analysis after a tran in the same deck settled to wrong points** (I_ch moved 5 % with its
  drain voltage). `benches/igen.sp` runs its transient last.

## gs_comp

- **Delay of 690 ns.** The first stage (mirror load and common source) rested at the rail and had
  to slew about 0.9 V on about 0.25 uA. A diode-loaded preamp, an NMOS second stage and a
  current-starved PMOS stage brought the delay to 155 to 199 ns over the corners.
- **Input pair in triode.** Diode loads at 1.05 to 1.3 V left the PMOS pair under 0.1 V of drain
  headroom. The pair's bulk now sits on VDD, and its body effect lifts the tail.
- **Output inverter skewed the wrong way** (threshold low, +113 ns). Replaced by the current-starved
  PMOS stage.
- **Operating point failed at -40 C.** The overdriven diode node floated. A keep-alive of 10 nA a
  side holds it.

## gs_cap and gs_latch

- **Ramp started 9.6 mV high.** With a Qd delay of only 2 ns the new bank was released while it
  still carried the old bank's charge, about 2 % of f. Qd now comes from a weak inverter into a
  55 fF MIM, about 20 ns at tt.
- **The Qd delay moved with VDD.** The weak inverter's current into its MIM grew with VDD, and
  the gap from a comparator output to the next ramp was 15 ns shorter at 3.6 V than at 3.0 V, a
  line of 0.1 % by itself. Qd now comes from a small inverter through a 263 kohm rhigh resistor
  into a 110 fF MIM: the RC sets about 20 ns, and the next inverter trips near VDD/2, so the delay
  hardly moves with VDD.
- **Ramp start of -1.2 and +1.7 mV.** Clamp injection with a fast edge, then a slow discharge of the
  old bank through a 1.5 um clamp, then -180 mV injected onto ich by a long steering switch. A 4 um
  clamp, a slow release edge and a small steering switch brought the start to 0.10 to 0.28 mV.
- **Ramp start at slow MOS, fast passives and 85 C.** At that crossing (ss_bcs_hot, 3.0 V) the
  clamp switch let go some 15 ns before its gate fell to 10 % of VDD, the moment the `osc` bench
  takes as the release, and the ramp had run 0.50 mV by then, against 0.5 mV. With the release
  pull-downs at 14 um instead of 18 um the gate falls faster: 0.35 mV there, but the edge then
  couples into the bank and the first ramp at ff_hot started at -0.50 mV (tt -0.30 mV). At 16 um
  every crossing of the `osc` bench lies within 0.41 mV (ss_bcs_hot 0.405, ff_wcs_cold 0.395,
  ff_hot 0.344, tt 0.168 mV), from `signoff sim` runs of each; `runs/crossings.md` has the whole
  set again.

## gs_iface

- **Internal enable released with the bias-good node at 53 mV.** The 1 um discharge NMOS was too
  slow for the case where EN rises again just behind a delayed power-down. A 4 um device takes the
  node below 50 mV at every corner before the enable may rise again.
- **VDDL leakage of 4.0 nA at ff_hot.** Gate tunnelling in the 0.75 x 1 um thin-oxide NMOS of the
  CLK driver, which is on in power-down (about 5 nA/um2). It is now 0.3/0.13 um, and the long
  channel stays on the PMOS, the device that is off. VDDL leakage fell to 0.25 nA.
- **VDD leakage of 1.8 nA at ff_hot.** DIBL in the 0.45 um up-shifter pull-downs. At 5/0.6 um it
  is 1.29 nA.
- **Operating point gave NaN at ss_cold.** While EN is low, the enable flop and the bias-good node
  form a loop with two DC solutions (flop set, node full and RST low is stable too). The benches
  ramp the supplies from 0 V and reach power-down from a power-on.
- **Timestep too small at clock edges** in the block benches with gear and reltol 1e-4. The block
  benches add `trtol=1 chgtol=1e-16`, at about three times the CPU time.
- **Bench comparisons in `.control`.** ngspice takes `<` and `>` there as redirection, so the decks
  use `lt`, `gt`, `le` and `and`.

- **Up-shifters at the worst supply pair.** The ratioed shifters must flip with VDDL at 1.08 V
  against cross-coupled loads on 3.6 V at -40 C with slow NMOS and fast PMOS, a pair that no
  locked corner reaches. The pull-downs are 5/0.6 um and the loads 0.3/4 um. The `shift` bench was
  run by hand in ngspice with the `mos_sf` sections of the hv and lv corner libraries, res and cap
  wcs, -40 C and VDD 3.6 V: no output failed at VDDL 1.08, 0.95 and 0.90 V (worst delay 3.1, 3.7
  and 4.3 ns). One shifter alone stops flipping below about 0.85 V, where the hv NMOS threshold
  rather than the load ratio sets the limit. Under signoff the same bench forces 3.6 V and 1.08 V
  at each locked corner.
- **Power-down waited for a running clock.** A fall of EN was taken at the next fall of ck_hv, so a
  clock that had stopped kept the bias on at uA. While EN is low and the enable still waits, the
  bias-good current is now steered from its own capacitor, which keeps its charge, into a timer
  mirror. The `stopped` bench holds one bank at 0 V from outside the IP, drops EN, and reads the
  supply current 100 us later and the time at which the internal enable falls.
- **The stopped-clock timer tripped late and drew a crowbar.** The first timer, a 0.66 pF node
  discharged by about 25 nA from the fall of EN into a long inverter, tripped 57 us after EN fell at
  tt (1.8 T) and about 87 us at ss_cold (2.3 T), against 1.5 T, and while the node fell through the
  inverter's threshold the supply current rose by 2 uA, with 73 uA at the trip at tt. Positive
  feedback from the first inverter onto the node was tried and not kept. No single timer started by
  EN can meet 1.5 T: EN may fall just after a fall of CLK, so it must outlast a whole period, 37.5
  us at ss_cold against 45.8 us for 1.5 T. There are now two 0.2 pF timer nodes, discharged by a
  quarter of ibg, one while ck_hv is high and one while it is low, each recharged in the other
  phase, so a running clock restarts the count every half-period. An NMOS stack on both nodes,
  pulled up by a PMOS copy of about 3 nA, trips when a node falls to about 0.4 V, and a second stage
  starved the same way, with feedback enabled only while waiting, makes the edge fast. In the
  `stopped` bench (`signoff sim`, each locked corner) power-down now comes 0.84 T after EN fell at
  tt, 1.17 T at ss_cold and 0.63 T at ff_hot, and the supply current while waiting stays within 6 to
  18 nA of its mean. On the way, a detector with a PMOS input, starved by an NMOS copy, tripped one
  VSG below VDD; its swing of 0.5 to 0.7 V grew at ss_cold and it tripped at 0.79, 1.85 and 0.38 T
  at tt, ss_cold and ff_hot in a reduced deck. The NMOS-input detector with 13 um capacitors gave
  0.97, 1.30 and 0.75 T, and 11.6 um centred the corners.

## Whole oscillator

- **Floating trim plates.** With the trim switch off, a capacitor's bottom plate had no DC path and
  was pushed about 0.5 V below VSS each time its bank was clamped. Besides being bad practice, such
  nodes left the circuit matrix near singular, and 1 GOhm leakers on them cleared one of the
  "timestep too small" stops. Each off plate is now tied to its ramp node by a small hv NMOS driven
  by the complement of its bit, so an off capacitor holds no charge.
- **Q1 of gs_igen stopped the transient at -40 C** on the tt and ff models, always at a comparator
  crossing, with qa near 0.72 V. Q1 alone on the same current ran cleanly, and the stop moved but
  stayed with KLU, trapezoidal integration, a tighter reltol, decoupling of the bias lines, half the
  current density (Nx=2) and shunt resistors on every node. A maximum time step of 20 ns, against
  100 ns and 50 ns, ran the -40 C runs of the tt and ff_hot drift benches to the end, so every
  whole-circuit tran uses it. It roughly doubles the CPU time. The cause inside the simulator was
  not found. The convergence record (`runs/timestep.md`, `make timestep`, recorded in commit 8cab3cb
  with TC code 5, before MN1/MN2 went to 8 um and Qd to an RC) makes 20 ns the largest converged cap
  as well: at ss_cold 40 ns moved f by 0.12 % against 20 ns, and with `pivtol=1e-20` in place Q1
  still stopped the run at 80 ns at ss_cold and at 40 ns at ff_hot taken to -40 C.

- **Bias-good released the latch 1 us after EN.** The start-up kick pulls the loop's mirror gate to
  VSS, and the ibg copy then filled the bias-good MIM in a few hundred ns, so RST fell before the
  loop had settled. A series PMOS in gs_igen, gated by the kick, now cuts ibg while the kick acts.
  The loop's settling after the kick still adds charge, and RST falls about 11 us after EN at tt,
  against 21 us for the nominal ibg; the loop settles within 1 % in under 5 us.
- **Untrimmed frequency 2.8 % low at code 64** once the block first cuts ran together (TC code 4,
  real I_ch and Vth, the comparator and latch delay in the loop). C0 went from 97 to 95 units with a
  smaller centring piece, which put typical at -1.5 %.

- **Operating point of the whole circuit failed** at tt with gmin and source stepping, although
  every block converged alone. Raising the DC iteration limit (`itl1=1000`) let it converge. The
  whole-circuit benches now start from a supply ramp in any case, for the reason given under
  gs_iface.
- **Timestep too small in the whole circuit.** Three cases stopped the whole-circuit runs: the
  start-up at -40 C (Q1 of gs_igen a few us after the EN edge), the enable path of gs_iface at
  -40 and -10 C, and Q1 of gs_igen at -40 C at one particular comparator crossing, 158.55 us into
  the drift run. The last one stopped at the same instant with reltol 3e-5, with device bypass
  off and with more iterations, while Q1 alone on the same current at -40 C ran cleanly. It is a
  pivoting problem of the sparse solver, which rejects pivots below 1e-13 where this design has
  pA conductances: `pivtol=1e-20` (or the KLU solver) clears it. The default abstol of 1 pA and
  chgtol of 1e-14 C are coarse beside the nA currents here, so the options are
  `abstol=1e-13 chgtol=1e-15 pivtol=1e-20`. chgtol costs about twice the CPU time, and without it
  the enable path still stops.

- **Ramp start 0.52 mV at ff_hot**, against 0.5 mV (0.42 mV at tt), in the whole circuit. The
  worst ramp was always the first one after RST falls, which had no residue of an old bank to mask
  the clamp's own edge: the falling gate coupled about 1 uA through the 4 um clamp's gate
  capacitance while its on-resistance was still near 1 kohm, and the bank froze at -0.5 mV when the
  channel closed. A narrower clamp made it worse (2 um gave +2.5 mV and 1 um +11 mV at ff_hot,
  because the weaker clamp let go of I_ch before the gate had fallen), and 3 or 3.5 um moved the
  worst ramp by less than 0.1 mV. Slowing the release instead, with the clamp pull-downs at 18 um
  instead of 12 um, gave 0.087, 0.108 and 0.150 mV at tt, ss_cold and ff_hot (`signoff sim` of
  `osc` at each corner with gs_igen extracted). 24 um overshot to +0.44 mV at ff_hot.
- **Line of 0.21 % at tt against the plan's 0.1 %** (`line_plan`). A split of the period at tt
  from a scratch copy of the line bench in ngspice (gs_igen extracted, not kept), before the
  changes below, put -0.092 % of the -0.209 % period change from 3.0 to 3.6 V in
  the ramps (slope +0.270 %, vth +0.177 %) and -0.117 % in the rest: the comparator delay fell by
  3.1 ns a half, and the gap from a comparator output to the next ramp fell from 62.0 to 46.7 ns
  a period (the Qd delay and the clamp release). `make line-parts` records the same split for the
  final circuit in `runs/line_parts.md`. Three attempts, each a `signoff sim` of `line`:
  1. MN1 and MN2 of gs_igen at 8 um (see gs_igen), on the schematic gs_igen at tt: 0.2223 to
     0.1924 %. Kept.
  2. The Qd delay set by an RC (see gs_cap and gs_latch), with gs_igen extracted at tt: 0.2015 to
     0.1767 %, ramp start 0.070 mV, f -0.894 %. Kept. Both together, with gs_igen redrawn: 0.148 %
     at tt and 0.2145 % at ff_hot. What is left is -0.069 % in the ramps (slope +0.200 %, vth
     +0.129 %) and -0.078 % in the rest (comparator -2.5 ns a half, the clamp release still 9.7 ns
     earlier a half).
  3. The clamp release set by an RC as well (rhigh 375 kohm and a 40 fF MIM after a 0.5/1 um
     stack), on top of 2, at tt with gs_igen extracted: line 0.1448 % but a ramp start of 0.697 mV against 0.5 mV; 80 fF
     gave 0.1337 % and 1.319 mV, 750 kohm 0.1204 % and 1.668 mV. A slower release lets the bank
     start higher, so this was dropped.
  With TC code 4 (below) CI's run gives 0.211 % at ff_hot, 0.144 % at tt and 0.0998 % at ss_cold,
  and `runs/line_parts.md` puts -0.151 % of the -0.211 % at ff (3.6 V, 27 C) in the ramps.
  The row then stayed unmet in `signoff/pending`, in the belief that reaching 0.1 % needed NMOS
  cascodes on MN2 and MN3 and a clamp release that does not follow VDD. The split by cause below
  found the larger part in the comparator instead.
- **The comparator's input charge set most of the line.** The split by cause in
  `runs/line_parts.md` uses ammeters in I_ch and in each comparator input, with the currents of
  the schematic gs_igen's devices, at 3.0 and 3.6 V and 27 C. It put -0.097 % of tt's -0.149 %
  into the charge that gs_comp's input pair takes from the ramp, -0.157 % of -0.220 % at ff and
  -0.205 % of -0.261 % at sf. The pair's bulk sits on VDD for headroom, but with 16 um diode loads
  the pair was still in triode for the first 0.15 V of each ramp at 3.0 V (25 mV of drain headroom
  at 0 V input at tt, 13 mV at sf). Its gate charge then followed VDD through the body effect: 29
  fC a ramp at 3.0 V and 23.6 fC at 3.6 V at tt. With the loads at 0.4/8 um the pair keeps at
  least 150 mV from 0 V input, and the charge moves by under 1 fC. The line with gs_igen extracted
  is now 0.073 % at tt, 0.086 % at ff_hot, 0.063 % at ss_cold and 0.077 % at sf (`signoff sim` of
  `line`), against 0.138, 0.204, 0.094 and 0.246 % before, and the other kit MOS corners at 27 C
  give 0.065 to 0.083 %. The preamp gain falls from 5.5 to 4.0, so comp_delay_sigma rises from
  38.7 to 49.9 ns (limit 67 ns). Drift falls to 0.054 % at tt and 0.040 % at ss_cold and rises to
  0.098 % at ff_hot, from 0.149, 0.206 and 0.058 % in the same tree. The planted comparator fault
  was refreshed to the new context of gs_comp.
- **What is left of the line lies in gs_igen.** Impact ionisation in MN3 (-0.036 to -0.045 %)
  and I_P rising through MN2's drain (-0.019 %) do not divide out. MN3's drain offset divides out
  of I_C but not out of the PTAT legs, which gives +0.005 %. NMOS cascodes on MN2 and MN3 were
  tried on a copy of the schematic, with their gates on vbc, one PMOS VSG above vgn (a follower in
  its own well fed by an I_P/4 copy), so MN2 and MN3 keep about 0.45 to 0.65 V across them
  whatever VDD does. With them the line on the schematic is 0.021 % at tt, 0.025 % at ff_hot,
  0.019 % at ss_cold and 0.021 % at sf, and start-up (5.3 to 6.1 us), the loop margin (5.95 dB)
  and the ramp start (0.20 mV at ff_hot) hold. The change waits for gs_igen to be drawn again.
- **The clamp release partly cancels itself.** At 3.6 V the clamp gate reaches 10 % of VDD 4.5 ns
  sooner a half-period (-0.029 % at tt), but the faster edge leaves the bank 0.2 mV lower at that
  moment (+0.041 %), so the clamp adds only +0.012 % net. A clamp release that does not follow VDD
  would therefore not help.
- **The stopped-clock bench stopped in ngspice.** With the line changes in, CI's `stopped` runs
  ended with 'timestep too small' at the fall of EN and at the timer's power-down, naming an
  npn13G2 of gs_igen. The first cure was a second run per bank, with the hold and the EN fall
  placed before the transient, and backward Euler (`maxord=1`), at 15 to 17 min of CPU a corner.
  The bench is now one run per bank. The hold starts at 42 us, 2.3 us after the first CLK rise at
  ss_cold, and EN falls at 72 us. Both are edges of the PWL sources from the start, and each run
  ends 100.5 us after EN falls. With the common options this still stopped at tt (bank B, at the
  EN fall) and at ss_cold (both banks, at the timer's trip), and ran to the end at ff_hot. Nothing
  in gs_igen moves at either time: in a run at ss_cold that saved every node, qa held 0.7238 V to
  the last point while the detector output tob fell from 3.0 to 2.5 V in the last 100 ns. The
  element ngspice names is only the last one that failed a convergence test, and a NaN solution
  names none. With `selft=0` on the extracted npn instances, the same stops named nodes of
  gs_iface and of the EN buffer (ckb, wait, xden.net1). With `set ngdebug`, two stops had a
  Newton solution that was NaN at every node, and in a third the last iterate drew 1 kA from VDD.
  Each stop spent 1000 to 1400 iterations on its last time point. The default pivtol, the KLU
  solver, `chgtol=1e-14`, `chgtol=1e-16` and `selft=0` each moved the stops without clearing
  them. The edges were also shifted by 1 us and by 2.3 us. Over the three timings the common
  options stopped in 10 of 18 bank runs and `trtol=1` in none, and the figures moved by under
  0.01 % with the shift. The bench keeps `trtol=1`, at 168 to 203 CPU-s a corner in `signoff sim`,
  against 400 to 430 for backward Euler in the same deck and 863 to 1063 for the old two-pass
  deck, and its figures lie within 0.17 % (stopped_ipd) and 0.04 % (pd_entry_t) of the old deck's
  on the same circuit. What in ngspice keeps every retry from recovering after the first failed
  step was not found. An `option` given after a `stop` does not take effect on `resume` in ngspice
  45, so the tighter limit can't be confined to the window after EN falls.
- **The power-down bench stopped at tt after the comparator change.** The `ipd` bench altered the
  EN fall into the running transient 1 us after the second CLK rise, and with the new comparator
  loads its run at tt stopped with 'timestep too small' at that fall (`runs/cost.md` of 74e0ab7).
  `trtol=1` alone did not clear it. EN now falls at a fixed 80 us, after the second CLK rise at
  every locked corner, as an edge of its source from the start, with `trtol=1` as in the
  stopped-clock bench, and the run ends 140 us later. `signoff sim` of `ipd` gives 2.292 nA at
  ff_hot (2.30 nA before), 0.045 nA at tt and 0.017 nA at ss_cold, at 111 to 121 CPU-s.
- **The extracted npn13G2 instances run with self-heating.** The schematic gives every npn13G2
  `selft=0`, but the extracted instances carry only `nx=1`, so the kit card's default `selft=1`
  applies, about 11 kK/W a unit. In a `stopped` run at ss_cold, Q1's thermal node reached 0.26 K
  during start-up and held 1.2 mK while the clock ran. It is not the cause of the stopped-clock
  bench's stops, but it is the cause of the model bench's singular power-on point at 85 C (see
  Model). Putting `selft=0` back belongs in the layout or its extraction, not in a bench.
- **Crossings of the ranges** (`runs/crossings.md`, `make crossings`, outside CI). Each block's
  shortest bench ran once at 17 crossings: slow MOS cold and fast MOS hot at 3.0 V, slow MOS with
  fast passives and the reverse, each MOS corner of the kit for the line bench and the up-shifters,
  and VDD 3.6 V with VDDL 1.08 V. No run stopped and every figure is recorded. The first record
  missed two rows. The ramp start came to 0.50008 mV against 0.5 mV with slow MOS, fast passives,
  85 C and 3.0 V (ss_bcs_hot), mended in gs_cap (see its entry); the record of commit 5afd4a2 has
  every ramp start within 0.41 mV. `line_plan` is missed at tt, ss, ff and sf at 27 C, worst
  0.246 % with slow NMOS and fast PMOS (sf) in that record, which stays inside the locked line
  row's 0.3 %.
- **Crossings again with the model and drift benches.** The review of the landed specification
  found drift of 0.338 % with slow MOS, fast passives and 3.0 V, 1.65 times the worst locked
  corner. `runs/crossings.md` now also runs the `model` and `drift` benches at every crossing of
  MOS and passives corners, and at commit d0cefb7, with the comparator loads at 0.4/8 um, drift
  lies between 0.040 and 0.071 % at every one of them (ss_bcs 0.060 %), cal between -0.195 and
  -0.004 % and model agreement within 0.146 %. No crossing exceeds 0.25 %, so no split over
  temperature was made. The crossings do not show what moved the old 0.338 %; the same runs before
  the comparator change were not repeated. The line lies between 0.065 and 0.083 % at every MOS
  corner of the kit at 27 C, and all 78 runs met their rows.
- **TC code moved from 4 to 5 in the whole circuit, and back to 4.** The block bench of gs_igen,
  which follows I_ch / Vth alone, found code 4 best at every corner (0.006 % at tt). In the whole
  circuit on schematics the comparator and latch delay shortens as the temperature rises, which the
  ratio does not see, and the `drift` sweep at tt put code 5 best at 0.154 %, against 0.254 % for
  code 4. With gs_igen extracted, its MN1 and MN2 at 8 um and the RC Qd delay, the same sweep
  (`runs/tc_sweep.md`) puts code 4 best again at 0.154 %, against 0.255 % for code 5. The
  benches' default is code 4. With the comparator loads at 0.4/8 um the sweep of commit f7bd8e9
  still puts code 4 best, now at 0.054 % against 0.221 % for code 3 and 0.314 % for code 5. Code
  0 did not run: ngspice stopped it with 'timestep too small' at Q1 0.32 us into the -40 C run.
- **Simulation cost over its budget.** Every whole-circuit run now stops at the fifth CLK rise
  after EN (or at its own last edge) and saves only what it measures, but with the 20 ns step cap
  and the tolerances above one simulated period still costs 18 to 24 CPU-s in the frequency
  benches, and 27.2 CPU-s over all of them, against the 7 CPU-s target (`runs/cost.md`,
  `make cost`). The stopped-clock bench, with its second run and backward Euler, costs 56 to 86
  CPU-s a period and is the longest single run (1149 CPU-s at ss_cold). The whole-circuit CPU,
  with 30 osc runs standing in for untrim, is 25.8 min over 8 cores. The 20 ns cap is the
  converged one (`runs/timestep.md`), and the tighter solver options are there for the Q1 stops,
  so the cause of those stops is the next thing to find for the cost.
- **CI over its 30 minutes, three attempts.** (1) Every whole-circuit run was cut to the edges its
  figure needs and saves only what it measures: the first whole-circuit landing took 39 min, the run
  of c700ccf 36.3 min with the extracted gs_igen and the two-pass stopped-clock bench in. (2) A
  looser step cap: 50 ns ran faster, but moved f by 0.13 % at ff, -40 C, 3.6 V, the size of the rows
  it judges (`runs/timestep.md`), so the 20 ns cap stayed. (3) In the run folders of CI's run of
  c700ccf the runs started in the order of their rows, and the stopped-clock runs, the longest,
  started some 16 min into the run and set its end. Their rows now come first among the project's
  rows, and the new timer ends each run sooner: they start 14 min in and end at 31 min, and
  `.ci/run` of a445d1e took 35.6 min with the model, `trimstep`, logic and flow benches and two more
  faults added (4 min of faults after the spec). What is left is the stopped-clock bench itself (15
  to 17 min a corner with backward Euler and two passes) and the cost of a simulated period.

- **Where a whole-circuit period's CPU goes.** ngspice's statistics of the `osc` deck at tt
  (`runs/cost.md`, run again alone with `rusage all`) put 82 % of the analysis in device
  evaluation and the rest in the matrix factor and solve, and `perf record` of the same deck puts
  45 % of all cycles in the PSP model's own evaluation and another 17 % in its Jacobian load and in
  the maths library. A time point is cheap where nothing switches (two Newton
  iterations), and each swap of the banks, the power-on and the EN edge take 400 to 800 accepted
  points at picosecond steps, with about one point in six rejected. With the 20 ns cap the ramps
  hold 60 % of all points. So the cost a period is set by the kit's MOS model, the swap's edges
  and the cap, and not by the solver.
- **The step cap stays at 20 ns, three attempts.** (1) No cap, error control by the truncation
  error alone: 25 % less CPU at tt, but the comparator's decision is then taken one step early now
  and then, and a half-period comes out 33 to 200 ns short: 33 ns in the first period at ff taken
  to -40 C, and 200 ns in the fifth at tt in a deck whose TRIM pins were driven through resistors.
  (2) A 40 ns cap gives the same fault in the second period at ss_cold (41 ns, 0.09 % of f) and
  at ff taken to -40 C (38 ns). Plain runs without any stop and resume give the same short half,
  so the bench's stops are not its cause. (3) Tighter charge tolerance in place of the cap
  (chgtol 1e-16 or 1e-17 with a 1 us or 40 ns cap) keeps every period right but costs 10 % more
  than the 20 ns cap. Looser tolerances with the cap (reltol 2e-4, trtol 10 or 14, chgtol 1e-14)
  end the run at Q1 of gs_igen with 'timestep too small', and the KLU solver moved f by 0.3 %
  through the same short half. Each of these was a scratch copy of the `osc` deck that `signoff
  sim` wrote, run in ngspice.
- **Fewer periods a run.** The second whole period after EN lies within 0.0002 % of the fourth at
  every locked corner, and the first within 0.012 to 0.014 % of it (osc runs of each corner to
  the fifth rise). The frequency benches therefore stop at the third CLK rise and take the
  settled period from the last whole one. The mismatch samples of `untrim` and the drift runs,
  which compare frequencies over temperature at one corner, stop at the second rise and use the
  first period. The `trim` bench runs its three codes in one run and the `line` bench its three
  supplies, each new code or supply set while a bank ramps and measured over the whole period
  after the one it lands in: reach and line moved by under 0.01 % against separate runs (the
  code-0 period by 0.008 %, every period at ff_hot within 1.2 ppm). The runt bench's base run
  stops at the second rise, the late re-enable takes its times from the first period (58.87 and
  71.84 us at ss_cold against 58.9 and 71.9 us), and `trimstep` runs three periods after the one
  each step lands in. `signoff sim` of `osc` at tt then took 58 CPU-s against 85 s, `trim` 152 s
  against 208 s, `line` at ff_hot 127 s against 167 s, `drift` at ss_cold 247 s against 593 s in
  `runs/cost.md` of before, `reenable` 248 s against 360 s.

- **CI within 25 minutes, over 90 CPU-min.** With the shorter runs, the one-pass `trim` and
  `line` benches and the stopped-clock bench in one run per bank, `.ci/run` of 3430919 took 17.8
  min on 8 cores and 119.8 CPU-min in all (`runs/ci_time.md`), against 35.6 min and 266 CPU-min
  at 4c359e1. The 90 CPU-min of revision 3 are still missed, and so is the 10 CPU-s a simulated
  period (`runs/cost.md`), because a run's power-on, EN edge and swaps cost the same however few
  periods it holds. Both stand in `signoff/pending` with the attempts above.

- **Decision probes in place of the 20 ns cap (fourth attempt at the CPU a period).** The cap
  was there for the comparators. Their internal nodes hold a few fF, so the charge they move lies
  near chgtol (1e-15 C) and the truncation-error control passes over them; with larger steps the
  decision then came a step early. `benches/pins.inc` now copies each comparator's preamp
  difference (d1 - d2), second stage (o2) and starved stage (o3) through a 10 mS VCCS into
  100 ohm in parallel with 10 pF (1 ns). The probe's charge, 10 pF times the node voltage, lies far
  above chgtol, so the truncation-error control follows these nodes at reltol and cuts the step
  only while a decision is on its way. A VCCS stamps only the row of its own output node, so no
  current is taken from the comparator and the circuit's equations are unchanged. A B-source
  voltage copy into 100 pF stopped at its own branch at the EN edge, so the probes are VCCSs.
  Scratch copies of the `osc` deck at tt that `signoff sim` wrote, run alone in ngspice: f error
  -1.8064 % with probes at caps of 50 ns to 1 us, -1.8068 % with probes at 10 ns, -1.8070 % with
  probes and reltol halved, against -1.8033 % with the old 20 ns cap without probes and -1.8060 %
  at 10 ns in `runs/timestep.md` of d0cefb7; the probes take away most of the cap's own error.
  Newton iterations of that deck: 25,820 without probes at 20 ns, 21,737 with probes at 50 ns,
  20,409 at 100 ns and 18,850 at 1 us. Between swaps a ramp then costs about 14 iterations a
  microsecond; the power-on costs about 3,400 iterations, the EN edge 4,100, each swap with a CLK
  edge 2,300 to 2,500 and the first decision after EN, which moves no CLK edge, 900.
- **The cap stays at 50 ns because Q1 stops larger ones.** Nine `osc` runs at each cap (tt,
  ss_cold and ff_hot at -40, 27 and 85 C, `signoff sim` with the probes): at 1 us the tt run at
  -40 C stopped 16.6 us in with 'timestep too small' at Q1 of the extracted gs_igen, after ngspice
  printed 'The temperature limiting function received NaN'; at 200 ns the ss_cold run at -40 C
  stopped at Q1 20.9 us in; at 50 ns all nine ran, and each figure lay within 0.001 % of the 1 us
  value where both ran. With a 100 ns cap the `stopped` bench stopped after the fall of EN at all
  three locked corners without `trtol=1`, and with it at ss_cold (at Q1, or at ckb and cki of
  gs_iface); with `trtol=1` and 50 ns it ran at all three. With `selft=0` written into a copy of
  the extracted netlist the ss_cold run at 200 ns ran to the end, so the stop comes through the
  npn's self-heating node, which the extraction switches on (see the entry above on self-heating);
  probes on qa and qb did not clear the tt stop at 1 us. With pivtol at its default of 1e-13 in
  place of 1e-20, the same tt run at -40 C and 1 us printed the NaN message and resistor vmax
  warnings and ran to its end at 600 us without a CLK edge; with pivtol 1e-16 it stopped at Q1
  16.6 us in, as with 1e-20. Supply ramps of 0.2 and 3 us did not lower the power-on's 3,400
  iterations, and a ramp from 0.1 V left a different power-down state (f moved by 0.011 %), so the
  1 us ramp from 0 V stays.
- **What the probes gave.** `runs/cost.md` of 7b950af: every whole-circuit bench ran at every
  locked corner, and every figure matched the README's (CI of 3430919) to its printed digits,
  except model_agree at tt (0.119 % against 0.122 %), drift at ff_hot (0.097 % against 0.098 %)
  and ramp_start_mc (0.174 mV against 0.173 mV); f at tt moved by 0.003 %. The tt decks took 21,737
  (`osc`) and 96,547 (`stopped`) Newton iterations, against 25,820 and 121,979 at 850a76d, 16 and
  21 % fewer. The record's CPU, 183.4 min over the whole-circuit benches, is not comparable with
  the 99.9 min of 850a76d: on the machine of this record the unchanged `osc` deck of 850a76d
  takes 95 s of analysis against 50 s there. The share of the power-on, the EN edge and the CLK
  swaps in a run is set by the circuit and not by the step control, so the CPU a period stays over
  10 s and stands in `signoff/pending`. `runs/cost.md` of 078fe94, with `ipd` on the common
  options, gives 167.4 CPU-min, 14 to 61 CPU-s a simulated period and 28.6 over all of them on
  the same machine.

- **The KLU solver, tried with the probes.** A scratch copy of the `osc` deck at tt with `klu`
  added to the options took 21,799 Newton iterations against 21,737 and moved f by 0.0002 %; its
  matrix factor and solve took 12.1 s against 14.9 s of about 80 s. About 3 % of the CPU was not
  worth a new solver at every corner, so the sparse solver stays.
- **The power-down bench on the common options.** With the probes and the 50 ns cap, `ipd` ran
  at all three locked corners without its `trtol=1` (`signoff sim` from a copy of the bench, three
  runs of each at a time): 130 to 146 CPU-s a corner against 193 to 207 with it, and ipd moved by
  under 0.2 % (2.292 nA at ff_hot in both, 0.01720 against 0.01722 nA at ss_cold, 0.04436 nA at
  tt). The bench now runs on the common options. The `stopped` bench without `trtol=1` at 50 ns
  still stopped after the fall of EN at all three corners (at o3 of gs_comp at ff_hot, at ckb of
  gs_iface at ss_cold and at Q1 at tt), so it keeps `trtol=1`.
- **CI of a944cdc.** `.ci/run` in a clean clone took 34.1 min on 8 cores and 238.8 CPU-min
  (`runs/ci_time.md`), both signoff configurations SIGNOFF PASS and the three faults of
  `signoff/gumsleep.toml` caught. It ran on a machine where the unchanged `osc` deck takes 1.9
  times the CPU it took where CI of 3430919 ran (17.8 min, 119.8 CPU-min), so the two records do not
  compare; on this machine both the 25 min and the 90 CPU-min of revision 3 are missed, and a
  2-core machine of this speed would need about two hours, at CI's limit. CI of 73a2ea6, with
  `ipd` on the common options, took 33.1 min and 227.9 CPU-min on the same machine, with the same
  figures (ipd_vdd at ff_hot moved in its sixth digit).

## Model

- **A trim step shortens or lengthens only the half-period it lands in.** The plan expected the
  charge of removed trim units to leave the ramp, which would have made that half longer than both
  codes' halves. The off plates are tied to the ramp, so a removed unit's charge cancels between its
  own plates and the ramp keeps its voltage; added units come in discharged and divide it. In the
  `trimstep` bench (`signoff sim`, each locked corner) only the period that holds the step is off
  the new code's settled period by more than 0.1 %, and the next is within 0.0003 %. Both
  directions lose another 2 to 3 mV of ramp, about 45 ns at tt: the charge of the switched units'
  bottom-plate parasitic, about 1 % of their capacitance at the ramp voltage. The model carries it
  as `k_share` = 0.0104, fitted to the tt run (landing halves of 13.845 us for 64 to 0 at 10.885 us
  into the half, and 15.595 us for 0 to 64 at 6.708 us); the model then gives 13.854 and 15.596 us.
  The bench's post script first counted the rise of TRIM6 at power-on as a step; it now takes TRIM
  crossings only once CLK runs.
- **The comparator delay depends on the ramp's slope.** In the model bench's core runs
  (`signoff sim` of `model` at tt, gs_cap, gs_comp and gs_latch on their schematics) the
  delay from a bank's crossing of vth to the next ck edge is 150 ns at code 0 and 192 ns at code
  127, so a single t_d from their mean put 0.2 % of error on code 0. t_d is now the delay at code
  64, and the rest of each half-period is counted as charge on the bank, so the delay's change with
  the slope goes into C0 and Cu, which the line through codes 0, 64 and 127 takes up.
- **The model bench's first runs failed on its own script.** ngspice ran in the project's root, so
  its waveform files landed there and the bench found none in its run folder; each deck now runs in
  the bench's own folder. The log check then took ngspice's "simulation interrupted" and "too many
  iterations", which every `stop when` prints, for a failed run; it now fails on an error line, a
  'timestep too small' or a singular matrix.
- **The model bench stopped at slow MOS and passives, 85 C.** At the crossing ss_wcs_hot (ss, wcs,
  85 C, 3.0 V) the gs_igen deck's power-on operating point printed "singular matrix" at a node in
  the middle of R_P, and the bench's log check voided the run although gmin stepping then
  converged. No node lacks a DC path. The extracted npn13g2 units carry only nx=1, so they run
  with the kit's self-heating (selft=1), unlike the schematic, and from about 65 C ngspice's
  operating-point search meets a NaN in the self-heating and then a singular matrix. A lone
  diode-connected unit shows this at 70 C but not at 60 C, and with selft=0 put back in a copy of
  the extraction the warning is gone. The gs_igen deck now ramps every source from 0 V and starts
  from that discharged state with uic. Its figures are unchanged (ss_wcs_hot to 1e-10, tt to nine
  digits). The whole-oscillator deck runs as the osc bench does and still recovers by gmin
  stepping at that crossing, so the log check forgives a singular matrix when gmin or source
  stepping completes after it, and still fails one that only the transient's own operating point
  gets past or that comes later (`signoff sim runs/crossings.toml model --corner ss_wcs_hot`: cal
  +0.241 %, agree 0.117 %).
- **Icarus compares strings wrongly in a case statement.** The model's parameter reader matched
  `vth` as `c0`, with "operand width mismatch" from vvp. It uses an if-else chain, and a file that
  lacks one of the five parameters is an error.

## Trim controller

- **gs_sar is larger than the plan's estimate.** It synthesises to about 860 cells with 94 flops in
  a Yosys `synth` run, against the plan's 40 flops and 150 gates, because the count, the count of
  the pair's other code, the timeout and the SAR state each need their own register. A fixed 100 um
  core was 202 % full and global placement stopped (GPL-0301); the flow now sizes the core from a 40
  % utilisation. gs_sar sits in the switched domain, so its leakage is not in `ipd`.
- **The platform's routing tracks are off the cell grid.** With them and the platform's 0.05
  global-route adjustment, gs_sar's routing took 313 s in `tclsh flow/run.tcl`. Tracks on the grid
  (0.48 um in x, 0.42 um in y on Metal1 to Metal5) and an adjustment of 0.3 cut it to 114 s.
- **The clock root drove 16 sinks.** With the root buffers 100 um apart, the clock tree of gs_sar
  broke Liberty's fanout limit of 8 at its root (`flow` bench, `signoff sim`); at 50 um the flow is
  clean.
- **Weak bench cases.** With the discard cut to one period the bench first passed, because the
  model's disturbance never reaches the second period; the ideal oscillator of the exact-count cases
  now makes the two whole periods after a code change 300 reference cycles longer. A timeout that
  left result unchanged went unseen while earlier runs had left result at 64; the stopped-clock case
  now follows a good calibration. Icarus's `$isunknown` called every concatenation unknown, so the
  reset test compares the reduction XOR with `1'bx`.
- **An oscillator 30 % off at tt is inside the trim's reach.** f(0) / f(64) is 1.63 and f(127) /
  f(64) is 0.725 in the model at tt, so in the logic bench (`tclsh tb/run.tcl`) an oscillator 30 %
  slow calibrates to code 12 and one 30 % fast to code 110, both without err. The bench works out
  each case's expectation from the model's period, and the out-of-reach cases are -30 % at ss_cold
  and +30 % at ff_hot, which end in err with the previous code kept.

## Revision 3 parts taken back out

The bank trim latches, the drawn gs_cap, the fine-trim logic and the dither bench were built in
commits 10a3419 to 0e44a4f, and the tree then went back to 947cf15 because the whole CI run of
7b3cd95 failed. The notes of those commits (doc/design-notes.md in 0e44a4f) give every design
failure met on the way with its cause and fix. The failures that sent them out:

- **Q1 of gs_igen stops ngspice at the EN edge.** With the latched, extracted gs_cap, `line` at
  ff_hot stopped at 5.57 us with "timestep too small" at Q1, and its run log shows the npn's
  self-heating function receiving NaN. The earlier layout of gs_cap stopped at the same place
  (`signoff sim signoff/gumsleep.toml line --corner ff_hot`). `drift` at tt also stopped at Q1
  (0.26 us); its log was not read. Not fixed: the fix to try is one selft setting where the
  extracted npn13G2 units come from.
- **Ramp start of 0.60 mV with TRIM shielded in gs_cap's layout.** The layout that gave TRIM a band
  of its own behind a VSS shield raised `ramp_start` from 0.395 to 0.60 mV at tt and
  `ramp_start_mc` to 0.63 mV in that CI run. The cause was not found.
- **The logic bench ran past its 10 minutes in CI.** With the fraction and tracking cases it takes
  6 to 6.5 min alone; it needs 20 minutes beside the whole-circuit runs.
