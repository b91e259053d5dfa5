Design review
=============

The plan was reviewed before design work by reading it against the specification, working concrete cases by hand
and with small behavioural models. Each finding is kept here with its failing case, its severity, the fix taken and
the test or run that covers it. Where the covering part is not built yet, the entry says so and the part is listed
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A correlation reference with no defined latency weights the ratio and summer residuals equally; a -0.3%
       summer mismatch ends two codes low, and a one-cycle latency error runs the search to code 0 or 31.
     - blocking
     - Decisions only at output phases 1 and 5 (mod 8), where the summer term is zero. The latencies are the
       constants ``TONE_TO_X`` and ``X_TO_WINDOW`` of ``notch_cal``. The case was met during this work: with
       ``X_TO_WINDOW`` one cycle too large, a stand-in run ended at code 0 (see the failure notes).
     - Model bench and logic bench with summer mismatch of +-0.3% and latency +-1: not built yet (pending
       ``model``, ``logic_bench``). Stand-in whole-circuit run (ideal OTA, switches, clocks, detector) at tt:
       code 17, notch +0.11%.
   * - DR2
     - A preamplifier at OUT's common mode (VMID, 0.54 V at 1.08 V) has no tail headroom at ss_cold.
     - blocking
     - The detector samples OUT onto capacitors whose top plates sit at VG and compares the charges in a PMOS
       pair at 0.3 V.
     - ``bench/detector.sp`` at ss_cold: tail VSD at least 152 mV against VDSAT 141 mV (300 mV at the decision),
       and every decision right at +-0.2 mV and +-1 mV (hand run, schematic, 81-MOSFET detector).
   * - DR3
     - Offset storage with a gain of 20 leaves the latch offset at 0.47 mV input-referred, above the 0.35 mV per
       step at 1.08 V.
     - blocking
     - Two stored preamplifier stages ahead of the StrongARM latch, gain 207 to 338 over the corners.
     - ``bench/detector.sp``: gain 172, 224 and 130 at tt, ss_cold and ff_hot, offset chopped by the vote +128, +13
       and +16 uV and locked +25, -52 and +46 uV (no mismatch; an earlier detector gave -42, -22 and -6 uV for three
       mismatch seeds at tt). The calnotch notch row with samples = 3 covers the whole loop; it does not finish in CI
       yet.
   * - DR4
     - CAL_DONE two cycles after unmute, while OUT still rings from the tone, put the zero 2.4% off.
     - blocking
     - Tone off and a 16-cycle flush before unmute and CAL_DONE (192 cycles); records start 16 cycles after
       CAL_DONE; the startup bench runs with FORCE high. The input is muted during reset and the first 16
       cycles, which flushes the holds and Cb.
     - Rows cal_cycles and startup; the logic bench check of the flush is not built yet.
   * - DR5
     - yd flipping only in p2 puts yd in series with the core, which then needs 425 ns at ss, 85 C.
     - serious
     - yd flips y[n-2] from the start of p1 and holds it through p2 (``YD_F`` of the clock generator spans the
       cycle).
     - Row settling, core measured in place with yd driving Ca (``bench/settling.sp``): 935.8 ns and 991.6 ns at
       ss_cold, -40 C and 85 C, set by yd counted from the start of p1, with x2 at 632.8 ns at 85 C; missed and
       listed.
   * - DR6
     - The boosted gate reaches VIN + VDD = 2.2 V at ff_hot, so a rule on every terminal pair cannot hold.
     - serious
     - The rule applies to VGS, VGD, VDS with the channel on and VGB while off; boosted junctions to substrate
       are the listed exception.
     - ``bench/stress.sp`` at ff_hot with a 1.05 V input: 1.3214, 1.3218, 1.3214 and 1.274 V (hand run). Three
       figures exceed 1.32 V by under 2 mV, from rail coupling; still open.
   * - DR7
     - A 200 mV blocker plus a 100 mV wanted tone clip the stages at 1.08 V.
     - serious
     - IN is specified at 400 mVpp in all; the calnotch tones sum to 0.2 V peak.
     - calnotch at ss_cold (does not finish in CI yet); the blocker-plus-wanted run for the datasheet is not
       made yet.
   * - DR8
     - CPU time: twelve calnotch runs and faults judged by calnotch do not fit in CI.
     - serious
     - Faults aim at short rows. calnotch was measured on its first whole-transistor runs: 15 s of CPU for each
       clock cycle at tt (12 cycles in 185 s), about 72 minutes for the record, against the 6 minutes budgeted.
     - Still open: calnotch stops at its 12-minute bench limit in CI; listed in ``signoff/pending``.
   * - DR9
     - Quantisation counted as 1.5 steps.
     - rejected
     - A binary search with correct decisions stops below the zero crossing, within one step (0.223%).
     - Model bench distribution of the final-code error: not built yet.
   * - DR10
     - OTA input-pair tail headroom at VG = 0.3 V is about 0.1 V at ss_cold by estimate.
     - risk
     - Wide input pair in weak inversion, bulk tied to its source.
     - OTA hand bench at ss_cold: tail VSD 0.327 V against VDSAT 0.142 V at 0.29 V and 0.79 V output.
   * - SR1
     - Two capacitors with fixed roles cannot give a decision every 4 cycles that alternates in sign: the vote
       cancels and the code runs to one end.
     - blocking
     - ``DET_SEL`` from ``notch_cal`` alternates the sampling capacitor and swaps both at the preamplifier, so the
       newer sample always drives the same input; the older charge stays on its capacitor through storage and
       compare.
     - ``bench/detector.sp``: decisions 1 0 1 0 1 0 for alternating +-0.2 mV and +-1 mV with alternating
       ``DET_SEL`` at all three corners (hand runs). No sign-off row runs this bench, so the case is listed in
       ``signoff/pending`` until the calnotch notch row covers it in the whole loop.
   * - SR2
     - In p1 the yd hold drives only its feedback network: 15.9, 9.4 and 22.0 deg at tt, ss_cold, ff_hot.
     - serious
     - 1.48 pF on YD in both phases: 73.8, 72.6 and 73.3 deg.
     - Configuration 8 of ``bench/stability.sp``.
   * - LR1
     - Whole-circuit runs stopped with "Timestep too small, trouble with node vmid" at random clock edges (tt, cycle
       47, reltol 1e-4).
     - blocking
     - The named node is only the first node of the equation order without a source of its own, so VMID says
       nothing about the cause. One cause was found in a reduced deck and removed: the delay cells of the clock
       generator kicked their internal nodes to -0.95 V and +2.17 V (see the failure notes). The rebuilt clock
       generator keeps every node within the rails by 0.1 V. The stops did not end there: with the truncation
       tolerance at 7 the reduced deck still stopped at clock edges at ss_cold unless the clock generator or every
       bootstrapped switch was replaced by an ideal stand-in. Why any stop is final: the kit's compiled models
       restart a failed time point from the diverged iterate, so one Newton failure ends the run. The failures came
       on long steps into a clock edge, so the benches cap the step at 5 or 10 ns. With the static clock generator
       (TR5) the decks run at the truncation tolerance of 7.
     - Hand runs listed in the failure notes (whole calnotch at tt, thd and start-up at the three corners, settling at
       ss_cold), and the start-up, supply, stability and thd rows in CI. Still open as ``timestep_stops``: reltol
       1e-3 stops, and the search decks need a 5 ns cap at ss_cold.
   * - LR2
     - Simulation cost of 15 to 37 CPU-seconds a clock cycle; calnotch 72 to 175 CPU-minutes.
     - blocking
     - Each MOSFET costs about 4.9 us at every Newton iteration whether it moves or not, so devices were cut where
       the function allows: clock generator 252 to 99, bootstrapped switch 15 to 11, shared VMID boosters, tone
       DAC 90 to 27, detector 217 to 81, input latches 6 to 4 each. The whole core went from 1150 to 680 MOSFETs,
       and to 759 with the static clock generator (TR5) and the flip-around summer (TR4). The calnotch budget, now
       30 CPU-minutes, is still missed (TR1).
     - ``bench/run.sh`` prints CPU and CPU per cycle; ``.ci/run`` prints the CPU sums; the README cost table.
       Listed as ``calnotch_cpu``.
   * - LR3
     - x2 creeps with a 50 ns tail after slewing at ss_cold, -40 C; a boost loop slower than the main loop.
     - serious
     - Comes with the corners work, with the settling row.
     - Settling row at ss_cold at both temperatures: listed in ``signoff/pending``.
   * - LR4
     - yd's settling window counts from the start of p1 and reports 927 ns for a 200 ns recovery.
     - serious
     - Comes with the corners work: each output counted from the last event that disturbs it.
     - Known-answer tests of ``bench/settle.py``: not changed yet, listed with the settling row.
   * - LR5
     - VMID and VG entered through 1 Ohm, an ideal source in all but name.
     - serious
     - 20 pF of cap_cmim on each of VMID and VG inside ``notch_core``; the benches drive them through 2.5 kOhm,
       R C = 50 ns. The tone DAC draws the same reference charge in every phase (CR1).
     - calnotch at every corner with that impedance; it prints ``ref_ripple_uv``, the largest swing of VMID or VG
       at the phase ends while the tone plays.
   * - LR6
     - ``make notch`` took over an hour and needed Matplotlib, which nothing installed.
     - minor
     - ``make notch`` installs Matplotlib on first use, prints its progress in clock cycles and writes
       ``build/response_tt.png``. It still takes far longer than the calnotch budget.
     - Run on a fresh clone; the budget is listed as ``calnotch_cpu``.
   * - LR7
     - Five whole-circuit decks repeated about 40 lines of hookup each.
     - minor
     - ``bench/hookup.inc`` holds supplies, references, clock, reset, the core and the logic co-simulation; each
       deck sets its parameters and its input source.
     - Reading.
   * - CR1
     - With a real reference impedance the tone DAC drew its reference charge in a phase set by the tone's sign,
       and the summer passes reference ripple to OUT with the residual's own sign pattern.
     - serious
     - Two banks of 29 and 12 units step in every cycle, one from VMID to VG and one from VG to VMID; the sign
       only chooses which top plates reach the summing node and which are dumped to VSS. Each reference then
       gives the same charge in each phase whatever the sample.
     - calnotch prints ``ref_ripple_uv`` (tested in ``tests/test_notchfit.py``).
   * - CR2
     - The listed cost measures were estimated at 2.7 times at most.
     - serious
     - Cost measured after each measure (README cost table and the failure notes).
     - README cost table; ``calnotch_cpu`` in ``signoff/pending``.
   * - CR3
     - reltol 1e-3 lets Newton stop within 0.5 to 0.7 mV, more than one trim step at the detector.
     - serious
     - No tolerance looser than reltol 1e-4 is used. The truncation tolerance of 7 was compared against 1 at ss_cold
       (PR3).
     - The comparison in the failure notes; every deck's options (``bench/hookup.inc``).
   * - CR4
     - A 2-decision window leaves 8e-4 of parts outside +-0.5% with the detector's noise.
     - serious
     - The 24-cycle window stays.
     - Model bench with seeded noise: not built yet (``model``).
   * - CR5
     - FORCE toggled mid-search left a code of at least 24 with CAL_DONE high; after the end, 31.
     - serious
     - FORCE holds the sequencer and TRIM follows TRIM_IN; CAL_DONE rises 16 cycles after FORCE or reset. Its fall
       restarts the calibration from its first state, tone index included. A vote window without its six
       decisions restarts the calibration too, so it can never count as a tie.
     - ``rtl/notch_cal_reset_tb.sv`` checks the hold, CAL_DONE after 16 cycles and the restart; the full logic
       bench is not built yet (``logic_bench``).
   * - CR6
     - The offset chopping leaves a dead zone; an 8-cycle reset leaves 0.385% after a short reset.
     - minor
     - Reset stays at 16 cycles; the plan's wording was fixed.
     - Model bench: not built yet (``model``).
   * - TR1
     - calnotch finished only at the truncation tolerance of 1 with a 10 ns step cap, at 20.8 CPU-s a cycle (74 to
       89 CPU-min a run), so CI cut every calnotch point and ten runs could not end within 120 minutes.
     - blocking
     - Static clock generator (TR5), with which the whole-circuit decks run at the truncation tolerance of 7 at
       reltol 1e-4; the previous block stopped there. The 12-cycle calnotch deck costs 12.7 to 16 CPU-s a cycle
       against 6.5 to 8.7 with ideal phases. reltol 1e-3 stops with either block and also with ideal phases at
       ss_cold, so it is not used. The 30 CPU-minute budget is still missed.
     - ``bench/run.sh`` CPU figures, the README cost table and the failure notes; listed as ``calnotch_cpu``,
       ``ci_two_cores`` and the calnotch rows in ``signoff/pending``.
   * - TR2
     - The search ended at code 18, 1.36 steps above the live crossing: a tie from a detector offset locked to the
       tone, and a live-only error (TR4).
     - serious
     - The detector's compare connection closes about 0.3 us into the compare cycle, after VMID and VG have
       recovered from the clock edge; the locked part on the bench is now +25, -52 and +46 uV at tt, ss_cold and
       ff_hot. The chopped part at tt (+128 uV on the bench) still misses 0.1 mV. With this detector the calnotch
       deck at ss_cold stopped at its first compare of the search with a 10 ns step cap, and runs through with 5 ns.
       The search now ends at code 17 at the three corners, 0.35 step below the live crossing at tt.
     - ``bench/detector.sp`` with both input patterns; calnotch prints each window's decisions split by DET_SEL and
       ``tied_windows``; the forced-code sweep at tt and whole calnotch runs at the three corners in the failure notes.
       Listed as ``detector_offset``; the mismatch samples of the notch row do not finish in CI yet.
   * - TR3
     - A root of the fitted quadratic lies up to 0.06% below the true minimum for a summer imbalance of 0.7%.
     - serious
     - ``bench/notchfit.py`` takes the notch at the minimum of the magnitude of the fitted quadratic.
     - ``tests/test_notchfit.py``: records from the ideal transfer function with d = +0.7% and -0.7% at the notch and
       at the +-0.5% row edges, each within 0.04% of the true minimum (0.023% and 0.031% at worst), and a record on
       which the root misses by 0.052%.
   * - TR4
     - Depth of 47 to 49 dB, an effective imbalance of 0.69 to 0.85%, from a path that only the live input takes.
     - serious
     - The live input draws C dIN/dt from VG through the sampling capacitor, and the summer stored the VG shift
       against VMID. The summer is now a flip-around stage with no capacitor on VMID.
     - Forced-code decks at tt: imbalance -0.757% before, +0.026% after (67.2 dB); ``bench/forced.sp`` at ss_cold,
       code 17: +0.028%, 66.9 dB. calnotch prints ``imbalance_pct``.
   * - TR5
     - Precharged, floating and charge-held nodes in the clock generator, with edges that no breakpoint announces.
     - serious
     - Static CMOS of 170 MOSFETs: a delay line of long-channel inverters on their own capacitors, NAND phases, a
       static master-slave one-hot rotation and pass-gate outputs pulled low outside their frame.
     - ``bench/clkgen.sp`` at the three corners: gaps, leads, lead margins, switch turn-off, every node's range,
       rotation errors, recovery from no frame and two frames.
   * - TR6
     - thd needed 88 cycles, three times its budget.
     - minor
     - A coherent 32-sample record with 64 kHz on bin 3, 58 cycles in all.
     - ``tests/test_thd.py``; the thd row in CI. At tt the run takes 14.2 CPU-min against 10 (hand run).
   * - TR7
     - ``make notch`` took about 80 CPU-minutes.
     - minor
     - It follows calnotch's cost, which is still above its budget.
     - Listed with ``calnotch_cpu``.
   * - PR1
     - At 30 CPU-minutes a run, two rounds of ten calnotch runs plus the rest do not end in 120 minutes on a
       2-core machine, and barely on 8.
     - blocking
     - calnotch's ``minutes`` stays short until a run fits in 45 minutes of wall time.
     - ``.ci/run`` prints the CPU sums and the wall time; ``ci_two_cores`` in ``signoff/pending``.
   * - PR2
     - An offset tied to the newer capacitor or the tone's sign is locked, and the detector bench saw only the
       chopped part.
     - serious
     - The bench drives both patterns and prints both parts; the compare is moved after the reference recovery.
     - ``bench/detector.sp`` at the three corners; calnotch's decisions split by DET_SEL.
   * - PR3
     - A tolerance comparison on the final code alone cannot see a decision shift below one step.
     - serious
     - The comparison of the truncation tolerance of 7 against 1 ran at ss_cold on a forced-code record, the
       settling bench and the first two vote windows; reltol 1e-3 is not used.
     - The comparison in the failure notes.
   * - PR4
     - A static clock generator still places its edges with no breakpoint.
     - serious
     - A bench-only breakpoint source was tried and measured: 5% more iterations, and no run at reltol 1e-3 that it
       did not also stop. It is not used.
     - The failure notes.
   * - PR5
     - The work item was larger than a session.
     - serious
     - The clock generator, the live-only path and the detector were taken as three parallel parts with short
       benches.
     - This table.
