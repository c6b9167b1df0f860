# CUEVA benches

The benches run under `signoff run signoff/cueva.toml` at tt, ss and ff. Those built so far are
described first. Those not built yet are listed in `signoff/pending`, and the rules that they must
follow are given here.

## 1. Built

The built benches are given in the following table.

| Bench | Cells | Figures |
|---|---|---|
| logic | none, runs the RTL with the model on committed fits | failures, listed_misses, cases, lock_us_max, spine_overclock_pct, cpu_min |
| reset | none, runs the RTL | unknowns, state_errors, gate_errors, cpu_min |
| flow | none, runs the logic through the stock OpenROAD flow | violations, antenna_violations, setup_slack_ns, hold_slack_ns, setup and hold slack of each corner, slew_violations, capacitance_violations, constraint_warnings, cells, cpu_min |
| loop | all eight leaves | form, locked, lock_us, static_offset_ps, power_mw, step_err_pct, step_err_cycle, model_settle_us, model_held_us, model_static_offset_ps, model_fit_offset_pct, first_error_ps, last_error_ps, sim_us, loop_retries, loop_cpu_min, open_cpu_min, measure_cpu_min, start_err_pct, band, trim, gain_count_low, gain_count_high, vctrl_v, kvco_ghz_v, count_ok, cpu_min |
| model | all eight leaves | bw_min_mhz, bw_max_mhz, peaking_db (each with its channel, band and code), pump_shift_pct, rows, trim_failures, jitter_ps with its band and sources, jitter_devices_ps, jitter_supply_ps, jitter_bN_ps of each band, supply_step_ps and supply_sensitivity with their bands, supply_bN_* of each band, supply_cpu_min, trim and band range, block figures, lock_us, lock_n, lock_failures, lock_band_mismatch, lock_unjudged, blocks_cpu_min, cpu_min |
| preset | filter | preset_us, preset_err_pct |
| startup | replica | bias_us, settle_us, each case's times, stalled_runs, cpu_min |
| tuning | replica, ring, d2s | f_low_ghz, f_high_ghz, f_top_ghz, overlap_pct, step_span_max, step_margin_pct, drift_pct, settle_pct, supply_sensitivity (signed, with its step), supply_settle_ns, supply_creep_pct, spur_supply_dbc, spur_supply_1mv_dbc, retries, cpu_min |
| d2s | replica, ring, d2s, presc | duty_low_pct, duty_high_pct, duty_mean_pct, duty_sigma_pct, start_diff_pct, mismatch_*, top_ghz, top_count_ok, cpu_min |
| pump | pfd, pump, filter, replica, ring | spur_dbc, spur_channel, spur_window_dbc, unit_ua, gain_zero_ratio, charge_fc_*, cal_failures, band_N*, trim_N*, cpu_min |

### 1.1 Loop

The loop bench (`model/cueva_model.py loop`, which takes its transistor runs from `benches/loop.py`) first runs the replica, ring and converter open loop with vctrl
held by a source, and calibrates the 5 GHz channel (N = 20) with the logic itself. The RTL runs
with the SystemVerilog loop model in Icarus up to its release, on a ring fitted through the
transistor points measured so far (one point a constant, two a line, three a quadratic in vctrl)
and on the pump, PFD, divider, filter and preset of the bench's own block runs. The divider is
tried from 1.3 times the ring's top frequency down. That top comes from one 8 ns open-loop run of
band 0 at 0.75 vdd with a 2 ps step, because a run of every level of band 0 would only set that
range. Each logic run measures on transistors only its first count window on a point not measured yet,
with the other new points of that band (the gain pair), and the run is repeated until a run counts
measured points alone (12 reruns at most). Its band and
trim code are the loop's.
The rules of the logic (CUEVA logic, sections 2 and 3), applied to whole counts of the same
transistor points, give the expected band and code, printed beside them with cal_agrees. A
secant search on vctrl brings the
frequency within 0.05% of 5.0 GHz. Each search run lasts 8 ns and is measured from 5 ns, after the
replica and the converter's self-bias have settled. A 16 ns run with the prescaler and counter
checks the count of 20 (count_ok), corrects vctrl from its own frequency up to twice, and gives the
starting frequency error (start_err_pct).

Every closed-loop run starts from a DC operating point with vctrl and the R-C1 node preset by
`.ic`, a 50 mV kick on the ring's last stage, and the clock net and the prescaler's two dynamic
nodes held at a valid state. The replica's reference loop is held at its own levels, read from a
short operating point of the replica alone (`measure.reference_start`), since with the other nodes
held the solver finds no operating point without them. The div bench starts its runs the same way.
The reference is a 250 MHz pulse with 20 ps edges through 200 ohm
into 20 fF at the pin, and en rises at 6 ns through the same driver. The 20 fF give the pin a time
constant of one 4 ps step, because a pin of about 0.07 ps rang under the trapezoidal rule and
stalled the closed loop at ff after a resume (note "Loop bench stall on node ref, and its CPU share"). A run with the PFD held in reset finds the first feedback edge after 6.3 ns,
and the reference is placed 100 ps after it. That run ends one feedback period and 1 ns after
6.3 ns, since the edge it looks for lies within that period. The phase error is the feedback edge
less the nearest reference edge at the PFD's pins.

The bench then measures what the model needs for that band at the same corner (section 1.7, for one
band only) and runs the model's phase step in Icarus from the same presets: the same band, pump
code and vctrl on both filter nodes, with the reference 100 ps after the first feedback edge. The
band's fit is moved by a constant so that it runs at the frequency of the open-loop check run at
the preset (model_fit_offset_pct), because a starting offset of 0.2% alone moves the phase by tens
of picoseconds. The model is judged by the lock rule below. model_settle_us is its time from the
step to lock and model_static_offset_ps its static offset. model_held_us is the end of its first
window that shows lock, counted from the transistor run's first feedback edge.

Where model_held_us lies within 0.4 us (form 1), the bench runs the whole closed loop on
transistors. Every run of the bench, open loop and closed loop, steps at most a fiftieth of the
output period and at most 4 ps, so that the search and the closed loop see the same ring. Both
limits give 4 ps at 5 GHz. At 2.5 GHz a fiftieth of the period (8 ps) aborted with "Timestep too
small" at the replica's vref (note "Loop bench at 2.5 GHz aborts with Timestep too small"), so
every slower channel steps 4 ps. The closed-loop run pauses at checkpoints on a 1 V/s ramp source
(v(tick)), which adds no time point, and ends once the lock below is shown, or at 0.4 us. Each
checkpoint lies half a period after the first reference edge at which the errors so far still
allow lock to be shown. A paused run keeps the time points of an uninterrupted one up to the
pause, but not after it, and at ff the closed loop stalled with "Timestep too small" within 30 ns
of a resume. A loop that stalls is run again from the start with its checkpoints 0.3, then 0.7
periods after the reference edges (loop_retries), and the CPU time of every attempt is counted.

The loop is locked (locked) when each of the last 12 reference cycles lies within ±2 ps of their
mean. That mean is the static phase offset (static_offset_ps), and lock is judged about it and
not about zero. At the first lock the mean still lies on the loop's slow tail, made by the 100 ps
step and the preset's start frequency error and decaying with the pole just above the filter zero,
so at tt and ff it still moves by 0.1 to 0.2 ps a cycle (note "Loop's static offset is the slow
tail of the phase step"). The model's phase step (model_static_offset_ps) carries the same tail.
The circuit's own offset is the pump's zero-charge offset at the locked vctrl, at most 2.45 ps
(note "Static phase offset of the PFD and pump"). lock_us is the first cycle of the final run
within ±2 ps of the offset. A slip or ringing larger than the band within 12 cycles
is not called lock, and a steady drift passes only below 0.36 ps a cycle (2 × 2 ps over 11
cycles). power_mw is the supply current averaged over the last ten reference cycles, times vdd.

step_err_pct is the agreement of model and transistors. The phase errors of the two runs are taken
at the same reference cycle, counted from the step, over every cycle of the transistor run, and the
largest difference is given as a share of the 100 ps step (step_err_cycle is its cycle). Both runs
must start within 10 ps of -100 ps. The bench prints a line for each simulation that it starts,
with its simulated length and the CPU minutes so far, and cpu_min at the end, which counts every
ngspice and Icarus run of the bench.

The two-run form of the specification (form 2) serves where the model puts lock and the held cycles
beyond 0.4 us, so that the whole run would not fit in 30 minutes. Its ring and dividers are
stand-ins, so it gives no step_err_pct. `benches/loop.py --form two` runs it for diagnosis:

1. The settling run has every block on transistors except the ring, the prescaler and the counter,
   which are the behavioural stand-ins. The ring stand-in is fitted at that corner to the bench's
   own open-loop transistor runs of the chosen band: a least-squares slope of frequency against vbn,
   through the frequency of the 16 ns check run. It runs for 0.4 us at most and is judged by the
   lock rule above (settle_locked, settle_lock_us and settle_static_offset_ps).
2. The transistor run has every block on transistors and starts from the same presets and the same
   100 ps step. It runs for ten reference cycles, which must each hold 20 ring cycles between
   feedback edges (cycles_count_ok). vctrl, read just before the first and the last reference edge
   with the pump idle, must move with the sign that cancels the starting error, and the error must
   be smaller at the end than at the start (cycles_correction_ok). power_mw is the supply current
   averaged over these ten cycles, times vdd.

In that form locked is 1 when settle_locked, cycles_count_ok and cycles_correction_ok are all 1.
`make loop-whole` runs the whole form outside signoff and records its figures in `runs/`, the 5 GHz
channel by default and another with N (`make loop-whole CORNER=tt N=10` records the 2.5 GHz channel
in `runs/loop-whole-n10-tt.txt`). Those records feed no sign-off row. The bench exits non-zero when
any ngspice run fails or a waveform can't be measured.

The figures of the loop bench in the clean-clone CI run on 2cb990b are given in the following
table.

| Corner | locked | lock_us | static_offset_ps | band | trim | power_mw | step_err_pct | sim_us | loop_retries | cpu_min |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0.062 | 14.0 | 8 | 15 | 6.13 | 1.79 | 0.108 | 0 | 8.95 |
| ss | 1 | 0.094 | 2.6 | 4 | 16 | 4.50 | 6.99 | 0.140 | 0 | 9.70 |
| ff | 1 | 0.074 | 16.3 | 15 | 17 | 8.24 | 1.07 | 0.120 | 0 | 9.62 |

The records of `make loop-whole` on 2cb990b are given in the following table
(runs/loop-whole-CORNER.txt and runs/loop-whole-n10-CORNER.txt).

| Channel | Corner | locked | lock_us | static_offset_ps | band | trim | power_mw | sim_us | cpu_min |
|---|---|---|---|---|---|---|---|---|---|
| 5 GHz (N = 20) | tt | 1 | 0.062 | 14.0 | 8 | 15 | 6.13 | 0.108 | 10.66 |
| 5 GHz (N = 20) | ss | 1 | 0.094 | 2.6 | 4 | 16 | 4.50 | 0.140 | 12.05 |
| 5 GHz (N = 20) | ff | 1 | 0.074 | 16.3 | 15 | 17 | 8.24 | 0.120 | 11.78 |
| 2.5 GHz (N = 10) | tt | 1 | 0.063 | 5.8 | 17 | 15 | 5.53 | 0.109 | 9.67 |
| 2.5 GHz (N = 10) | ss | 1 | 0.095 | 1.6 | 11 | 17 | 4.48 | 0.141 | 11.31 |
| 2.5 GHz (N = 10) | ff | 1 | 0.071 | 9.8 | 31 | 17 | 8.30 | 0.117 | 10.83 |

No closed loop stalled in these runs (loop_retries 0). At 2.5 GHz the logic's code differs from
the calibration rule at ss and ff (cal_agrees 0, note "Loop bench at 2.5 GHz aborts with Timestep
too small").

The whole form can also step the supply once lock is held (`--supply-step`, in volts).
`make loop-whole CORNER=tt SUPPLY_STEP=0.02` runs it and records it in `runs/loop-whole-step-tt.txt`.
The deck's vdd source, which feeds every block, is then a flat PWL. At the checkpoint that shows
lock, an `alter` of that PWL in the paused ngspice sets a ramp of the given size over 1 ns, which
begins 1 ns after the next reference edge and so lies between the PFD's pulses. The step is set
there because the lock time is known only at that checkpoint, and a deck written with the step in
place would need a second run from the start. The altered PWL adds no breakpoint, so the ramp's
corners fall within one 4 ps step of their times. The bench reads v(vdd) before the ramp and at the
end, and fails if either lies more than 0.1 mV from its set value. The run goes on for 40 reference
cycles after the ramp's start. It is not ended at the first lock after the step, because the lock
rule also passes the broad extremum of the response, where the error moves by less than 0.36 ps a
cycle. locked, lock_us, static_offset_ps, last_error_ps and power_mw are those of the record up to
lock, as in the plain run, and the figures of the step are defined in the following table over the
reference edges after the ramp's start.

| Figure | Definition |
|---|---|
| step_peak_ps | phase error furthest from static_offset_ps, less static_offset_ps, with its sign (negative when the feedback edge is early); equal peaks go to the earlier edge |
| step_peak_ns | that reference edge, after the ramp's start |
| step_locked | the lock rule above on these edges alone, judged at the end of the run |
| step_lock_ns | first held cycle after the ramp's start, -1 without lock |
| step_offset_ps | mean error of the last 12 cycles, the settled offset where step_locked is 1 |
| step_cycles, step_vdd_v | count of these edges (40), and v(vdd) at the end |

The record at tt (`make loop-whole CORNER=tt SUPPLY_STEP=0.02`, `runs/loop-whole-step-tt.txt`,
on the blocks of 4c26eaa, with the PFD's window and the replica's start-up) is given in the
following table, beside the model bench's supply_step_ps at tt from the fit of the same blocks
(`make fits`, `runs/fits/tt.txt`).

| Corner | supply_step_mv | locked | static_offset_ps | step_peak_ps | step_peak_ns | step_locked | step_offset_ps | sim_us | cpu_min | model supply_step_ps |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 20 | 1 | 5.1 | +4.9 | 47 | 1 | 7.2 | 0.280 | 16.62 | 8.50 |

Up to the step this run gives the plain record's figures. The transistor loop holds lock through
the step (held again 79 ns after the ramp's start), with a peak of 4.9 ps against the model's
8.5 ps from the measured supply transfer. The record of the replica before the supply-independent
reference (25fd085, sensitivity 0.89) peaked at -519 ps and had not settled 40 cycles after the
step.

### 1.2 Preset

The preset bench (`benches/preset.py`) raises cal with lvl = 00 and both filter nodes at 0 V, then
again with both at vdd. vctrl carries its next stages as in the top level: the pump, idle at its
reset trim of 16 with both switches off, and the replica's input. preset_us is the slowest of the
four times to settle within 0.5% of vdd of the mid tap. The start-up budget allows 0.35 us, which is
the project row preset_settle.

Each run lasts 0.6 us with gear. The step is held to 5 ps for the first nanosecond by a corner of the
cal source every 5 ps, because coarser steps stalled the solver 70 to 110 ps into the run at every
corner (note "Preset and pump benches within their CPU time"). After that the step is bounded at
0.5 ns, which gives nine steps for the time constant of Rzero and C2 at the low spreads.

### 1.2a Start-up

The start-up bench (`benches/startup.py`) runs the replica with its top-level loads (vbn and vbp
with one wire load each) from supply ramps of 0 V to the corner's vdd in 1 ns, 100 ns and 10 us,
with vctrl ramped with vdd to 0.5 vdd, no initial condition and no shunt resistance. It runs each
ramp at the corner's temperature and at the other end of the temperature range (25, -20 and 125
C at tt). Each run lasts 10 us after vdd passes 0.665 V, the bottom of the supply range, from
which every time is counted. bias_us is the slowest time over the cases until x stays within 5% of
its operating point, and settle_us the slowest until vbn and vbp both stay within 1% of theirs.
The operating point is the DC solution at the final supply and 0.5 vdd, and it must put x between
0.2 and 0.4 V, above the zero-current state. A case that does not arrive within its run
gives 10 us, a lower bound that fails the row bias_start (4 us at most, so that the start and the
model's worst cold-start lock time stay inside the 10 us of the lock time).

ngspice stalls with "Timestep too small" on x near the start-up's trip at some step bounds, and no
single bound ran every case, so the bench runs with reltol 1e-4 and reruns a stalled case at the
next of six bounds. It prints the count as stalled_runs (note "Replica start-up from a supply
ramp").

### 1.3 Tuning

The tuning bench (`benches/tuning.py`) runs the replica, ring and converter open loop, with the
converter output loaded by the spine capacitance and vctrl driven by a source. Every band code has
its own run. vctrl starts at 0.25 vdd and is stepped to 0.5 vdd and 0.75 vdd by 0.2 ns ramps. Each
run starts balanced: every stage of the ring is set by `.ic` to the common voltage of op and on in an
operating point at the starting vctrl, and the second stage alone is pulled ±50 mV apart. The band
plates and the converter's self-bias then start near their running values, where a kick on op and
on would knock the self-bias by 30 mV and the plates by up to 0.25 V. The two operating points (the
starting vctrl of the codes and vdd) are runs of their own, and op and on must agree in them within
1 mV. A level settles for 1.6 time constants of the band plates' hold resistors (1.75 ns times
res_spread and cap_spread), or 2 ring cycles where that is longer, from the start and after each
ramp. The frequency is then taken from the rising zero crossings of op - on, over the whole cycles
of the next 4 cycles or 0.2 ns, whichever is longer, and a window must hold 3 whole cycles, so that
each half holds one for settle_pct.

Code 0 first runs alone at vctrl = vdd (f_top_ghz), with a step for 25 GHz, and bounds every other
frequency. The codes then run from 0 to 31. Code 0 has a maximum step of a fiftieth of the top
period. Each later code is expected at the ratio of the last two codes, level by level, and has a
maximum step of a fiftieth of the period 2% above that estimate at 0.75 vdd, and windows counted at
3% below it (code 1 is taken as 0.85 of code 0 for its windows). No step is above the
longer of 4 ps and a twentieth of the top period (4 ps at tt and ff, 6.0 ps at ss), since the
converter's edges stall the solver at longer steps (note "Tuning bench CPU time at the 4 ps step
bound"). A run faster than its step allows is repeated
at a step from its own frequencies, a run whose window holds too few whole cycles is repeated with
longer windows, and a run that stalls is repeated at 0.8 times the step, four attempts in all. A run
whose waveform ends short of its stop time with no error counts as a stall (note "Tuning runs that
stop early without an error"). retries counts each repeat. The per-code table is written to
`tuning.csv` in the run folder, and every run's step, CPU time and frequencies to `runs.csv`.

The figures are defined in the following table. f(k, x) is the frequency of code k at vctrl = x vdd,
and a band's range is [f(k, 0.25), f(k, 0.75)].

| Figure | Definition |
|---|---|
| f_low_ghz | f(31, 0.25) |
| f_high_ghz | f(0, 0.75) |
| f_top_ghz | f(0, 1.0), the rating that the dividers must meet (printed only) |
| overlap_pct | least overlap over the 31 pairs (k, k+1), see below |
| step_span_max | largest step(k) / S(k) over codes 0 to 30 |
| step_margin_pct | least S(k)/2 - 1/64 - A(k) - step(k) over codes 0 to 30, held above 0 by the band step rule (CUEVA Architecture, section 2) and the project row step_margin |
| drift_pct | ring frequency from 130 to 150 ns against 9 to 11 ns, less one, at fixed code and vctrl near 5 GHz, held within ±0.03% by the project row ring_drift |
| settle_pct | largest change of frequency between the two halves of any measurement window |
| supply_sensitivity | largest \|(df/f)/(dvdd/vdd)\| over the supply steps, with f and vdd taken before the step, held at 0.07 at most by the static budget (CUEVA Architecture, section 8) and the project row supply_sensitivity |
| supply_sensitivity_signed | the same step's figure with its sign, positive where the ring speeds up with vdd |
| supply_step_worst_v | vdd at the end of that step |
| supply_settle_ns | settling allowed after the ripple and after each supply ramp (printed only) |
| supply_creep_pct | largest change of frequency between the two halves of any supply window |
| spur_supply_dbc | sideband from 10 mV peak of ripple, 20 log10(β/2), held at -30 dBc at most by the project row spur_supply |
| spur_supply_1mv_dbc | the same from 1 mV peak, held at -50 dBc at most by the project row spur_supply_1mv |

The overlap of a pair is the length of the intersection of the two ranges divided by the narrower of
the two ranges. A pair is in order when code k+1 lies below code k at both ends of the window. A
pair out of order, or one whose ranges leave a gap, reads as minus the size of its intersection or
gap, so it can never count as overlap.

For every code k from 0 to 30, step(k) = f(k, 0.5) / f(k+1, 0.5) - 1, the span is
S(k) = (f(k, 0.75) - f(k, 0.25)) / f(k, 0.5), and the asymmetry is
A(k) = |(f(k, 0.75) - f(k, 0.5)) - (f(k, 0.5) - f(k, 0.25))| / (2 f(k, 0.5)). Note that S/2 - A is
the smaller half of the band over f(k, 0.5).

The drift run takes the code that the band search would choose for 5.0 GHz at 0.5 vdd (the slowest
code still reaching it, or the next slower one when that lies nearer) and the vctrl where the
parabola through that code's three points reaches 5.0 GHz. It then runs for 150 ns with 50 steps a
cycle from the operating point with op and on held 0.1 V apart, not from the balanced start, since
it measures the recovery from that start.

The drift run goes on past its late window with the supply program, at the same code, vctrl and
step (50 steps a cycle at 5.25 GHz). From 151 ns vdd carries ripple at the reference frequency,
10 mV peak for three ripple cycles and then 1 mV peak for three more. The ripple is drawn as a PWL of
40 points a cycle, and each level starts and ends at a zero of the sine. vdd is then stepped from the
corner's value by +5% and by -5%, each where it stays inside 0.665 to 0.735 V (tt takes both steps,
ss the step up and ff the step down), by a ramp of 1 ns, and is brought back by another ramp before
the next step. The frequency is taken over 2 ns before and after each step, each window opening
6 ns after the ripple or the last ramp ends. Every PWL point at the corner's vdd is written as the
vdd parameter itself, so up to 150 ns the deck, its time points and its waveform are exactly those
of the drift run alone, and drift_pct is unchanged. A run that stalls anywhere is repeated whole at
0.8 times the step.

The sensitivity of a step is (f_after / f_before - 1) / (vdd_after / vdd_before - 1), and the
worst step is the one of largest size. The sideband is taken from the rising zero crossings of
op - on over the last 2.25 ripple cycles of each level. The fit keeps the edges that sample whole
ripple cycles from the first edge (two), and fits edge k as a + T k + c sin(ωt_k) + d cos(ωt_k), with
ω = 2π f_ref. The line a + T k takes the phase and frequency. The peak phase deviation of the output
is β = 2π √(c² + d²) / T, and each sideband lies 20 log10(β/2) from the carrier. Fewer than two whole
ripple cycles, fewer than four edges a ripple cycle, or an edge interval off the mean period by half
or more fails the bench. On the drift run's own waveform at tt, with no ripple, the fit reads -86 to
-88 dBc.

The settling was measured on copies of the drift deck near each corner's locked point, with 20 ns
after each ramp. The sensitivity over a 2 ns window opening 6 ns after the ramp was within 0.0005
of that at 18 ns at tt, ss and ff, so 6 ns is allowed. supply_creep_pct shows whether another
replica settles within that allowance.

The ring settles after a step with time constants of 1 to 3 ns, from the band plates' resistors and
from the replica's vbp loop, which is slowest at ss. A level can therefore read up to about 0.3% low
at ss, where settle_pct is largest.

The rows with every local wire load doubled to 0.3 fF are given in the README's margins table,
which is generated from the sign-off's values and the records of `make wires`.

### 1.4 Converter

The converter bench (`benches/d2s.py`) drives the converter from the ring itself, at the band and
vctrl that a short open-loop search finds for 5.0 GHz, into the spine capacitance and the prescaler
with mc held low. For each of the seeds 1 to 30 it writes its own copy of the netlist in which every
device of the converter and of all four ring stages carries a threshold offset (`delvtrand`) drawn
from a normal distribution of sigma `sigma_vth`. Each stage calls its own copy of the delay cell, so
the four stages carry different offsets. The replica, the band bank and the prescaler carry none.
The same sigma is given to every device whatever its fins and length, which overstates the mismatch
of the ring's wide devices. The offsets are read back from ngspice and must match the draw, with no
two of the 50 devices of a seed sharing a value (mismatch_repeats). The nominal netlist settles
from the operating point for 7 time constants of the converter's self-bias (1.6 ns times res_spread
and cap_spread), and its last state starts every seed. Each seed settles for 3.5 of these time
constants at a step of a sixtieth of the period, and its duty is then measured over ten cycles at
a step of a hundredth of the period (2 ps at 5 GHz). duty_low_pct is the lower of the worst seed
and the mean less 3 sigma, and duty_high_pct the higher of the worst seed and the mean plus 3 sigma.
The seed furthest from 50% is run again from a cold operating point for 20 ns, and start_diff_pct
is the difference. That run settles at the coarser step up to 17.9 ns, and its duty is taken from
18 to 20 ns at the duty step. A last run holds the ring at code 0 with vctrl at vdd, where
top_count_ok is 1 when every prescaler cycle holds exactly two converter cycles.

### 1.5 Pump

The pump bench (`benches/pump.py`) first calibrates every channel from N = 10 to 20 on the ring, by
the band choice and trim rule of the logic (CUEVA logic, sections 2 and 3), with whole counts
taken from the ring's measured frequencies. The ring runs open loop through the replica with vctrl
from a source, and its output drives the converter, which carries the spine and the prescaler with mc
low. Each ring run is stepped at a fiftieth of the expected period and never above 4 ps, because the
converter's edges stall the solver at longer steps. A run that still stalls, as many do at ff, is
repeated at 0.8 of its step (ring_retries), and every later run of the corner starts from the step
that ran clean. Each level has its own run, which starts balanced: an operating point at that
vctrl gives the common voltage of op and on, every stage starts there by `.ic`, and only the second
stage is pulled ±50 mV apart, so that the band plates are not knocked. The level settles for 1.5 ns
and the frequency is taken over the next 1.2 ns (note "Pump bench ring runs from a balanced start"). The ring's gain at each channel's locked
vctrl comes from a parabola through the band's three points.

unit_ua is the pump's current for one code step, into vctrl held at 0.5 vdd. The charge sweep drives
the PFD from ref and fb sources through 200 ohm with 20 ps edges, and integrates the pump's net
charge per reference cycle at offsets from -50 to +50 ps, after two cycles at zero offset.
gain_zero_ratio is the slope over ±5 ps as a share of the slope over ±50 ps. A dead zone reads near
0. For each channel a search at -4, 0 and +4 ps from the first cycle finds the offset of zero net
charge, which the pump's leakage and mismatch set. The spur run then places fb there, with the filter
and replica free on vctrl at the channel's locked level. The replica's vbn and vbp drive the ring's gates in the
channel's band. The ring's outputs are tied together, so every stage rests at the replica's operating
point and the run needs no step of the ring's own. Vm is the amplitude of the reference-frequency
part of vctrl over two whole cycles after one, with the slow drift of the R-C1 node removed as a
line, and

    spur_dbc = 20 log10(Kvco Vm / (2 fref))

spur_dbc is the worst channel, and spur_window_dbc the worst of vctrl at 0.25, 0.5 and 0.75 vdd at
that channel's code and gain. cal_failures counts the channels that the rule could not calibrate.

Every clock corner of the PFD runs is a breakpoint, and `chgtol=1e-16` steps each pulse finely, so
the step bound mostly sets the sampling between the pulses. It is 20 ps in the charge runs, where a
coarser bound moves the net charge of a cycle by up to 1.5 aC, and 200 ps in the spur runs.

### 1.6 Divider

The div bench (`benches/div.py`) drives the prescaler and counter from the ring through the
converter, which also carries the spine. Two short survey runs pick band and vctrl for each channel
and measure the ring's top (code 0, vctrl at vdd). One transient per frequency then steps P and S
through its ratios in turn. The lowest channel (N = 10) runs all 11 valid ratios, because it holds
the prescaler's dynamic nodes longest, and so do the 5 GHz channel and the ring's top, which leave
the modulus control the least time. Each other channel runs its own ratio only. Every ratio is thus
counted at both ends of the counter's speed, in 42 cases. A channel run more than 4% off its
channel is run once more with that band's estimate scaled by the run's own frequency
(steered_channels).

The codes come from a small XSPICE state machine that advances on each falling feedback edge,
through bridges with 20 ps edges and 200 ohm, so a new code is loaded one counter cycle after it is
applied. The interval in which a code changes is never judged, and the interval that starts after
the code has settled must hold exactly N = 2P + S ring cycles. The next code arrives inside that
interval, since the counter reads it only at the end of the interval's first counter cycle, so one
interval is judged a ratio. The last ratio is held in a final state, and a flop sets done on the
rising feedback edge that ends its interval, which stops the run. An interval's count is the
difference of the interpolated ring-edge positions of its two feedback edges, rounded, because a
feedback edge can land within a picosecond of a ring edge. A count more than 0.4 cycle from a whole
number fails the bench.

The counter starts at a count of 3 through `.ic`, so the first feedback edge comes about three ring
cycles after the start. The ring runs at full swing from its first cycle, and the first window
opens two ring periods in. Each run takes 25 time points a ring cycle, and no step above 4 ps,
because Newton diverges at the prescaler's edges above about 5 ps (note "Divider runs abort with
Timestep too small"). The bound sets the step of every channel run, and the 25 points set it at the
ring's top. The surveys take 0.8 ps at the top, since 1.6 ps stalled at the vctrl edge at ff at 125 °C and 0.665 V, and 25 points a cycle of the fastest band after it.

div_errors counts the (frequency, P, S) cases with a wrong interval, and a ratio that the sequence
never reaches counts as an error, so cases is always 42. A case list that differs from those 42
fails the bench. A run that aborts on a too-small time step keeps the ratios that it finished, less
the interval it was cut off in, and reruns the rest at 0.8 of its step, twice at most. A run whose
operating point or first time point fails is rerun at the same step with 1e10 ohm, then 1e9 ohm,
from every node to ground (`rshunt`), because the prescaler's dynamic nodes are held only by
leakage when the clock is low (note "Divider bench operating point fails without a shunt
conductance"). The CPU time and time points of every run, reruns included, are written to
`div_runs.csv` in the run folder.

### 1.7 Model

The model bench (`model/cueva_model.py model`) measures the blocks at its corner and runs the
loop model. `model/blocks.py` runs the replica, ring and converter through every band at 0.25,
0.3, 0.5, 0.7 and 0.75 vdd (blocks of bands in one transient each) and fits each band with a
quartic in vctrl through the five points. The upper two levels run first. A band whose count at
0.7 vdd, extended by an eighth as the margin check does, stays below the 10% margin at N = 10 can
serve no channel, so it is not run at the lower levels and gets no fit. Its point at 0.7 vdd is
kept as the proof. Where the band's estimate from the block before, which runs high, is already out
of reach with 10% to spare, the band skips 0.75 vdd too, and the bench fails if its 0.7 vdd point
does not bear that out.

Each point of a ring run settles from its change and is then read over 3.5 cycles of its expected
frequency. A capacitor switched out below 0.7 vdd leaves its plate to charge through its holding
resistor, and the ring runs slow until it has (about 0.6% at 0.25 vdd per 10.5 fF switched out).
That step settles for 2.5 plate time constants when b0 or b1 is switched out and for 4.6 when a
larger bit is, where the time constant is 1.225 ns times res_spread and cap_spread of the corner.
Other band steps settle for 0.8 ns, level changes for 3 ns. Each run takes 50 steps a cycle of its
fastest expected point, at most 4 ps, and the lower levels take theirs from their own estimate
with 5% to spare.

The bench also measures the pump's up and down current per code with vctrl held at eleven levels
from 0.25 to 0.75 vdd, 0.05 vdd apart, and its leakage, the PFD's reset pulse for aligned inputs,
the dividers' delay and the highest listed input frequency at which they still count right, the
filter's R, C1 and C2 from an .ac run of the filter block, and the preset ladder's Thevenin level
and resistance. Each code and direction of the pump sweeps vctrl over all levels in one DC run.
Only the first point of a sweep needs gmin stepping, and the later ones start from the point
before, so the levels cost little more than one did (note "Pump current at the locked vctrl").

The PFD's lock window is measured on the PFD alone, driven through 200 ohm, with a synchroniser's
input on win and late. A coarse run places one pair of edges in each 0.6 ns slot, fb late and then
early by 40 to 160 ps in 20 ps steps, and then a lone fb edge and a lone ref edge, each after a
pair inside the window. A fine run sweeps each side's 20 ps bracket in 4 ps steps, in 0.5 ns
slots. The window of a side is the middle of its last bracket (the widest difference that set win
and the narrowest that left it low), and window_s, the narrower side, is the window of the model's
PFD. The run fails when a pair within 5 ps leaves win low, when win dips during a pair inside the
window or pulses high in a slot that ends low, when a side has no pair outside, when a pair inside
lies beyond one outside, when late gives the wrong sign for a pair 10 ps or more apart or for a
lone edge, or when win does not fall within 3 windows of a lone edge. The bench prints both sides
(pfd_window_early_ps, pfd_window_late_ps) and the later fall of win after a lone edge
(pfd_lone_ps). Both runs use
`chgtol=1e-15` and a 5 ps step bound. They cost 12 to 15 CPU seconds a corner, and the PFD's
window circuit adds about 3 s to the reset run.

`model/linear.py` then judges every channel (N = 10 to 20) in every band that can serve it and at
every trim code that the logic can set there. The logic counts at the levels of the preset ladder,
which differ from the nominal shares of vdd by up to a few mV, and a window can hold either whole
count around the fractional one, by the ring's phase when it opens. Each count is therefore taken
from the fitted curve at the nominal level and at the ladder's level, fractions dropped, and one
edge either way of both. The band search, the margin check and its moves (CUEVA logic, section 2)
are followed through every combination of these counts, and the bands in which calibration can
end are judged together with the bands that pass the margin check on the fit's own counts. In each
band every pair of gain counts gives a code by the trim rule of section 3. A pair whose code falls
outside 1 to 31 fails calibration, which the logic starts again, so it is counted in trim_failures
and named in the log, and no loop is judged for it.

For each channel, band and code the model computes the closed-loop response of the charge-pump
loop with the PFD's reset and the dividers' delay as a loop delay. The pump current of a row is the
mean of the up and down currents of its code at the vctrl where the channel locks in that band,
linear between the two nearest levels. A locked vctrl outside the measured levels fails the bench.
bw_min_mhz and bw_max_mhz are the least and greatest -3 dB bandwidths, and peaking_db the greatest
peaking, each printed with its channel, band and code. pump_shift_pct is the largest change of a
row's pump current against the same code at 0.5 vdd, printed with its channel (pump_shift_n) and
vctrl (pump_shift_vctrl_v). `model_rows.csv` holds every row with its vctrl, its pump current and
the pairs of counts that give its code.

`model/jitter.py` gives the jitter at the 5 GHz channel in every band in which its calibration can
end, found as above, each at the code of the fit's own counts. jitter_ps is the worst band's
figure, printed with its band (jitter_band), and jitter_bN_ps gives band N's. The worst band's
tables are copied to the bench folder for the phase noise plot. The jitter is an estimate. The
ring's impulse sensitivity comes from 40 small charge kicks in one transient, timed by a kick-free
run of the same step (120 steps a cycle, at most 1.7 ps), and
the device noise from .noise of one delay cell held at 16 points of the cycle. The pump, the replica
bias and the filter resistor add their own noise, each shaped by the loop and integrated from
100 kHz to 100 MHz. The pump's noise current is referred to phase through the pump current at the
band's locked vctrl. The PFD's and dividers' edge noise, the reference and the converter are left
out. The SystemVerilog model of `model/sv/` integrates phase from the fitted curves, so a spike on
vctrl moves the phase only by its area, and the loop bench runs it. Its pump takes each current at
the model's vctrl when up or dn changes, linear between the levels as above, so a phase step about
lock runs at the locked vctrl's current. Beyond the measured levels it holds the end level's
current, which a cold start from 0 V or an open loop can reach.

The supply is one more source of the budget, measured in each of those bands by `model/supply.py`
at the band's locked vctrl and trim. An .ac run of the replica with AC 1 on vdd, and the ring and
converter at their operating point, gives the transfers H_vbn(f) and H_vbp(f) from vdd to vbn and
vbp from 1 kHz to 10 GHz. At that point every ring stage rests at its trip point with no signal
around the loop, so the ring loads the bias lines as it does running and a supply change reaches
only its common mode. A nodeset of op and on at vdd/2 lets the operating point converge without
source stepping. Four transient runs of the ring and converter, with vbn and vbp held by sources,
then give the ring's frequency from a least-squares line through its rising edges from 1.5 to
3.5 ns (4 ps step). The runs are the nominal point, vdd 20 mV higher with vbn and vbp at the
replica's own operating point for it, and vbn or vbp alone 5 mV higher. The second run gives the
static transfer K(0) from one difference, since in a replica that rejects its supply the three
partial derivatives largely cancel and their errors would add. The transfer from vdd to the ring's
frequency is then

    K(f) = K(0) + df/dvbn (H_vbn(f) - H_vbn(0)) + df/dvbp (H_vbp(f) - H_vbp(0))

with H(0) taken at 1 kHz. The ring's own response is taken as instantaneous, which leaves out the
1.2 ns recovery of the band plates through their holding resistors. supply_sensitivity is
K(0) vdd / f0, where f0 is the held ring's nominal frequency, at the band where it is largest. The
bench fails when the held ring runs more than 3% from the channel's frequency or the ring is not
balanced at its operating point.

jitter_supply_ps is the jitter that white noise of 1 mV rms over 100 kHz to 100 MHz on vdd adds
in the jitter row's band. The phase noise |K(f)|^2 Sv / (2 f^2) is shaped by the loop's high-pass
1 / (1 + G) at that band's trim and integrated over the same band. It is an estimate like the rest
of the budget. It is added to the devices' part (jitter_devices_ps) in quadrature, so jitter_ps
and the choice of the worst band include it, and the phase noise tables hold the devices alone.
supply_step_ps is the peak time error at the PFD after a 20 mV step of vdd in 1 ns, at the band
where it is largest. The error's spectrum, -K(f) V(f) / (s f0 (1 + G(s))) with the loop delay in
G, is taken back to time by an inverse FFT over 16.4 us at 0.25 ns. The bench fails when the error
still moves in the last 5% of that window by more than 5% of its peak and more than 0.5 ps. The
replica's reference loop leaves a slow creep of that order after a step, where the old replica's
error fell to nothing. The supply rows are given in
the following table.

| Row | Figure | Limit |
|---|---|---|
| jitter_supply | model.jitter_supply_ps | 1 ps at most |
| supply_step | model.supply_step_ps | 40 ps at most |

The runs of `signoff sim signoff/cueva.toml model --corner CORNER` on ed7ad15, whose blocks are
those of 19800a1, before the replica's supply-independent reference, gave the figures in the
following table. That replica followed vdd, so both rows failed, and the jitter row with them,
since jitter_ps carries the supply's part. The figures of the present replica are in the README. The supply runs
took 7 to 7.5 CPU seconds for each band, 0.23 CPU minutes at tt (two bands), 0.12 at ss (one) and
0.25 at ff (two).

| Corner | supply_sensitivity | jitter_supply_ps | jitter_devices_ps | jitter_ps | supply_step_ps |
|---|---|---|---|---|---|
| tt | 1.093 (band 7) | 14.37 (band 7) | 3.09 | 14.70 | 761 (band 7) |
| ss | 0.662 (band 4) | 8.79 (band 4) | 3.49 | 9.46 | 431 (band 4) |
| ff | 1.356 (band 14) | 17.31 (band 14) | 2.61 | 17.50 | 930 (band 14) |

K(f) of that replica stays within 4% of K(0) up to 100 MHz and 25% up to 1 GHz. For a transfer
that flat these loops give 560 to 700 ps of step error and 11 to 13 ps of supply jitter for each
unit of static sensitivity, so supply_step needs a sensitivity of about 0.057 or less and
jitter_supply about 0.075 or less.

The lock time comes last. The RTL of `rtl/` runs with the SystemVerilog model on the parameters just
measured, from cold start (vctrl and the R-C1 node at 0 V, reset, then the RATIO write of the
channel) on every channel N = 10 to 20 (`model/logic_run.py`, at a 50 ps tick, with the PFD's window
measured at the corner). A band that serves no channel runs at
its least measured frequency, which bounds it from above. lock_us is the time from reset release to
the locked output on the worst channel, printed with that channel (lock_n).
lock_band_mismatch counts the channels whose band differs from the calibration model's, which
takes fractional counts, and each is named in the log. lock_unjudged counts the cold starts that end
in a band and code without a row of the sweep. A channel that never locks, or one whose loop no row
judged, fails the bench after the other figures are printed.

### 1.8 Logic

The logic bench (`benches/logic.py`) runs the RTL of `rtl/` with the SystemVerilog loop model in
Icarus (`model/logic_run.py`, testbench `model/sv/cueva_logic_tb.sv`) at a 50 ps tick, and the
eleven cases whose lines print only counts, cycles and register reads (the open loops,
aligned_jitter, frequency_error and the refused RATIO writes) at 200 ps (note "Logic bench CPU
time in Icarus"). It takes the model's parameters from the committed fits in `model/fits/`, which
`make fits` writes from the model bench at tt, ss, ff and the four crossings with the checksum of
every block file. The bench fails when a fits file is missing or a block has changed since its fits
were made.

The model mirrors the analog top. Its PFD gives win and late (CUEVA logic, section 4) for a window
that each case sets, and a gate passes the ring's clock to the spine while open AND win, taken while
the clock is low. The divider counts the ungated clock. The PFD and the logic share one feedback
line, on which the testbench can add or mask edges, and the testbench can add or mask edges at the
PFD's reference input alone. A monitor keeps the highest frequency of a whole cycle that the gate
passed, between each two marks of the run. Each case runs with the window at 70 ps, its narrowest,
which is the hard case for reaching and holding lock, except the open loops, the slips, the
reference stop, the relock, drift and temperature cases and frequency_error, which run at 110 ps,
its widest, the hard case for a false lock and for the gate.

Each case judges itself, prints one line with its figures, and counts in failures when it misses.
The cases are given in the following table.

| Cases | What passes |
|---|---|
| cold_CORNER_nN, 33 | lock within 10 us from 0 V, vctrl inside 0.25 to 0.75 vdd after release, the band of the rule replayed on the logic's own counts, the model's band unless a count lies one edge from a decision, the trim of the rule, and every count within one edge of the fit's |
| moves_FIT, 7 | on every committed fit, a cold start whose first two margin checks are made to move the band one code slower and back ends in the model's band with two moves and locks within 10 us, vctrl inside the window |
| range_top/bottom_beyond/inside, 4 | 1% beyond the calibratable range fails after three tries with en low, 1% inside locks |
| refused_p4, p11, p10_s1 | pslverr, ratio_error, RATIO and the p and s outputs unchanged, no restart |
| refused_trim0 | an OVERRIDE write of trim 0 with trim_en while locked gives pslverr, OVERRIDE reads 0, no restart, lock and the rule's trim kept |
| aligned_jitter | feedback driven at the reference with seeded ±5 ps jitter locks 69 to 70 cycles after release and holds 1000 cycles |
| frequency_error | a 1% feedback error after lock is reported as loss within (W + 5 ps) / (e T) + 1 cycles and the slip bound below |
| open_plus1, minus1, plus0.2, minus0.2, plus0.1, minus0.1 | feedback that runs 1%, 0.2% or 0.1% off whenever the loop is released never locks and ends in FAIL after three tries |
| slip_added, slip_removed, ref_added, ref_removed | one edge added to or removed from the shared feedback line, or at the PFD's reference input, after lock at the 5 GHz channel: loss within 2W / T + 4.5 cycles, the gate closed within 2W and one ring period, and lock again in the same band within 512 cycles |
| count_error_plus2, minus2 | trim follows the counts read, loop gain within 0.8 to 1.25 of the uninjected run, lock |
| band_span_edge | a target 0.48 S below a band's centre ends in another band that keeps 10% margin, and locks |
| band_centre | a target 0.48 of a step below a band's centre keeps that band |
| divider_drops | a divider that drops pulses leaves C7 - C3 of 0 or less in the last gain pair of each of three tries, and calibration fails |
| temp_A_to_B, 4 | bands chosen on one temperature end's fits hold or regain lock on the other's |
| bandwidth_A_to_B, 4 | on every channel, band and every reachable trim code of one temperature end's fits give 5 to 15 MHz and at most 1.5 dB on the other's |
| reference_stop | a reference stopped for 1 us drops lock within 8 feedback edges and closes the gate within 2W and one ring period of the first missing edge, vctrl stays inside the window, and lock comes back in the same band within 512 cycles of the reference |
| relock_recalibrated | a ring that drifts 25% slow after lock on the channel nearest a window end loses lock, is not reacquired in its band, is calibrated again and locks, vctrl inside the window after the new lock |
| drift_plus10, minus10 | a ±10% ring drift after lock on the channel nearest a window end keeps vctrl inside the window and ends locked |
| release_phase_0 to 7 | lock at the largest accepted frequency error from eight release phases |
| supply_step_tt, ss, ff | a 20 mV step of vdd in 1 ns (+20 mV at tt and ss, -20 mV at ff), 250 cycles after lock at the 5 GHz channel, keeps lock |
| top_CORNER_nN, 6 | at tt, ss and ff, N = 20 and 10, with win, late and clk_valid taken only from pins of the analog top that one of its blocks connects (`blocks/cueva.sp`) and tied low where there is none, lock within 10 us of reset on the fit's measured window, then held with en high for 500 cycles; their count of misses is top_failures, the project row lock_on_top |

The two-move cases take, on each fit, the channel whose ring starts farthest from it at release
among those whose search and calibration end in one band whichever way each count reads by an
edge. Edges are added to the first 0.3 vdd count, so that the margin check finds the band short at
its low end and moves it one code slower, and as many are masked from the next 0.7 vdd count, so
that it moves back. The number is chosen from the fit's counts, one edge either way, to clear each
threshold by 3 edges while the other end of the same band keeps its margin.

The supply cases drive the ring's frequency through the transfer from vdd to the ring that the
model bench measures in each band where the 5 GHz channel's calibration can end (section 1.7).
`make fits` keeps each band's transfer in the fit, and the case fails when the fit of its corner
has none for the band that the logic chose. The ring's own frequency after the step, K(f) times
the step's spectrum taken back to time over 1.75 us at 0.25 ns, scales the model ring from the
action on, and the loop and the logic answer it. Each case prints the largest pair difference at
the PFD after the step (peak_ps), beside the linear model's supply_step of the model bench.

spine_overclock_pct is the highest spine frequency of all the cases whose feedback comes from the
model's ring, as a share above the case's channel (N times its reference), and the case that gave
it is printed. The open loops and the cases with feedback driven by the testbench are left out,
since their loop does not close around the ring. The row spine_overclock holds it to 2%. The row
spine_overclock_slips holds the same figure of a rerun of the bench with `at = {slips_only = [1]}`,
which runs the four slip cases alone (0.06 CPU minutes). The logic fault aims at that row.

Every count that the logic takes in a cold start is compared with the fractional count that the fit
gives for its band and channel, 64 or 128 times the ring frequency over N fref. This covers the
search count of each band tried and C3 and C7 of each band measured, over every try. The ring
frequency is the fit's at the level that the preset ladder sets (`preset.levels_v`), because that
level differs from the nominal share of vdd by enough to move a gain count (0.516 V in place of
0.5145 V at ff and 0.7 vdd). A gain window opens 90 cycles after the ladder moves to its level, and
vctrl is still settling then, so the ring is taken at the mean of vctrl over the window from the
model's own filter and ladder, which starts at the level of the window before (0.8 mV above the
0.3 vdd level at ss, 0.16 edge of C3 at N = 19). A band that serves no channel runs at its least
measured frequency, as in the model. A window holds either of the two whole counts around the
fractional one, depending on the ring's phase at its start, so a count more than one edge from it
fails the case, and count_dev is the largest difference. A window record that is missing a field,
has the wrong length for its level or names a band without a fit fails the case, and so does a log
without a search or gain count. A count that slipped by one edge can still lie within one edge of
the fit's, so a single cold start may not show a slip, but the 33 together do. With the window of
`band_search` one cycle long (65 cycles), 32 of the 33 cold starts failed, 14 of them on the counts
alone. With the first counted cycle of `pump_trim` dropped, 29 failed, 24 of them on the counts
alone.

The range cases need a fit of the slowest code at their bottom end, since a band that serves no
channel runs at a constant bound that would count 64 near the last fitted band. They run on the
first fit of tt, ff and the crossings whose every band carries a fit, which is ff-hot-low on the
present fits.

The bandwidth cases follow the temperature pairs of temp_A_to_B, in both directions. Each channel
N = 10 to 20 is calibrated on the first fit in the band of the calibration model. Its gain counts,
from the fit at the nominal levels and at the ladder's levels, are each taken one edge either way,
and every code that the trim rule gives from them is kept. Bandwidth and peaking then come from the
linear model of the model bench (section 1.7) with that band and code and with the ring, pump,
filter, PFD and divider of the second fit. Every channel and code is printed with both figures, and
the limits are read from the rows bandwidth_low, bandwidth_high and peaking of the specification.

A case listed in `LISTED_MISSES` with its reason is printed as a listed miss and counted in
listed_misses instead of failures. It stays listed only while it misses, and a listed case that
passes counts as a failure. None is listed. bandwidth_ff-hot-low_to_ff was listed until the fits
of the replica with the supply-independent reference, on which it gives 11.70 MHz and 0.70 dB at
worst (note "Bandwidth falls below 5 MHz after a change from ff-hot-low to ff"). band_centre was
listed until the fits of the scaled ring, on which it passes (note "The band search can keep the
farther code when the target lies near the middle of a step", section 3).

The bench on this commit (`python3 benches/logic.py --params DIR`, with the committed fits and the
supply transfer of `signoff sim signoff/cueva.toml model --corner tt,ss,ff` on the same blocks added
to the tt, ss and ff fits) passed all 88 cases in 1.31 to 1.42 CPU minutes over two runs. Its
figures are given in the following table. On the committed fits alone, which carry no supply transfer yet, the three supply
cases fail.

| Figure | Value | Case |
|---|---|---|
| lock_us_max | 9.18 us | moves_ss-cold (N = 17, band 3) |
| slowest cold start without a band move | 5.57 us | cold_ss_n17 |
| spine_overclock_pct | 0.53% | temp_ss-cold_to_ss |
| supply step peak at the PFD, tt, ss, ff | 9.9, 5.9, 16.7 ps | supply_step_CORNER (model bench: 8.6, 8.0, 17.3 ps) |
| slipped edge to loss of lock | 3.37 to 4.00 cycles | slip and ref cases |
| slipped edge to gate closed | 82 to 181 ps | slip and ref cases |
| slipped edge to lock again | 74 to 164 cycles | slip and ref cases |

### 1.9 Reset

The reset test (`benches/reset.py`, testbench `benches/sv/reset_tb.sv`) runs three copies of
`cueva_ctrl` in Icarus with every input driven, refused RATIO and OVERRIDE writes after reset, and
pd set for 50 cycles after them, which starts calibration again. Two copies take their feedback from
a behavioural oscillator whose frequency follows lvl and b, so that the search ends on band 15 or
16 and the gain counts pass the margin check. After release it runs 1% off the reference in the
first copy, which must pass through PRESET, SEARCH, GAIN, RELEASE and ACQUISITION to FAIL and never
lock. In the second it rises 0.1 ns after every reference edge, and that copy must reach LOCKED,
lose one feedback edge 100 cycles later, pass through REACQUISITION to LOCKED again and never FAIL.
The third copy's feedback is held at 0, so its feedback domain is defined by the asynchronous reset
alone, and it must fail its gain counts into FAIL. Each copy's win and late come from a behavioural
window of 0.11 ns a third of a period after each reference edge, and its clk_valid from open and
win. The test runs until every copy has settled and 100 cycles more.

Every output bit is checked for X or Z at each change from reset on, and the unknown bits are
printed as unknowns. The states that each copy reached are printed, and state_errors counts those
missed or reached against the copy's feedback. gate_errors counts the reference edges at which a
copy's band is not 31 in reset or in a first preset, its open is high when the state is not LOCKED
and was not at the edge before, or en, cal or open is high while pd is set. The gate fault and a
copy of the RTL with band 0 in the first preset each gave over a thousand such edges.

### 1.10 Flow

The flow bench (`benches/flow.py`) runs `flow/run.sh`, which takes `cueva_ctrl` through the stock
OpenROAD flow scripts for asap7 (`make -f $FLOW_HOME/Makefile` with `flow/config.mk`) from
synthesis to the routed, filled layout on four threads. Synthesis maps on the slow Liberty, and
placement, clock tree and routing repair against the slow and fast Liberty together, with a hold
margin of 20 ps. The routed design is then timed by OpenSTA (`flow/slack.tcl`) once a corner, with
that corner's Liberty alone, the extracted parasitics of the flow, propagated clocks and a 5%
derate (0.95 early, 1.05 late) on every cell and net delay. The constraints are in
`flow/cueva_ctrl.sdc`, in ps.

| Figure | Definition |
|---|---|
| violations | markers left by detailed routing, from its last iteration, which must equal the markers of its DRC report |
| antenna_violations | net and pin antenna violations of the check after routing |
| setup_slack_ns, hold_slack_ns | worst slack of every path group, recovery and removal included, the less of the slow and fast corner |
| slew_violations, capacitance_violations | Liberty limits broken, both corners added |
| constraint_warnings | warnings of check_setup (unclocked registers, unconstrained ports and the like), both corners added |

The feedback clock is constrained at 480 ps, since band search can leave the ring at its top
(20.6 GHz at ff with code 0 at vdd) with N = 10. The Gray counts cross between the two clocks
through two flops, so each crossing path is held within 480 ps without clock latency, and has no
hold check. win, late and clk_valid come from the analog top without a clock into two-flop
synchronisers, so only their path to the first flop is bounded, to half a reference period, with no
hold check. A missing report, a corner without its figures or a slack that no constrained path can
give fails the bench.

## 2. Not built yet

The div bench comes with a project row that holds div.errors to 0 at every corner. No other row
runs the divide-by-3 path on transistors, because the loop bench uses N = 20 (P = 10, S = 0). A slow
mc path at ss could count 18 for N = 19 and lock the loop at 4.5 GHz with every other row passing.
