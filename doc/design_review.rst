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
     - ``osc.ramp_start_mv`` below 0.5 mV at every corner (0.52 mV at ff_hot on the schematic in the CI run of
       commit 68941d0, open in ``signoff/pending``); ``line``; ``model_agree`` once the model exists.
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
     - Not built yet: the trim controller and its bench cases are listed in ``signoff/pending``.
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
     - Not built yet: the rule stands in the trim controller's entry in ``signoff/pending``.
