.. ------------------------------------------------------------------------------
.. design_review.rst  CUEVA plan review findings and their cover
.. ------------------------------------------------------------------------------

=========================
CUEVA design review table
=========================

1. Plan review
==============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each finding below was worked as a concrete case,
the plan was fixed, and no limit was eased. The last column names the test or
run that covers the finding. A bench that is not built yet is marked so, and
its part stands in the pending list (``signoff/pending``). The figures in the
covers come from the clean-clone CI run named in the README, unless a record
in ``runs/`` is named.

The findings and their cover are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The ladder preset vctrl through R, so C1 charged in 1.6 us (2.3 us at
       ss) and lock took 12.3 to 12.8 us at ss. A shorter wait left vctrl
       moving during the gain counts, which then read 32% low.
     - serious
     - Transistor switches drive both vctrl and the R-C1 node from ladder taps
       of 1 kOhm or less, and the ladder is powered only during calibration.
     - Bench ``preset`` (row preset_settle, every corner). Bench ``model``
       runs the logic with the model from cold start on every channel at
       each corner (row lock_time): 8.24 us on the worst channel at tt, ss
       and ff, against 10 us. The logic bench's 33 cold starts on the fits
       of tt, ss and ff all lock at 8.21 to 8.24 us.
   * - DR2
     - 16 binary bands gave an 11 to 19% step at code 0, so a count error of
       1/32 could keep a band that can't reach the target, a 4-step search
       never measured code 0, and a 10% temperature drift could rail vctrl.
     - serious
     - 32 bands of about 40% span, a step rule that includes the count error,
       asymmetry and drift, 64-cycle search counts, and up to two band moves.
     - Tuning bench: step over span of every code at each corner, held by the
       project row step_margin (least margin 6.61% at tt and 3.74% at ss at
       code 3, 4.27% at ff at code 0). Logic bench: case band_span_edge puts
       the target 0.48 S below the centre of band 10 at tt, and the logic
       ends in band 13, whose counts keep 10% margin at both ends, and locks
       with vctrl from 0.47 to 0.50 vdd. The four temperature cases
       calibrate on one end's fits and run on the other's with vctrl from
       0.34 to 0.64 vdd.
       Every cold start keeps vctrl inside the window. Case band_centre (the
       target 0.48 of a step below a centre) passes on the fits of the
       scaled ring; 64-cycle counts resolve only about 0.15 of a step.
   * - DR3
     - The range budget was set at tt, which left code 0 near 4.5 to 4.8 GHz at
       ss and too little margin at ff for the low end.
     - serious
     - Range budget set at the corners: code 0 above 5.5 GHz at ss, code 31
       below 2.25 GHz at ff.
     - Tuning bench (rows range_low and range_high): code 0 at 0.75 vdd runs
       at 8.12 GHz at ss, and code 31 at 0.25 vdd at 2.14 GHz at ff. The
       same with doubled wire loads is recorded in ``runs/wires/`` for the
       ring before its scaling and waits for its rerun.
   * - DR4
     - The ring reaches 5.3 to 6.1 GHz at tt during search and acquisition, so
       the counter sees about 3 GHz. Dropped counts raise the trim code and
       pin the closed loop at the rail.
     - serious
     - Converter, prescaler and counter rated to the ring's top frequency, and
       trim fails on a difference of 0 or less or a code outside 1 to 31.
     - Div bench at every corner: every valid (P, S) at the lowest channel,
       at the 5 GHz channel and at the ring's top (20.6 GHz at ff), and
       every other channel at its own ratio, 0 errors in 42 cases. Logic
       bench case divider_drops: with the model's divider dropping pulses
       above 2.84 GHz every gain pair gives C7 - C3 of 0 or less (down to
       -29) and calibration ends in its fail state.
   * - DR5
     - The lock detector closed its windows on the reference edge that the
       feedback edges sit on, so counts read 31, 32 or 33.
     - serious
     - Feedback count sampled on the falling reference edge, half a period
       from the feedback edges at lock (the detector itself is now that of
       T1).
     - Logic bench: feedback aligned to the reference with seeded ±5 ps
       jitter locks 1028 cycles after release with no loss in 1002 cycles.
       A 1% frequency error after lock is reported as loss 53 cycles later.
   * - DR6
     - A calibration that can't succeed went unseen and relocked forever, and
       P=10 with S=1 (N=21) was accepted.
     - serious
     - Fail state with the PFD in reset, three relock tries, and registers that
       refuse a ratio outside 10 to 20.
     - Logic bench: 1% beyond the top (11.6 GHz) and the bottom (2.27 GHz)
       of the range ends in the fail state after three tries with en low,
       and 1% inside each end locks. Writes of P=4, P=11 and P=10 with
       S=1 are refused with pslverr and ratio_error, and RATIO keeps 10.
   * - DR7
     - A stopped reference left DN asserted, railed vctrl and kept lock set.
     - serious
     - A feedback-domain reference watch clears lock and holds the PFD in reset.
     - Logic bench case reference_stop: with the reference stopped for 1 us
       while locked, lock drops 7 feedback edges after the first missing
       reference edge, vctrl stays from 0.36 to 0.53 vdd, and the loop
       recalibrates and relocks.
   * - DR8
     - A DC-coupled converter with 14 to 20 mV offset against a 0.3 V ring
       swing gives a 3-sigma duty error of 4.5 to 6.4%.
     - serious
     - The converter cancels its own offsets with AC coupling into self-biased
       inverters.
     - D2S bench at 5 GHz, 30 seeds of threshold mismatch on the converter
       and every ring stage (T4), at every corner: duty from 47.46% (ss) to
       52.54% (ss) against 46 to 54%, sigma 0.65 to 0.85%.
   * - DR9
     - The transistor loop at 32 min/us could not show lock in its budget.
     - serious
     - Presets from a short open-loop transistor run, the reference aligned to
       the first feedback edge plus 100 ps, lock judged on the phase error,
       and the two-run form for a corner over 30 minutes.
     - Loop bench at every corner. With the band plates held (L1) the whole
       transistor run ends at lock, 12 reference cycles within ±2 ps of
       their mean (T12), at 0.11 to 0.14 us simulated, and the whole bench
       prints 11.5 to 15.4 CPU minutes a corner, so the bench runs it whole
       under signoff. It prints each run's
       simulated length and CPU time and the starting frequency error.
       ``make loop-whole`` records the transistor run alone in ``runs/``.
   * - DR10
     - 256-cycle counts at ±0.125 vdd gave about 21 counts, so one count moved
       the loop gain by 10%.
     - minor
     - Counts at 0.3 and 0.7 vdd give about 40 counts, and the bandwidth budget
       is 6.2 to 10.6 MHz.
     - Model bench at ff: bandwidth 5.32 to 13.25 MHz and peaking 1.23 dB at
       every trim code that a count one edge either way can give (15 to
       21). Logic bench cases with +2 and -2 edges in C7: trim 14 and 16
       against 15, a loop gain of 0.93 and 1.07 of the uninjected run, and
       both lock.
   * - DR11
     - Bandwidth and peaking were judged only in each channel's usual band.
     - minor
     - Rows judge every channel in each band that can serve it.
     - Model bench: every channel in every band that passes the margin check,
       at every reachable trim code, 98 channel, band and code rows at tt,
       67 at ss and 136 at ff, with the bandwidth from 5.32 MHz (ff) to
       13.25 MHz (ff) and peaking at most 1.23 dB (ff).

2. Second review of the plan
============================

A second reading of the plan and the specification gave three more cases. They
are listed in the following table with their state in this design.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A five-step binary search can stop a whole step from the target, and
       pump_trim accepts any target inside the window's ends. Calibrated cold
       at 0.73 vdd, the ring slows 10% when hot and needs about 0.85 vdd,
       outside the window.
     - serious
     - Keep the nearer of the two codes that bracket the target, and prefer a
       neighbouring band when less than 10% frequency margin remains.
     - Logic bench: the ring drifted +10% and -10% after lock on the channel
       nearest a window end (N=11 at tt) holds lock with vctrl from 0.42 to
       0.62 vdd, and bands chosen at one temperature end hold lock at the
       other (ss at -20 and 125 °C, ff at -20 and 125 °C).
   * - R2
     - No row gates the divider's count, and divide-by-3 never runs in a gated
       transistor test, so a slow mc path at ss (N=19 counted as 18) would
       lock at the wrong frequency with every row passing.
     - serious
     - A project row holds the div bench's errors to 0 at every corner over
       every (P, S) at its channel frequency and at the ring's top frequency.
     - Div bench, project row div_errors at 0 at every corner.
   * - R3
     - Cycle slips during acquisition leave the cumulative count difference at
       -2 although the loop has locked, so lock is never declared and the
       sequencer ends in its fail state.
     - serious
     - Until lock is declared, any cycle without exactly one feedback edge
       starts the 1024-cycle run again, so a slip during acquisition only
       delays lock (T1).
     - Logic bench: the feedback phase at release swept over eight points of
       a reference period at a -14.2% starting error (the band at the limit
       of its high-end margin) locks in every case, one cycle slip
       included.

3. Review of the first loop
===========================

The first closed loop was read as a designer would read it, with five short
open-loop runs of replica, ring and converter beside it. The findings are
listed in the following table with the fix made and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The band capacitors' bottom plates floated while their switch was off
       and charged over about 100 ns, which slowed the ring by 0.18%. The
       whole transistor loop at tt was still 17 ps off after 0.4 us.
     - serious
     - Every off plate is held at the inverted bit through a resistor scaled
       to its capacitor (500 kOhm for the smallest, about 9 ns for each), from
       five small inverters in the ring.
     - Tuning bench, project row ring_drift (±0.03%): -0.0002% at tt,
       +0.0003% at ss, +0.0013% at ff. ``make loop-whole`` at tt, ss and ff,
       recorded in ``runs/``: locked at 0.062, 0.094 and 0.074 us about static
       offsets of +14.0, +2.6 and +16.3 ps (T12).
   * - L2
     - The two-run form can't see a slow effect in the ring or the dividers,
       since its ring is fitted to 8 ns runs and its transistor part lasts
       40 ns.
     - serious
     - Where the whole transistor run shows lock and 20 held cycles within
       30 minutes of CPU, that corner's lock rows use it.
     - Loop bench at every corner: the model's phase step from the same
       presets gives the settling (model_settle_us), and the whole transistor
       run is used where the model puts lock (12 cycles within ±2 ps of their
       mean) within 0.4 us. The bench prints the form, the simulated length and the CPU
       time. With one step for search and loop, model and transistors agree
       within 0.7 to 6.7% of the step, and the transistor run ends once its
       own lock is shown.
   * - L3
     - The dividers must count at the ring's top frequency, 17.7 GHz at ff
       (code 0, vctrl at vdd), or the loop sees a slow ring and rails vctrl.
     - serious
     - The converter, prescaler and counter count at the ring's top as they
       are (20.6 GHz at ff), so neither was changed.
     - Div bench, project rows div_errors (0) and div_cases (42) at every
       corner, with every valid (P, S) at the lowest channel, the 5 GHz
       channel and the top, and every other channel at its own ratio. The
       d2s bench's row d2s_top checks the converter there.
   * - L4
     - No run showed the pump's net charge against the phase offset near
       zero, so a dead zone or a gain step there would go unseen.
     - minor
     - The pump bench sweeps the offset of ref against fb from -50 to +50 ps
       at the locked vctrl and trimmed code.
     - Pump bench, project row pump_gain_zero (0.8 to 1.25): the gain over
       ±5 ps is 1.064 to 1.079 times that over ±50 ps at tt, ss and ff, with
       no dead zone.
   * - L5
     - Several notes cited scratch decks outside the repository.
     - minor
     - Each note now names the bench or make target that shows the failure,
       or says that its deck was not kept.
     - The notes in ``doc/notes/``, read one by one.

4. Review of the third landing
==============================

The corners, model and logic landings were read again as a designer would
read them. The findings are listed in the following table with the fix made
and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The lock detector declared lock while the count difference stayed
       within ±1 for 128 cycles, so any frequency error below 1.56% was
       declared locked, and one slipped cycle after lock went unreported.
       With OVERRIDE trim 0 the loop is open, and since lock cleared the
       tries, fail never rose.
     - serious
     - Lock after 1024 consecutive cycles of exactly one feedback edge, which
       no error of 1/1024 (0.098%) or more can give, and loss at the first
       cycle after lock without exactly one edge. Tries are cleared once lock
       has held 2048 cycles, and a trim override of 0 is refused with
       pslverr (note "Lock detector accepted an open loop").
     - Logic bench: feedback 1%, 0.2% and 0.1% off in either direction
       whenever the loop is released never locks and ends in FAIL after
       three tries (open cases), an added and a removed feedback edge after
       lock are reported as loss 3.4 and 3.0 cycles later (slip cases), and
       OVERRIDE trim 0 is refused while locked with no restart
       (refused_trim0). Cold starts lock at 8.21 to 8.28 us at tt, ss and ff.
   * - T2
     - Bandwidth was judged only at the code that the trim rule gives from
       floor counts, though the logic reads each count one edge either way.
       At ff, N = 19 in band 14, one edge more gave 4.99 MHz, under the 5 MHz
       of bandwidth_low.
     - serious
     - The model bench judges bandwidth and peaking at every trim code that a
       count one edge above or below the fit's can give, for every channel in
       every band that can serve it, and the trim constant is 760 in place of
       665 in the RTL, the linear model, the pump and loop benches and the
       logic document. The logic bench compares the logic's counts with the
       fit's, within one edge, on every cold start.
     - Model bench (clean-clone CI run on 2cb990b): bandwidth 5.96 to 11.56
       MHz at tt, 8.03 to 12.13 at ss and 5.32 to 13.25 at ff, peaking at
       most 0.82, 0.52 and 1.23 dB, no trim failure. Model bench at the four
       crossings (make fits, records in runs/fits/): 6.63 to 14.75 MHz, at
       most 0.95 dB. Logic bench: the temperature cases print both figures
       for every channel, and bandwidth_ff-hot-low_to_ff stays a listed miss
       at 4.16 MHz and 1.50 dB (note "Bandwidth falls below 5 MHz after a
       change from ff-hot-low to ff").
   * - T3
     - The jitter estimate missed 5 ps at ss (5.23 ps), mostly from the ring's
       own devices, while the power row used 2.3 of its 12 mW, and the budget
       ran in one band though the ss channel lies on a band boundary.
     - serious
     - The ring is scaled by 3 (every fin of the delay cells and band switches
       and every band capacitor times 3, plate resistors over 3), with the
       replica's vbn copy, half cell and amplifier, and the budget runs in
       every band that the logic can choose for the 5 GHz channel (note
       "Jitter above 5 ps at ss, set by the ring's own devices").
     - Model bench (clean-clone CI run on 2cb990b): jitter 3.09 ps at tt
       (band 7 of 7 and 8), 3.49 ps at ss (band 4) and 2.61 ps at ff (band
       14 of 14 and 15), so the 4 ps stretch row is also met. Loop bench:
       power 6.13 mW at tt. make fits at the crossings: 2.46 to 3.68 ps, the
       largest at ff with passives +20% in band 8.
   * - T4
     - The converter's duty under mismatch drew offsets for the converter and
       the ring's last stage only, though every stage's delay sets the high
       time at the ring's output.
     - serious
     - Every ring stage calls its own copy of the delay cell with its own
       offsets in each of the 30 seeds, beside the converter's devices, at
       the same sigma of 10 mV. The converter was not changed.
     - D2s bench with 50 devices mismatched a seed (clean-clone CI run on
       2cb990b): duty_low 48.06% (tt), 47.46% (ss) and 48.41% (ff),
       duty_high 52.38%, 52.54% and 52.30%, against 46 to 54%, sigma 0.65 to
       0.85%. At the four crossings (make crossings): 47.49 to 52.67%.
   * - T5
     - Benches loaded a block with a capacitor where the next stage belongs:
       the pump bench's ring with 0.8 fF a side, its spur run without the
       ring's gates on vbn and vbp, and the preset bench's vctrl with 0.2 fF.
     - minor
     - The pump bench's ring drives the converter, the spine and the
       prescaler, and its spur run keeps the ring's gates on vbn and vbp. The
       preset bench loads vctrl with the idle pump (trim 16) and the
       replica's input.
     - Pump and preset benches (clean-clone CI run on 2cb990b): spur -98.4,
       -101.6 and -103.7 dBc, pump_gain_zero 1.067, 1.064 and 1.079,
       pump_calibration 0 channels, preset_settle 0.150, 0.226 and 0.092 us
       at tt, ss and ff.
   * - T6
     - The whole sign-off printed 168 to 230 CPU minutes, and a clean-clone
       CI run pinned to 2 cores took 91 of CI's 120 minutes before the flow,
       its fault and the 0.3 fF rows.
     - serious
     - Each bench is stepped by its own time constants and frequencies with a
       bound in ps, ends a run once its figure is settled by a count of
       cycles, and drops runs that only set a trial range. The div bench
       counts every ratio at the lowest channel, the 5 GHz channel and the
       ring's top and each other channel at its own ratio (42 cases), and
       the two circuit faults rerun one bench at tt on a row that repeats a
       specification row there (notes "Divider bench CPU time at the 4 ps step bound", "Preset and
       pump benches within their CPU time", "Tuning and converter benches
       over their CPU budget", "Model bench over its share of the sign-off
       time" and "Loop bench over its share of the CI's CPU time").
     - Clean-clone CI run on 2cb990b: 118.5 CPU minutes for every bench
       at tt, ss and ff and the three faults' reruns, of which tuning, pump
       and div 41.0, and 22.5 minutes of wall time on eight cores (the
       README's CPU table). The ff closed loop no longer stalls (note "Loop
       bench stall on node ref, and its CPU share"). The 110 and 35 minutes
       are not met and stand in the pending list (row sign-off-cpu), with
       the attempts in note "Sign-off CPU minutes against the 2-core
       budget".
   * - T7
     - Recorded runs and review covers quoted figures that the benches no
       longer made: the loop-whole records predated calibration by the logic,
       and several covers quoted older figures.
     - minor
     - The loop-whole records are rerun on the current deck, and every cover
       quotes the clean-clone CI run named in the README or a current
       record.
     - ``make loop-whole`` at tt, ss and ff (``runs/loop-whole-*.txt``),
       band 8, 4 and 15 as the loop bench calibrates them; the covers of
       this table.
   * - T8
     - The committed fits were tied to the block netlists only, and ``make
       fits`` wrote them after a run that ended with a non-zero status.
     - minor
     - Each fit records the checksums of the block netlists, of the
       measurement code that made it and of the kit's model files it used,
       and the logic bench refuses a fit on any difference. ``make fits``
       writes nothing when the model bench fails or leaves a figure out, and
       keeps a run whose rows are only missed.
     - Unit tests of ``model/fits.py``: a copy of the project with one
       measurement file changed refuses its fits and names the file, and
       writes after a failed bench, a missing figure or a garbled one are
       refused.
   * - T9
     - The reset test ran 400 reference cycles, so no state after SEARCH was
       reached under the unknown-output check.
     - minor
     - Two copies take their feedback from a behavioural oscillator that
       follows lvl and b, 1% off after release in one and on the reference
       in the other. The test runs until both have settled.
     - Reset test: the first copy reaches PRESET, SEARCH, GAIN, RELEASE,
       ACQUISITION and FAIL, the second the same states to LOCKED, the copy
       with the feedback held at 0 reaches FAIL, with no unknown output bit
       (rows reset and reset_states).
   * - T11
     - The loop bench stepped 50 steps a cycle of the output, 8 ps at the
       2.5 GHz channel, where a copy with N = 10 aborted at every corner with
       "Timestep too small".
     - minor
     - The step is the smaller of 50 steps a cycle and 4 ps, and ``make
       loop-whole`` takes the channel (``N=10``) (note "Loop bench at 2.5 GHz
       aborts with 'Timestep too small'").
     - ``make loop-whole N=10`` at tt, ss and ff (``runs/loop-whole-n10-*.txt``):
       locked at 0.063, 0.095 and 0.071 us in bands 17, 11 and 31, static
       offset +5.8, +1.6 and +9.8 ps, recorded on 2cb990b. At ss the logic
       keeps trim 17 where the rule gives 16, and at ff band 31 where the
       rule gives 30 (cal_agrees 0). The 5 GHz records beside them lock at
       0.062, 0.094 and 0.074 us.
   * - T12
     - The phase error of the locked loop ended at +8 to +9 ps against the
       ±10 ps in which the bench judged lock, so a little more offset would
       read as not locked while the loop holds.
     - minor
     - The loop bench prints the static phase offset (the mean error over
       the held cycles) and judges lock as 12 reference cycles within ±2 ps
       of that mean, for the transistors and the model alike (note "Lock
       judged about zero reads a held loop with an offset as unlocked"). The pump was measured at the
       locked vctrl and codes: its own zero-charge offset is +0.67, +2.45
       and +0.20 ps at tt, ss and ff, so the loop's larger offset does not
       come from unequal pump currents, and the pump was not changed (note
       "Static phase offset of the PFD and pump"). The larger offset is the
       loop's slow tail after the 100 ps step and the preset's start error,
       which decays with the pole just above the filter zero.
     - Loop bench (clean-clone CI run on 2cb990b): static offset +14.0,
       +2.6 and +16.3 ps at tt, ss and ff, against +14.1, +2.1 and +15.6 ps
       in the model's phase step from the same presets, which carries the
       same slow tail (note "Loop's static offset is the slow tail of the
       phase step"). Pump offset bench (``python3 benches/pump_offset.py --corner
       C``). Unit tests of the lock rule with settled, ringing, slipping,
       drifting, missing and garbled error sequences.
   * - T10
     - Some reasons beside devices were false for the numbers in the file, and
       the filter's R, C1 and C2, the pump's hold and compensation capacitors
       and the replica's bias capacitor had none.
     - minor
     - Each reason was mended to its measured figure: the converter's share
       of the gate load, the PFD's reset pulse (34 ps at ff, 43 at tt, 58 at
       ss), the filter's switch drivers, the prescaler's precharge at the
       20.3 GHz top at ff, the filter's zero and pole, the pump's hold and
       compensation capacitors, and the replica's vbn and vbp capacitors and
       the ring's devices after the scaling.
     - The netlists blocks/ring.sp, replica.sp, d2s.sp, pfd.sp, filter.sp,
       pump.sp and presc.sp, whose reasons quote the bench runs made when
       each block last changed. They were not read again against the
       figures of the clean-clone CI run.

5. Review of the design as built
================================

The landing with every row met was read again as a designer and as an
integrator would read it, with short open-loop runs of replica, ring,
converter and prescaler beside it (vdd stepped by 5% at the locked point, band
0 at the preset level). Each finding is listed in the following table with the
fix made, or with the pending row that holds it where the fix is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The ring followed its supply. With vctrl held at the 5 GHz channel's
       locked point, a 5% step of vdd moved the ring by 0.89 times the
       supply's share at tt, 0.64 at ss and 1.15 at ff, because the
       converter's fixed current came from a resistor to vss and the trip
       point from a divider of vdd. No row varied vdd.
     - serious
     - The replica carries a supply-independent reference (an amplifier
       holds I Rr at the Vgs of a diode), from which the fixed current and a
       swing reference that sits a fixed 0.18 V below vdd are copied, with
       cascodes under every PMOS source and a vbp pole capacitor split
       between the rails (note "Ring frequency following the supply"). The
       datasheet states the supply noise for which the figures hold.
     - Tuning bench, project rows supply_sensitivity (0.07 at most),
       spur_supply (-30 dBc) and spur_supply_1mv (-50 dBc), every corner.
       Model bench, rows jitter_supply (1 ps) and supply_step (40 ps).
       ``make loop-whole CORNER=tt SUPPLY_STEP=0.02``
       (``runs/loop-whole-step-tt.txt``). Figures in the README.
   * - V2
     - The spine is overclocked and ungated at every start and relock (band
       0 at 0.5 vdd gives 10.5 GHz at tt and 16.4 GHz at ff), and no
       clock-valid output exists.
     - serious
     - The logic starts in the slowest band and holds a gate enable (CUEVA
       logic, section 5). The gate in transistors and the power-down
       of ring, replica and pump are not built yet.
     - Logic bench, rows spine_overclock and spine_overclock_slips on the
       model's gate. Pending row review-V2.
   * - V3
     - With the 1024-cycle lock count a cold start that moves the band once
       locks 9.95 to 9.99 us after reset, so a second move can't fit.
     - serious
     - Lock is declared after 64 cycles with the PFD's window output win
       high, and the PFD measures the edge difference against a window of
       70 to 110 ps in transistors (CUEVA logic, section 4).
     - Logic bench, cases moves_FIT and row lock_on_top. Model bench, rows
       lock_time, pfd_window_early and pfd_window_late.
   * - V4
     - The IP can't be integrated from its documents (power-up sequence,
       hookup, reference requirements, pin capacitance, asynchronous
       outputs), and ``make plots`` fails on a fresh clone.
     - serious
     - Not built yet.
     - Pending row review-V4.
   * - V5
     - A fractional-N mode can't run through the loop as it stands, since a
       modulator's quantization alone adds 2.2 to 7.8 ps.
     - serious
     - Not built yet.
     - Pending row review-V5.
   * - V6
     - The loop model took the pump current at 0.5 vdd, while the channels
       lock between 0.30 and 0.63 vdd.
     - minor
     - The model bench sweeps the pump per code from 0.25 to 0.75 vdd, and
       the linear model, the jitter budget and the SystemVerilog pump take it
       at each row's locked vctrl (note "Pump current at the locked
       vctrl"). The converter's second band and the retuning of each seed to
       5.0 GHz are left out for their CPU.
     - Model bench, rows bandwidth_low, bandwidth_high and peaking
       unchanged, with pump_shift_pct printed.
   * - V7
     - The sign-off printed 166 CPU minutes in a clean-clone run, which took
       95.5 of CI's 120 minutes pinned to 2 cores, and every new row adds to
       it.
     - serious
     - The whole sign-off stays within 180 CPU minutes in a clean-clone run
       on 8 cores. The supply runs ride on the tuning bench's drift run and
       the model bench's jitter band.
     - The clean-clone CI run's CPU minutes per bench, in the README.
   * - W1
     - A sensitivity of 0.1 gives about 52 ps of peak time error for a
       20 mV step, and steps of ±5% at ss and ff leave the supply range.
     - serious
     - Static sensitivity 0.07 at most, the step judged by its peak time
       error from the measured transfer, steps tt ±5%, ss +5% and ff -5%.
     - Tuning bench, row supply_sensitivity. Model bench, row supply_step.
   * - W2
     - One slipped edge drives the pump for 4 ns and moves the ring by 6.5
       to 10.9% before the logic reacts.
     - serious
     - Not built yet.
     - Pending row review-V2.
   * - W3
     - A sign-LMS calibration decided at zero time difference stalls below
       the pump's charge-null offset.
     - serious
     - Not built yet.
     - Pending row review-V5.
   * - W4
     - A third-order modulator needs P from 3 to 12, which would undo the
       refused-write checks.
     - serious
     - Not built yet.
     - Pending row review-V5.
   * - W5
     - The sign-off had about 4 CPU minutes of room, and the planned additions
       were estimated at 35 to 100.
     - serious
     - Each change names its CPU allowance, and the supply rows added runs
       to existing decks rather than new starts.
     - The clean-clone CI run's CPU minutes per bench, in the README.
   * - X1
     - The lock detector read a window output that no block of the analog
       top drove, so with win tied low the controller never declared lock
       and parked in FAIL with the PFD held in reset.
     - serious
     - The PFD drives win and late from transistors.
     - Logic bench, row lock_on_top.
   * - X2
     - After power-up the replica's reference stayed at zero current for up
       to 1.87 ms (ss at -20 °C), since every start-up path ran through
       cascodes that x biases, so the ring was dead.
     - serious
     - Timed sinks on vgp and vcas, and the bias filters bypassed while the
       bias starts.
     - Start-up bench, row bias_start.
