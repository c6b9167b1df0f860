# Loop bench stall on node ref, and its CPU share

The loop bench (`python3 model/cueva_model.py loop`) calibrates the 5 GHz channel with the logic on
open-loop transistor points, runs the model's phase step, and runs the whole closed loop on
transistors until 12 cycles are held within ±2 ps of their mean. In the clean-clone CI run of
369ffb3 on this machine it printed 12.02, 13.29 and 17.80 CPU minutes at tt, ss and ff (43.1 in
all). At ff the closed loop stalled at 84 ns with "Timestep too small ... trouble with node ref"
and was run again whole (loop_retry1, 6.9 CPU minutes).

## 1. Stall on node ref

### 1.1 Reproduction

The ff deck of the CI run (`loop.sp`) was run by hand in ngspice-45 with the command sequence of its
log, a pause at 55.7387 ns and a resume to 99.7387 ns. It stalled at the same point
(time = 8.40066e-08, timestep = 5e-24, node ref). The same deck run without the pause passed
99.7 ns. These runs were not kept.

### 1.2 Cause

The paused and the uninterrupted run took exactly the same time points up to the stall, and their
node voltages were equal up to the pause. From the first point after the resume on they differed,
by 1e-12 V at first and by 2e-5 V on fb at 84 ns. A pause at 12.9 ns, away from any reference
edge, and one inside the falling edge at 11.7386 ns moved the solution in the same way, so every
resume leaves a run that is equally valid but not the same as the batch run, and the checkpoint
phase of the rerun only chose another such run.

The node that failed is the reference pin, driven through 200 ohm into about 0.36 fF. Its time
constant of 0.07 ps is a 55th of the 4 ps step, and the trapezoidal rule rings on such a node. After
every reference edge ref swung alternately above and below its level, by 0.27 mV in the first
steps, and fell by only 7% a step. At the stall it still swung by 4.1 µV, four times vntol, when
the clock edge at 84.01 ns cut the step, and the step was cut on down to 5e-24 s with ref named as
the node in trouble. Every stall of this bench named a pin driven this way: ref at 84 ns in two
runs and at 91 ns, and en at 22 ns, in the runs of note "Loop bench over its share of the CI's CPU
time".

### 1.3 Fix

The reference and enable pins are now driven through 200 ohm into 20 fF, a time constant of one
step (DRIVER_STEPS in `benches/loop.py`). The trapezoidal rule rings only where the step exceeds
twice the time constant. From 80 to 100 ps after a falling edge ref swung by up to 99 µV at ff
(54 µV at tt), and now by 0.13 µV (0.02 µV). The pin's crossing comes 3.9 ps later, and the
alignment run measures the reference at the pin, so the step is still 100 ps there
(first_error_ps). The rerun with checkpoints at another phase is kept. No corner needed it in the
runs of section 3 (loop_retries 0).

## 2. CPU cuts

### 2.1 Calibration points

A calibration run on a ring of guessed bands asked for every window it opened, and most of those
followed the guess. At tt 16 points were measured, of which the final run used 7. Each run now
measures only its first window on a new point, and the new points of that band in the same run,
which are the gain pair. The windows before that point lie on measured points, so they are those
of the final run, and every measured point is one the final run counts. The logic runs more often
(cal_runs 7 against 4 at tt), but each run costs less than two open-loop points.

A window's count still depends by one on the ring's phase at its start, which follows the ring
between windows, where vctrl moves between levels on the fit of the band in use. At ss band 5 is
now fitted through its one measured point instead of three, and the logic's count at band 4 and
0.7 vdd came out 147 where it was 148. The calibration rule counts 148 on the same points in both
runs, and the trim code is 16 from either count.

### 2.2 Model run

The model's phase step ran to 2 us, where lock shows within 0.12 us at every corner. It now runs
to 0.448 us, 12 reference cycles past the longest whole transistor run, and runs again to 2 us only
when it shows no lock there. The first lock found in a longer run is the same, since the run's end
only stops the simulation, and every model figure printed the same value at every corner.

### 2.3 Not done

The following runs still repeat a measurement of the same bench or only set a range. They were
left because a cut changes a printed figure or the bench's description (CUEVA benches, section
1.1), and the alignment run also because its earlier merge into the closed loop stalled.

| Run | CPU min a corner | Repeats |
|---|---|---|
| open_final0 | 0.5 | the last secant point, with the dividers, for start_err_pct and count_ok |
| align | 0.7 to 0.9 | the first 11.3 ns of the closed loop, with the PFD held off |
| ring band run (measure_cpu_min) | 0.25 | the chosen band's open-loop points, at two more levels |
| open_top | 0.17 | sets only the divider's trial range |

The closed loop itself takes 6.6 to 7.5 CPU minutes a corner at 253 time points a nanosecond, 98%
of its steps on the 4 ps bound, and its length is set by the lock rule. The three corners can't
reach 26 CPU minutes while it runs whole at that bound.

## 3. Results

The table compares the clean-clone CI run of 369ffb3 (before) with
`signoff sim signoff/cueva.toml loop --corner C -j 1` of this change (after, run folders
build/loop-tt2, build/loop-ss and build/loop-ff2, not kept). The after runs ran two at a time on a
machine shared with other runs. A first pair at tt and ff (build/loop-tt and build/loop-ff, not
kept), under a heavier load, printed every figure the same at 10.83 and 11.88 CPU minutes.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 | 1 | 1 |
| lock_us | 0.0617 | 0.0617 | 0.0938 | 0.0938 | 0.0777 | 0.0737 |
| static_offset_ps | 13.50 | 14.02 | 2.36 | 2.62 | 16.08 | 16.33 |
| power_mw | 6.129 | 6.129 | 4.501 | 4.501 | 8.245 | 8.244 |
| fout_ghz | 4.99994 | 5.00001 | 5.00020 | 5.00019 | 4.99996 | 4.99987 |
| first_error_ps | -99.90 | -99.89 | -99.89 | -99.89 | -99.92 | -99.92 |
| last_error_ps | 13.20 | 13.62 | 1.92 | 2.24 | 16.00 | 16.56 |
| sim_us | 0.1078 | 0.1078 | 0.1398 | 0.1398 | 0.1229 | 0.1197 |
| step_err_pct | 1.59 | 1.79 | 6.66 | 6.99 | 0.75 | 1.07 |
| step_err_cycle | 9 | 9 | 10 | 10 | 28 | 27 |
| model_settle_us | 0.056 | 0.056 | 0.052 | 0.052 | 0.064 | 0.064 |
| model_held_us | 0.1138 | 0.1138 | 0.1098 | 0.1098 | 0.1217 | 0.1217 |
| model_static_offset_ps | 14.09 | 14.09 | 2.08 | 2.08 | 15.59 | 15.59 |
| model_fit_offset_pct | -0.0610 | -0.0610 | 0.0237 | 0.0237 | -0.1606 | -0.1606 |
| start_err_pct | -0.0387 | -0.0387 | 0.0270 | 0.0270 | -0.0371 | -0.0371 |
| band, trim | 8, 15 | 8, 15 | 4, 16 | 4, 16 | 15, 17 | 15, 17 |
| gain counts | 102, 152 | 102, 152 | 99, 148 | 99, 147 | 111, 155 | 111, 155 |
| vctrl_v | 0.369113 | 0.369113 | 0.336487 | 0.336487 | 0.37146 | 0.37146 |
| kvco_ghz_v | 8.540 | 8.540 | 8.278 | 8.278 | 6.712 | 6.712 |
| count_ok, cal_agrees | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| cal_runs, cal_points | 4, 16 | 7, 7 | 4, 17 | 6, 7 | 3, 13 | 6, 7 |
| loop_retries | 0 | 0 | 0 | 0 | 1 | 0 |
| loop_cpu_min | 7.04 | 6.59 | 8.45 | 7.51 | 12.70 | 7.11 |
| open_cpu_min | 2.17 | 1.27 | 2.16 | 1.32 | 2.13 | 1.34 |
| cal_cpu_min | 0.26 | 0.49 | 0.30 | 0.31 | 0.25 | 0.41 |
| measure_cpu_min | 1.35 | 1.40 | 1.19 | 1.16 | 1.36 | 1.33 |
| cpu_min | 12.02 | 10.49 | 13.29 | 10.85 | 17.80 | 11.04 |

The three corners printed 32.38 CPU minutes against 43.10. Every preset and model figure printed
the same value but the logic's high gain count at ss (section 2.1). The loop's figures moved with
the slower reference edge at the pin. The static offset rose by 0.52, 0.26 and 0.25 ps at tt, ss
and ff, and step_err_pct by 0.20, 0.33 and 0.32 points against its limit of 20%. At ff lock showed
one cycle (4 ns) sooner, the least that lock_us can move. The rows power, lock_typical,
lock_corners and agreement were met at every corner.

`make loop-whole CORNER=tt N=20` ran with this change and locked with the tt figures of the table
(cpu_min 9.41). Its record in `runs/` was not replaced.
