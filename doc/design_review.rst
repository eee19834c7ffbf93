Design review
=============

The plan's review (R1 to R10) worked concrete cases through the plan before
any design work, and a second reading of the plan added two more (S1 and S2).
Each finding below has the test or run that covers it and its result on the
present design. Figures marked CI are from the CI run of 2026-12-26 that the
README's results name, with the core drawn and extracted and the other blocks
as schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result now
   * - R1
     - The DAC's mid-scale offset and the major-carry step error are the same
       current error. Budgeted at 0.3 mV, about half of 30 seeds would exceed
       a 0.40 mV step.
     - breaks trim_step_seeds
     - The DAC has its own reference (one tail unit) and an array of unit
       devices. The sizing script sets the unit area for a carry-step sigma of
       0.06 step (0.89 um by 43.2 um units).
     - ``trim`` bench over 30 seeds, which prints the steps beside the 31 to
       32 carry (``carry_step_mv``). Row ``trim_step_seeds``, CI: worst
       0.297 mV.
   * - R2
     - A gm/Id window cannot hold step and range at every corner, and the
       tracking diode's current inflates the step.
     - breaks trim_step or trim_range
     - The script constrains the step at ss_hot and the range at ff_cold
       directly. Iu is Ipair/1024, with the diode's current taken out.
     - ``trim`` bench at five corners. CI: largest step 0.328 mV at ss_hot, smallest
       range 7.42 mV at ff_cold. The script's prediction is printed in
       ``sizing/operating_points.csv``.
   * - R3
     - A square law fitted in strong inversion puts the pair's gm 18 to 26%
       high near gm/Id 14.
     - breaks ugf and trim_step
     - ``sizing/fit.py`` fits KP and VT locally at each reference
       transistor's current density and source voltage. ``sizing/size.py``
       corrects and sizes again until single-device gm agrees within 3%.
     - ``tests/test_sizing.py`` compares the predicted gm of every reference
       transistor with the amplifier's own operating point at tt and ss_hot,
       failing above 3%. Passes; the script's last pass agrees within 0.33%.
   * - R4
     - UGF at ss_hot has under 5% margin once the loop, not gm1/Cc, is used.
     - erodes ugf
     - The script reports the loop's UGF with the output pole, the nulling
       zero, the mirror doublet and the input pole, and holds it above 4.4 MHz
       at ss_hot.
     - ``openloop`` bench at five corners (rows ``ugf``, ``phase_margin``).
       CI, extracted core: UGF at least 6.89 MHz, phase margin at least 57.6
       degrees, both at ff_hot. The schematic gave 6.98 MHz and 60.3 degrees
       there in the CI run of d2b6840.
   * - R5
     - With vdd up and dvdd absent the level-shifter latches settle by
       mismatch, so cmp may rail the output into the bridge.
     - breaks the circuit
     - A dvdd detector holds every shifter at code 32 and buffer mode. Benches
       drive code and mode from dvdd.
     - ``startup`` bench (dvdd absent 200 us, then up) at five corners, and
       the ``lvlshift`` block bench (rows ``shifter_hold``,
       ``shifter_follow``). The reverse order, dvdd first, is the
       ``startup_reverse`` bench (row ``startup_dvdd_first``). CI: error
       after start-up at most 0.169 mV with vdd first, 0.169 mV with dvdd first.
   * - R6
     - Near the flip the open-loop output moves at Iu/Cc, so a short wait per
       decision leaves up to 1.8 mV.
     - breaks residual_27c on the tester
     - Six decisions, each waiting 3 ms (``trim/procedure.py``).
     - ``make sweep-compare`` (``trim/compare.py``) runs the production
       search and a buffer-mode sweep of all 64 codes for the 30 seeds at tt,
       outside CI. Its run of 2026-12-26, with the trim bench's binary-order
       sweep, read the chosen code equal to the best code for 30 of 30 seeds.
       CI: residual at most 154 uV, held at most 0.273 mV. The wait is
       checked by the ``decision`` bench (S1).
       ``make timed`` runs the whole search as one transient at the
       procedure's timing, seeds 1 to 3 at tt. On 2026-12-25 it chose the
       settled search's code for all three (32, 31, 31), each the sweep's best,
       and tout crossed mid-supply at most 12.6 us into a wait. The smallest
       overdrive of those searches was 65 uV, so the slow case near the flip
       rests on the ``decision`` bench.
   * - R7
     - The headroom budget left out the body effect at ss_cold.
     - erodes margin
     - The script takes thresholds at the real source voltage and holds the
       tail, pair and cascode margins. The tail is not cascoded.
     - ``headroom`` bench: Vds minus Vdsat of every analog device at 1.4 and
       2.0 V, at five corners (row ``headroom``, at least 50 mV), in both ranges. CI: at least 92.7 mV, at ss_cold.
   * - R8
     - Leaving comparator mode, both loop switches conduct for tens of ns and
       the railed output drives the bridge.
     - disturbs the bridge
     - Break-before-make enables in ``testnet``, with no feedback loop.
     - ``testnet`` block bench at five corners (row ``break_before_make``),
       and since C1 the ``kick`` bench on the whole amplifier (row
       ``bridge_kick``). CI: gap at least 106.8 ns, kick at most 18.9 uA, both
       at ff_cold.
   * - R9
     - An extracted core renumbers and splits devices, so a model that reads
       draws by schematic path finds the wrong device.
     - breaks model_agreement once drawn
     - The model finds roles by terminal nets.
     - ``model`` bench on the extracted core, whose devices are split into
       fingers and renumbered: every kit device must get a role, or the run
       fails. Row ``model_agreement``, 30 seeds, CI: worst 11.6 uV (tt sample
       17), with the model's step within 1.1% of the transistors' on every seed.
   * - R10
     - CI time of linear searches and long transients.
     - can fail CI
     - Successive approximation in production, one transient through all
       codes for trim and supply, and each bench's wall time recorded.
     - The README lists each bench's CPU and wall time per run at tt. CI: 20.2
       minutes on eight cores and 146.7 minutes of CPU (D1, A5).
   * - S1
     - With the threshold halfway between codes, a decision can come with an
       overdrive near zero, and from the opposite rail the output needs more
       than the plan's 0.5 ms wait.
     - breaks residual_27c on the tester
     - The wait is 3 ms. The budget then carries at most 0.1 step of extra
       residual from a misread decision.
     - ``decision`` bench: open-loop core and second stage, 23 uV (0.1 of the
       smallest step) from either rail, at five corners (row
       ``decision_wait``, at most 3000 us). CI: at most 1949 us, at ss_hot.
   * - S2
     - The step limit holds at every corner, but mismatch was run at tt only,
       and a nominal 0.38 mV at ss_hot grows past 0.40 mV with the carry's
       mismatch.
     - breaks trim_step at slow corners
     - The script holds the nominal step at ss_hot times (1 + 3 x 0.06) at
       0.40 mV, with the model's own 4% error added.
     - Row ``trim_step_seeds_ss_hot``: the ``trim`` bench over 30 seeds at
       ss_hot. CI: worst 0.355 mV.

Review of the first circuit
---------------------------

Once every transistor row was met on the schematic, the landed circuit was read
again as at a design review: its netlists, the benches' decks and some
waveforms. C1 to C3 came from simulations of the whole amplifier, C4 and C5
from reading the benches. Figures marked CI are from the same CI run as
above, with the core drawn and extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result now
   * - C1
     - Leaving comparator mode with the output at a rail, fb closed in about
       10 ns onto the railed output, inn jumped by up to 1.9 V and the pair's
       gate capacitance carried the step into inp. On the whole amplifier the
       bridge's 1 kohm source took 63 to 104 uA at the five corners. The
       testnet bench, with 0.5 pF on inn and inp, read only 15 to 24 uA.
     - breaks bridge_kick, hidden by the bench
     - fb closes on a 0.25 uA bias current into 250 fF (about 1 V/us) and
       still opens on its own drivers. The break-before-make capacitor went
       from 290 fF to 600 fF to keep the entry gap.
     - ``kick`` bench on the whole amplifier, codes 63 and 0, inputs 1.4 and
       2.0 V, every mode change (row ``bridge_kick``, at most 50 uA, five
       corners). CI: at most 18.9 uA, at ff_cold. Gap (row ``break_before_make``) CI:
       at least 106.8 ns, at ff_cold.
   * - C2
     - The correction is code times Iu/gm1, which grows with temperature,
       while a threshold offset stays flat. A part near the end of the trim
       range drifts by about a fifth of its correction from 27 to 125 C.
       The 30 seeds never reach such a part.
     - could break residual_held at the edge of the range
     - None needed. The unit current stays a binary fraction of the tail
       current.
     - ``held_edge`` bench: every inn finger of the pair, found by its nets,
       shifted by +6 mV and by -6 mV, trimmed at 27 C by the tester's search
       and held over -40 to 125 C and 3.0 to 3.6 V (row
       ``held_range_edge``, at most 1.5 mV, five corners). CI: at most 1.388 mV, at ss_cold.
   * - C3
     - In monitor mode the tester's 1 Mohm drew 0.8 uA from nbias through the
       bias cell's 10 kohm filter. The supply current fell 6.3 to 8.2%, and
       atest read 1.16 to 1.71% off the unloaded nbias.
     - the bias monitor reads and changes what it monitors
     - atest reads a replica of the bias diode (9.5 units fed by ten ptrack
       units, 10 uA in every mode), so nothing is drawn from nbias.
     - ``monitor`` bench with 1 Mohm and 20 pF on atest (rows
       ``monitor_supply`` and ``monitor_reading``, at most 1%, five corners).
       CI: supply change at most 0.0001%, reading at most 0.46%
       at ff_hot.
   * - C4
     - The trim rows take the magnitude of each step, so a DAC with one
       negative step passes them, and the search then picks a wrong code.
     - a non-monotonic DAC goes unseen
     - The trim bench prints the smallest signed step in the DAC's direction
       (``min_step_mv``).
     - Rows ``trim_monotonic`` (five corners) and ``trim_monotonic_seeds``
       (30 seeds), at least 1 uV. CI: at least 0.237 mV at ff_cold, and
       0.224 mV over the seeds (tt sample 6).
   * - C5
     - The openloop bench measured at 2.0 V under the names of 1.4 V, and a
       failed measure keeps its old value, so a failure at 2.0 V printed the
       1.4 V figures again.
     - a failure at 2.0 V is hidden
     - Each input level has its own measure names.
     - ``openloop`` deck, five corners (rows ``dc_gain``, ``ugf``,
       ``phase_margin``).

Review of the landed specification
----------------------------------

With both configurations signed off, the landed project was run again from a
fresh clone with an empty HOME, and its netlists, benches and curves were read
once more. D1 and D2 are about CI's cost, D3 to D5 about what the logs and the
datasheet show.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result now
   * - D1
     - The fresh-clone CI ended SIGNOFF FAIL. The decision bench at ff_hot
       (9.9 ms of transient at reltol 1e-6) passed signoff's 30-minute
       time-out, and the whole run took 100 minutes and 10.3 hours of CPU, so
       it could never finish on two cores within CI's 120 minutes.
     - main fails CI on a slower machine
     - Each costly bench found where its time went and was cut with its
       row's meaning kept. The decision bench runs at abstol 1e-12 (ff_hot
       from 23 minutes to 12 s of CPU). The trim bench steps its codes in Gray
       order at 2 us a code with chgtol at 1 pC (71 to 21 s of ngspice CPU at
       tt). Production starts its held and residual transients from a
       buffer-mode operating point with 30 us windows (about 200 to 46 s a
       seed). The kick bench runs at reltol 1e-5 with a 200 ns step limit in
       place of 2 ns (276 to 64 s at tt). Each figure moved by less than its
       noise (doc/failures.rst gives each case).
     - ``time bash .ci/run`` on a fresh clone, and each bench's CPU per run in
       the README. CI run of 2026-12-26 on a fresh clone of 88ecdc9: both
       configurations SIGNOFF PASS in 15.1 minutes on eight cores and 109.7
       minutes of CPU, with every row's figure within a few uV or 1% of the
       run before.
   * - D2
     - Production spent about a third of each seed on a buffer-mode sweep of
       all 64 codes that only compared the search's code with the best one. It
       fed no row and repeated the trim bench's sweep of the same seeds.
     - about 1.2 of the 10.3 CPU hours
     - The comparison left CI for ``make sweep-compare``, which runs once and
       is recorded under R6.
     - R6: chosen equal to best for 30 of 30 seeds. Production's CPU is now
       about 46 s a seed at tt.
   * - D3
     - Many runs warn "V(i1,c) voltage is greater than specified by vmax" for
       the rppd resistors whose body sits at vss (``xstage2.xrz``,
       ``xbias.xrb``).
     - a warning on every run hides the next real one
     - None needed. The kit's r3_cmc card leaves ``vmax`` at the model's
       default of 9.9e9 V, so only Newton iterates far from any solution trip
       it, and ngspice discards those. The body at vss is how the kit's own
       symbol ties rppd.
     - A one-resistor probe deck (warning only with its ends at 1e10 V) and
       the testnet bench's log at tt, where all 84 warnings come before gmin
       stepping starts. Written in doc/failures.rst.
   * - D4
     - ``model/trim.py`` had the name of the ``trim/`` folder, so the model's
       scripts dropped their own folder from ``sys.path`` to import the
       tester's procedure.
     - a trap for the next change
     - The module is now ``model/residue.py``, and the scripts put the
       project's root first on the path like every other script.
     - ``tests/test_model.py`` (29 tests) and the ``model`` bench in CI.
   * - D5
     - The 10 mV step at tt rises to about 10.05 mV, dips to about 9.7 mV and
       settles at 10.15 mV, which the overshoot figure (0.009%) does not show.
     - the datasheet hides the settling
     - The step bench prints each edge's time to settle within 0.1 mV of its
       final value (``settle_up_low_us`` and so on, no row) and the drift of
       the final value over its last 0.5 us. The step curve shades the band
       and marks each edge's settling, with the rising edge drawn large.
     - ``tests/test_measure.py`` (settling of a known exponential in both
       directions, a late exit from the band, a window that ends outside it).
       At tt the four edges settle within 0.111 to 0.115 us (run
       build/plots/step of 2026-12-26). CI: at most 0.154 us, at ss_cold.

Review of the ADC-driver range plan
-----------------------------------

The plan for the fast range (a second driver and sink section for a 20 pF
ADC driver, the CI budget and the drawings of stage 2 and the bias) was read
by hand against the sizing script's loop equations before any design work.
A1 to A5 are its findings, each with the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result now
   * - A1
     - With Cc cut to 7.5 pF, gm6 at 2.3 times and Rz at exact pole
       cancellation, the loop equations give 6.3 MHz with 20 pF at ss_hot and
       about 45 deg at ff_hot once the model's usual excess is taken off.
     - breaks fast_ugf and fast_phase_margin
     - Size the fast range in the sizing script's loop model, both loads, five
       corners, with Cc and Rz unchanged. The model gave about 1.3 times
       sections, 8.6 MHz and 67.9 deg.
     - ``fast_openloop`` bench at five corners, 20 and 10 pF, beside the
       script's prediction in ``sizing/operating_points.csv``. The 1.3 times
       sections missed in ngspice (49.5 deg with 10 pF at tt), because the
       model leaves out a lag that grows steeply above 10 MHz. The script now
       puts one pole near 45 MHz in the fast loop and takes the section with
       the best worst-case margin, 4 driver fingers (0.44 times). CI run of
       fb424fb: worst UGF 6.66 MHz (ff_hot, 20 pF), worst margin 49.85 deg
       (ss_cold, 10 pF) and 55.87 deg with 20 pF alone. The second cut (E1
       and F1 to F4 below) replaced those sections; its loop model takes
       stage 1's transfer from ngspice instead of the 45 MHz pole.
   * - A2
     - A second pole above twice the UGF needs gm6 of 2.0 mS at ss_hot,
       about 490 uA in all against 400.
     - breaks supply_current in the fast range
     - No such rule. The loop model with the nulling zero sets the sections.
     - ``fast_supply``, the supply bench's second 64-code transient with fast
       set and 20 pF: 253.1 uA at tt (CI run of fb424fb), with the smaller
       section that A1 led to; 357.5 uA at tt with the second cut's 1.56 times
       sections (run of 2026-12-26).
   * - A3
     - The added driver, idle with its gate on o1 and a switch in series,
       sits in triode and puts about 0.5 pF on o1, which costs the normal
       range about 7 deg where ff_hot has 3.3 deg left.
     - breaks the locked phase_margin row
     - The added driver is switched at its source and its source is held at
       out, so idle it is in cutoff. The normal range is simulated with the
       sections in place.
     - ``openloop`` bench at ff_hot. With the 1.4 times section the cutoff
       gate still held 164 fF of depletion charge on o1 and cost 2.2 deg
       (58.24 to 56.03 deg). A gate switch cost nothing there but 4 to 6 deg
       in the fast range, so the source switch stayed with the smaller
       section, which costs 0.7 deg (57.57 deg, run of 2026-12-26). CI run of
       fb424fb: 57.55 deg at ff_hot, against 58.34 deg before the sections.
       The second cut switches the larger section at its gate instead (F1).
   * - A4
     - A switched Cc section leaves a plate floating, and reconnecting it
       after a long stay kicks the Miller node by about 0.27 V at the output.
     - breaks range_change in the application
     - Cc and Rz are not switched, and every switched node of the sections
       is held by a hold device or tied by its switch.
     - ``range_change`` bench at five corners, each change after 100 us in
       the other range, with the rows ``range_change_settle``,
       ``range_change_peak`` and ``range_change_held`` (the sources s6f and
       s7f read at the end of each stay). At tt, with the first holds,
       the output was back within 0.1 mV after at most 0.40 us, the largest
       excursion was 22.2 mV (on the return to the normal range at 2.0 V),
       and both sources sat where they are held. The planted fault ``fast_sink_switch_inverted`` leaves
       s7f floating in the fast range and is caught by range_change_held. The
       holds became transmission gates with weak NMOS halves after two CI
       runs (doc/failures.rst). CI run of fb424fb: back within 0.1 mV after
       at most 0.48 us, largest excursion 28.5 mV (ss_hot), sources held at
       every corner, and the fault caught. In the second cut Cc is still not
       switched, and the switched part of Rz is bridged by a gate, so nothing
       floats when it opens; range_change reads the added driver's gate and
       the sink's source (F2, G2).
   * - A5
     - The 3 hour CPU budget is not met by the benches kept, and the plan adds
       a fast pass per production seed and more benches.
     - CI cannot land on two cores
     - Each bench's CPU measured once, and the fast range read in extra
       15 us windows of the same production transients.
     - Production's CPU rose from about 51 to 67 s a seed at tt, with every
       normal figure unchanged on three seeds. The README's cost table gives
       every bench's CPU. CI run of fb424fb: 20.2 minutes on eight cores and
       146.7 minutes of CPU, against 30 minutes and 3 hours.

Review of the landed fast range, its second cut and the benches
---------------------------------------------------------------

The landed fast range was run again from a fresh clone, its decks were read
and some of their waveforms plotted (E1 to E5). The plan of the second cut
was then read by hand and with a three-node small-signal model (F1 to F4),
and the benches were read for figures that can be wrong while their row still
passes (G1 to G4). Figures below come from runs of the second cut on
2026-12-26 at the corners named, ``signoff sim`` of one bench at a time with
the core extracted and the other blocks as schematics, unless CI is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result now
   * - E1
     - The fast range crossed at 18.8 to 19.4 MHz with 49.9 to 52.6 deg at
       ss_cold with 10 pF. Rz = 3/gm6 left the nulling zero far below the
       output pole once gm6 grew, so the light load's loop ran flat and
       crossed where stage 1 lags.
     - fast_phase_margin missed, a ringing ADC driver
     - A transmission gate shorts 0.35 of Rz in the fast range, so the zero
       follows gm6 up. The sizing script chose the share and the section
       (14 driver fingers, 148 sink units) with stage 1's measured transfer.
     - ``fast_openloop`` at five corners with 20, 14 and 10 pF at 1.4 and
       2.0 V, and the sizing script's loop model at every load from 10 to
       20 pF in 1 pF steps. Worst 58.97 deg (ff_hot, 20 pF, 2.0 V); with
       10 pF at ss_cold 60.6 to 65.8 deg.
   * - E2
     - A 0.6 V step with 10 ns edges undershoots on its falling edge by 0.16
       to 0.26 V in both ranges, and no figure showed it.
     - the datasheet hid a 0.26 V excursion below the input range
     - ``fast_step`` prints the peak past the final value for each edge, and
       the step bench runs the same large step into 10 pF in the normal
       range. The datasheet shows both curves and gives the cause.
     - ``fast_step`` and ``step`` at five corners, CI run of aafc7b2: the
       normal range undershoots by 154 to 265 mV and overshoots by up to
       10.2 mV, the fast range by 0.14 to 52.7 mV and up to 19.6 mV, the
       largest at ff_cold and ff_hot.
   * - E3
     - ``.ci/run`` took 187 minutes of CPU on one fresh clone, above the
       runs recorded here, before the drawings add extracted nodes to every
       bench.
     - CI over its own budget
     - Cuts in the 30-seed benches and in pytest, each with its figures
       compared before and after.
     - ``time bash .ci/run`` on two fresh clones, recorded in the README:
       280.0 minutes of CPU for aafc7b2 and 280.1 for 1494e7b, over the 150
       asked. The landed commit's openloop bench costs 2.1 times its earlier
       figure on this machine. Open as ``ci-cost`` on the pending list.
   * - E4
     - The lvlshift bench drove fast, cmp, mon and code4 to code0 from one
       source, so a swap between two of those shifters' inputs passed.
     - a wiring slip at the register's interface goes unseen
     - Each input has its own pattern over eight words, and the planted
       fault ``shifter_inputs_swapped`` swaps the cmp and mon inputs.
     - ``lvlshift`` bench: every one of the 36 swaps between two inputs gave
       follow_ok 0 at tt (run on the first ramp sizing), and the fault reads
       follow_ok 0.
   * - E5
     - The offset histograms dated from the benches before the fast range.
     - the datasheet's main curve was not from the design as it is
     - Redrawn from a named run of the present benches.
     - ``make plots`` on 2026-12-26 (commit 9f7ca23), from the runs
       ``build/plots/trim_seeds`` (30 seeds) and ``build/plots/production``
       (12 seeds) that the caption names.
   * - F1
     - The added driver in cutoff puts its gate's depletion charge on o1 in
       the normal range, more with a larger section: 57.55 to 55.72 deg at
       ff_hot with 1.5 times sections.
     - breaks the locked phase_margin row once stage 2 is drawn
     - The added driver is switched at its gate. A transmission gate joins
       its gate to o1 in the fast range, and a weak pull-up holds it at vdd
       in the normal range, so o1 sees only the switch's junctions.
     - ``openloop`` at five corners: 58.40 deg at ff_hot (58.34 before the
       fast range), 60.77 deg at ss_cold.
   * - F2
     - Every charge moved at a range change grows with the sections; a skew
       of 3 ns at 143 uA into 10 pF alone is about 43 mV.
     - breaks range_change_peak
     - fastv and fastvb ramp from weak inverters into a cmim each, over about
       3 us at tt. Over 1 us the added sink, on early in fastv's ramp, ran
       ahead of the gate switch, late in fastvb's, and the peak was 43.6 mV
       at tt (doc/failures.rst).
     - ``range_change`` at five corners: worst peak 28.7 mV (ff_cold), back
       within 0.1 mV after at most 5.6 us (ss_hot).
   * - F3
     - At ss_cold, 3.0 V and out at 2.0 V the Rz gate's NMOS half is off and
       its PMOS half has lost about a volt to its body.
     - eats the fast range's margin where it is thinnest
     - The PMOS half is twice the NMOS half, 72 um against 36 um, sized by the
       script for a twentieth of the kept Rz there.
     - ``fast_openloop`` at ss_cold, 10 pF, 2.0 V with the real gate: 60.6 deg.
       An earlier cut with the Rz gate at 52 um against 26 um and a smaller
       driver gate switch read 58.4 deg there.
   * - F4
     - The plan's ideal run covered its chosen sizes at three corners only.
     - the best figure of fast_ugf was wrong
     - Every candidate recorded is run at all five corners.
     - ``doc/attempts/fast_loop_4.txt`` to ``_6.txt``, each at five corners.
   * - G1
     - The lvlshift bench averaged the static current only while every
       shifter held the reset word, where a leaking hold draws nothing.
     - a leaking shifter in the trimmed part goes unseen
     - The static current is also averaged in a trimmed word (0b010110 with
       fast set) and its complement, and the largest is the figure.
     - ``lvlshift`` at five corners: 0.35 to 1.06 uA, against 2.
   * - G2
     - range_change_held checked the sections only in buffer mode, where the
       PMOS halves of the holds work alone.
     - a floating node in comparator mode goes unseen
     - A comparator-mode stay at each rail in the normal range, with the same
       check at its end, folded into held_ok.
     - ``range_change``: at tt out reached 3.28 V and 0.14 uV, and the sink's
       source and the added gate sat where they are held. On a copy with the
       NMOS halves gated by the wrong phase the first cut's source stayed
       1.07 V above out at vss and held_ok read 0.
   * - G3
     - fast_step printed but did not judge its final value's drift, so a slow
       tail passed fast_settle.
     - a slow settling tail passes
     - The post script refuses a run whose final value drifts more than 10 uV
       over its last microsecond.
     - ``tests/test_fast_step.py``: a 0.3 mV tail with a 20 us time constant
       fails on either edge. ``fast_step`` at five corners: settled within
       0.49 us, the drift under 1 uV.
   * - G4
     - The decision bench wired the core in buffer-mode steering although
       the row times the comparator, and a reorder of a cell's ports that
       keeps their count passed unseen.
     - decision_wait judged a circuit that no part has
     - The core is in comparator steering, with named nets, and
       ``tests/test_deck_ports.py`` checks that a net named after one of a
       subcircuit's ports reaches that port in every deck and cell.
     - ``decision`` at tt: 1665.9 us (1666.1 before). The test found no
       mismatch, and fails on cases with two named ports swapped, a wrong
       node count and a missing subcircuit.
