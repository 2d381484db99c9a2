Design review
=============

The plan of gumsleep was reviewed before design work by working concrete cases through it by hand
(headroom, range, start-up and stability at the worst corner, the logic's sequences, the CPU time of
the longest run). A second round of cases came from reading the plan and the specification again.
Every finding below was fixed in the plan or the circuit, and each one is covered by a row of
``signoff/gumsleep.toml`` or a listed item in ``signoff/pending``. Rows named ``BENCH.FIGURE`` are
the project's own unless the specification locks them.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - Trim reach sized on ideal capacitors: with the comparator delay and the fixed ramp-node
       capacitance the slow side reaches only 24.6 %, under the 25 % of the ``trim`` row.
     - high
     - Size on C0,eff (C0 plus ramp-node parasitics plus I_ch t_d / Vth), about 0.62 C_mid, with
       Cu about 0.60 % of C_mid, for at least 26 % down and 50 % up.
     - ``trim.reach_pct`` at every corner; the bench also prints ``reach_up_pct`` and
       ``reach_down_pct``.
   * - DR2
     - Make-before-break steering joins a bank at Vth to the new bank at 0 V, so each ramp starts
       a few mV high by an amount that moves with supply and temperature.
     - high
     - Steer into the new bank while it is still clamped, open the old steering, then release the
       new bank and clamp the old one (``gs_latch`` phases, clamps decoded in ``gs_cap``).
     - ``osc.ramp_start_mv`` below 0.5 mV at every corner (0.196 mV at ff_hot with gs_igen
       extracted in the CI run of commit c700ccf); ``line``; ``model_agree`` once the model exists.
   * - DR3
     - Untrimmed frequency at ff_hot reaches +25.7 % when typical sits anywhere in its window.
     - medium
     - Centre typical 1.5 % low.
     - ``osc`` at every corner, ``osc_tt``, ``untrim``.
   * - DR4
     - EN falling just after a CLK rise cuts the high pulse to a gate delay.
     - medium
     - The internal enable takes a fall of EN only at a fall of the clock; a rise passes at once.
     - ``runt.clk_min_high_frac`` at least 0.4 at every corner.
   * - DR5
     - VDDL inverters in the up-shifters and the trim controller on VDDL leak far above the share
       of the power-down budget.
     - medium
     - Up-shifters whose second pull-down is an hv NMOS with its gate on VDDL and its source on
       the pin; the trim controller sits in the SoC's switched domain.
     - ``ipd`` at every corner, printed per supply (``ipd_vdd``, ``ipd_vddl``).
   * - DR6
     - A far-too-slow oscillator wraps the trim controller's counter and the search ends at code
       127 with no error.
     - medium
     - Saturating counter, error on overflow, on a final count outside 62,500 +/- 1 % and when the
       oscillator stops.
     - ``logic`` (``tb/gs_tb.sv``): the cases "14 kHz" (the first count saturates and err
       rises), "osc stopped", "osc stuck high" and "osc stops mid-run" (timeout with err),
       "count 131,071", and "ss_cold -30 %" and "ff_hot +30 %" beyond the trim's reach, each
       ending in err with the previous TRIM kept; "tt -30 %" and "tt +30 %" lie within reach
       and calibrate without err.
   * - DR7
     - The drift budget was a root-sum-square of terms that are fixed at one corner.
     - medium
     - A linear split summing to 0.75 %, with t_d at most 300 ns and its change over temperature,
       beyond the typical corner's, within +/- 30 ns.
     - ``drift`` at every corner; ``comp.td_ns`` and ``comp.td_change_ns`` at every corner.
   * - DR8
     - At ss_cold the bias and the bias-good delay both slow by 1.41, giving a wake of 126 us.
     - medium
     - Size the bias-good delay at ss_cold (about 30 us there, 21 us at tt).
     - ``wake`` at ss_cold, ``startup``, ``reenable.reenable_wake_us``.
   * - DR9
     - The npn13G2 runs at 0.2 uA, below the VBE range over which its card was fitted.
     - medium
     - Keep the bias, state the extrapolation in the datasheet, and check the pair.
     - ``npn.dvbe_err_pct`` and ``npn.dvbe_dt_mv_k`` at every corner.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R2.1
     - The ratioed up-shifters are sized at ss_cold, but VDD and VDDL are independent: at 3.6 V
       with 1.08 V, -40 C, slow NMOS and fast PMOS the cross-coupled PMOS can win and the shifter
       sticks.
     - high
     - Size the shifters at that supply pair.
     - ``shift.shift_fail`` (every pin both ways at 3.6 V and 1.08 V) at every corner; the
       slow-NMOS, fast-PMOS run is recorded in ``doc/design-notes.md``.
   * - R2.2
     - EN falling a few ns before a latch set passes at once while the clock is low, and the reset
       then cuts the new CLK pulse to a few ns.
     - medium
     - Once RST is released, the internal enable falls only at a fall of the clock.
     - ``runt.clk_min_high_frac`` over EN falls at -20, -5, +5 and +100 ns from a CLK rise.
   * - R2.3
     - A long EN low pulse can become a ns-wide internal one, which kills the bias without a reset
       of the latch.
     - medium
     - Once the internal enable has fallen, it stays low until the bias-good node is discharged
       and RST is high.
     - ``reenable.late_wake_us``: EN rises 5 ns after the delayed entry.
   * - R2.4
     - The hand-over of TRIM between the trim controller and the SoC's always-on registers is
       undefined, so trial codes may never reach the oscillator, or a burst may overwrite the
       stored code.
     - medium
     - TRIM follows the controller only while it is busy; the registers store the final code on
       done without error, and otherwise the previous code returns.
     - Replaced by R3.1, which moves the stored code into gs_trim_hold in the always-on domain.

Review of the first whole circuit
---------------------------------

The first whole circuit on schematics was reviewed by reading every subcircuit and bench, by
rerunning ``osc`` at typical, and by running the benches at settings the project had not tried.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The line bench held 27 C itself, which signoff refuses at a corner of another temperature,
       so ``line`` went unjudged at ss_cold and ff_hot.
     - medium
     - The locked row holds 27 C (``at = {temp = 27}``) and the bench sets no temperature.
     - ``line`` at every corner through ``signoff run``.
   * - L2
     - At ff, -40 C and 3.6 V a 50 ns step cap moved f by 0.13 % against 10 and 20 ns, the size of
       the rows it judges.
     - high
     - The step cap is chosen by a convergence run: halving it must move f by less than 0.02 %.
     - ``runs/timestep.md`` (``make timestep``) at tt, ss_cold and ff at -40 C.
   * - L3
     - One whole-circuit run cost about 144 CPU-s, 15 CPU-s a simulated period against the 7 CPU-s
       budget, and CI took 39 minutes on 8 cores.
     - high
     - Every whole-circuit run stops at the fifth CLK rise after EN (or its own last edge), saves
       only the nodes it measures and uses the converged step cap of 20 ns. ``pivtol=1e-20``
       cleared the stop at the comparator crossing 158.55 us into the drift run; with an 80 ns cap
       Q1 still stops at ss_cold (``runs/timestep.md``), and its cause inside the simulator was not
       found, so the cap stays at the converged 20 ns.
     - ``runs/cost.md`` (``make cost``) and the CI wall time in the README.
   * - L4
     - Line of 0.282 % at ff_hot against 0.3 %, too little margin for the kit's other MOS corners
       and supply pairs.
     - medium
     - Find what moves f with VDD and bring the line to the plan's 0.1 %. DIBL in gs_igen's MN2
       and a Qd delay that followed VDD were found and halved (MN1 and MN2 at 8 um, Qd set by an
       RC); ``runs/line_parts.md`` splits what is left into ramps, comparators and swaps.
       ``line_plan`` is still unmet after three recorded attempts and stands in
       ``signoff/pending`` with its best figure.
     - ``line`` at every corner, ``line_plan`` against 0.1 % (unmet), ``runs/line_parts.md``
       (``make line-parts``), and the line bench at each MOS corner of the kit in
       ``runs/crossings.md``.
   * - L5
     - A fall of EN waited for a fall of ck_hv, so a stopped clock kept the bias on at uA.
     - medium
     - gs_iface enters power-down about 1.5 T after EN falls without a fall of ck_hv.
     - ``stopped.stopped_ipd_na`` (EN dropped with the clock stopped from the bench, supply current
       100 us later) against the ``ipd`` limit; ``runt`` and ``reenable`` still met.
   * - L6
     - No run showed the drift of a mismatched part with the design's TC code.
     - medium
     - Record the drift over fixed mismatch seeds.
     - ``runs/drift_mc.md`` (``make drift-mc``), 10 seeds at tt with the worst named.
   * - L7
     - ``m=`` copies of kit devices share one mismatch draw, which overstates the spread of the
       bank capacitors and the PTAT legs.
     - low
     - Kept, and stated beside the untrimmed spread. gs_igen is drawn and simulated from its
       extraction, where every device is its own instance.
     - The note beside ``untrim`` in the README.

Review of plan revision 2
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R3.1
     - TRIM came from a mux inside gs_sar, in the switched domain, which is off whenever the
       crystal is, that is in every sleep interval. Its isolation clamps TRIM to code 0: +61 % at
       tt, +33 % at ss_cold, +98 % at ff_hot. A register that loads TRIM on done would reload its
       own old value, since TRIM already equals the stored code once busy falls.
     - high
     - gs_trim_hold in the always-on domain drives TRIM, the trial code while busy and the stored
       code otherwise, and loads gs_sar's separate result port on done without err. busy and done
       reach it through isolation that holds them low while the switched domain is off or in
       reset. done rises while busy is still high, with trial equal to result.
     - ``logic`` (``tb/gs_tb.sv``, case "domain off"): after a calibration the switched domain
       goes off with gs_sar's outputs at their isolation value, then on again with rst_n held; 100
       model periods in each state all lie within 0.5 % of 30.52 us and the stored code is
       unchanged. The err cases check that the previous code is kept.
   * - R3.2
     - With gs_igen extracted, the stab bench's edit of ``XMP1 sp1 vgp`` matched nothing and its
       probe voided the run, and the start-up fault patched a schematic that is no longer
       simulated.
     - medium
     - The stab bench cuts the loop at every device with vgp on its gate and sp1 on a channel
       terminal, fails unless their count equals MP1's two drawn fingers, and takes its
       operating-point check from a bench ammeter. The start-up fault is planted in the layout
       script, the circuit fault in gs_comp.
     - ``stab`` prints ``cut_devices`` and the DC return ratio on the extraction;
       ``tests/faults/igen_kick_open.patch`` is caught by ``startup`` in
       ``signoff/gs_igen.toml`` and ``tests/faults/comp_inputs_swapped.patch`` by ``comp_delay``.
   * - R3.3
     - The 7 CPU-s budget a simulated period was missed at every step cap that ran, with about 96
       whole-circuit runs to come.
     - medium
     - Size every run to its figure from the corner's own edges, and budget the total CPU over 8
       cores and the longest single run.
     - ``runs/cost.md`` with a -40 C run on the extracted gs_igen, and the CI wall time in the
       README.

Review of the landed specification
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - The ``model`` bench exited 1 with slow MOS, slow passives, 85 C and 3.0 V: its gs_igen
       deck's power-on point printed "singular matrix", which gmin stepping mended, and the log
       check took the warning for a failed run.
     - high
     - The gs_igen deck starts discharged with ``uic``, and the log check forgives a singular
       matrix only when gmin or source stepping completes after it.
     - ``tests/model.test`` (recovered, transient-op and failed logs); the ``model`` bench at
       every crossing in ``runs/crossings.md``.
   * - M2
     - ``.ci/run`` needed 266 CPU-min in all, past what a 2-core machine finishes in CI's 120 min.
     - high
     - Runs cut to the periods their figures need, the trim and line benches in one run each,
       the stopped-clock bench in one run per bank with gear in place of backward Euler.
       Decision probes in ``benches/pins.inc`` give both comparators' internal nodes to the
       truncation-error control, so the step cap went from 20 to 50 ns; larger caps let Q1 of
       the extracted gs_igen stop ngspice at -40 C and in the stopped-clock bench.
     - ``runs/cost.md`` and ``runs/ci_time.md``; the CI figures in the README.
   * - M3
     - Drift with slow MOS and fast passives at 3.0 V is 0.338 %, 1.65 times the worst locked
       corner.
     - medium
     - The comparator loads at 0.4/8 um (found by the line split) brought drift at that crossing
       to 0.060 % and at every crossing to 0.071 % at most, so no split over temperature was needed.
     - ``drift`` at each crossing in ``runs/crossings.md`` (commit d0cefb7).
   * - M4
     - The line with slow NMOS and fast PMOS at 27 C is 0.246 %.
     - medium
     - See R4.4.
     - ``line`` at each MOS corner of the kit in ``runs/crossings.md``.
   * - M5
     - Records in ``runs/`` described an older design.
     - medium
     - Every record renewed at the design it sits beside, naming its commit.
     - The header of each record.
   * - M6
     - Half a trim step is +/-0.31 to +/-0.37 % after calibration.
     - medium
     - The fine-trim mode of revision 3.
     - Not built yet; listed in ``signoff/pending``.
   * - M7
     - This table said the trim controller of DR6 was not built.
     - low
     - DR6 points to the logic bench cases.
     - DR6 above.
   * - M8
     - The ``reenable`` case, called a wake after a 1 us power-down, never powers down, because EN
       is back before the next CLK fall. No supply order was stated.
     - low
     - Words corrected, supply order added.
     - The datasheet.

Review of plan revision 3
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R4.4
     - Cascodes on MN2 and MN3 alone cannot bring the line to 0.1 %, because MN3's offset divides
       out and only the slope's excess over Vth moves the ramp.
     - medium
     - Split the line by cause first, then attack what does not cancel. The split found the
       charge that gs_comp's input pair takes from the ramp to be the largest part, and preamp
       loads at 0.4/8 um keep the pair saturated. NMOS cascodes on MN2 and MN3 were tried on a
       copy of gs_igen's schematic and wait for it to be drawn again.
     - ``runs/line_parts.md``; ``line`` and ``line_plan`` at every corner; ``line`` at each MOS
       corner of the kit in ``runs/crossings.md``.
   * - R4.5
     - The transistor targets were finer than the benches resolve, and the CPU budget was already
       spent.
     - medium
     - The budget is written in simulated periods, with the revision's new runs counted, and
       ``runs/timestep.md`` halves both the step cap and reltol.
     - ``runs/cost.md`` in periods and CPU; ``runs/timestep.md``.
