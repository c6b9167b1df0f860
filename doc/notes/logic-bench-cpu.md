# Logic bench CPU time in Icarus

The logic bench printed 6.64 CPU minutes in the clean-clone CI run of 369ffb3, and its fault rerun
6.38. It runs once, on the committed fits of every corner, with 71 Icarus runs behind its 75 cases.
After the changes below it prints 1.73 minutes, and the fault rerun 1.80, each with the same case
lines and summary figures as in the CI run.

## 1. Where the time went

Each case compiles its own model.vvp, but iverilog takes 0.02 s of CPU a case, about 1.4 s of the
398 s. Compiling once per source set and passing the run settings as plusargs would therefore save
less than 1%, and the run settings stay in run.svh. Nearly all of the time is in vvp, at about
0.5 s a simulated microsecond whatever the case. The CPU seconds of the CI run by group of cases
(from each run's result.json) are given in the following table.

| Group | Runs | Simulated us each | CPU s |
|---|---|---|---|
| cold starts | 33 | 8.6 | 143.2 |
| open loops | 6 | 37.0 | 113.1 |
| release phases | 8 | 6.1 | 27.3 |
| temperature ends | 4 | 11.0 | 24.5 |
| every other case | 20 | 1.8 to 18.0 | 90.4 |

A run is made of model ticks. At 50 ps the oscillator and the pump and filter each wake 20 times a
nanosecond, and both vctrl watchers (the oscillator's area and the testbench's extremes) with
them. A callgrind count of a 600-cycle cold start at tt, N = 20 gave 6.26e9 instructions, about
130 000 a tick. A third of them went to reading real variables, because Icarus reads each one through
VPI with two dynamic casts (about 700 instructions, against about 180 for a word of a real array).
The rest went mostly to the polynomial loop on a 4-state integer, the function and task calls of
the tick, `$floor` and `$realtime` (both system calls), and the 12288-bit FIT parameter, which
Icarus builds afresh at every band change.

## 2. Changes

The model files keep every floating-point operation of the tick in the same order, so their runs
give the same edges.txt to the last digit. The changes are listed below.

1. The oscillator evaluates its fit in Horner form unrolled over its six terms, and it finds the
   first half-cycle boundary and the whole cycles of a tick from its phase, which stays in [0, 1),
   without `$floor`. A fit of another length stops the run.
2. The oscillator, the pump and filter and the testbench's vctrl watcher keep the values read at
   every tick in real arrays, and the drift and later-fit hooks of the oscillator are array words
   too (`model.osc.hook[model.osc.DRIFT]`).
3. The pump and filter tick steps its state inline in place of a task call.
4. Both ticks count their own femtoseconds in place of calling `$realtime`. The count over 1e15 is
   exactly the value that `$realtime` returns at a 1 fs precision. The first tick compares both
   and stops the run if they differ.
5. The ring fit and the pump currents are unpacked into real arrays once at time 0.
6. A band change sets a flag that the next tick reads, in place of a 5-bit compare at every tick.
   The codes move on reference edges after the tick of the same time step, so the fit changes at
   the same tick as before.
7. The six open-loop cases, the two direct-feedback cases and the three refused RATIO writes run at
   a 200 ps tick (`COUNT_TICK_S` in `benches/logic.py`). Their lines print only what the logic
   counts, the cycles it takes and its register reads, and every one is unchanged. Every other case
   prints a band, a trim, a count, a lock time or a vctrl span and keeps the 50 ps tick. A trial of
   the cold starts at 100 ps moved vmin at tt, N = 10 from 0.3764 to 0.3782 and c3 at tt, N = 13
   from 106 to 107, so a coarser tick there is not taken.

The same instruction count fell from 6.26e9 to 1.66e9. The model bench's cold starts and the loop
bench run the same model files at their own ticks and were not run for this note. The unit tests of
the model, which run it at a 1 ps tick, pass. The reset bench doesn't run the model and is
unchanged.

## 3. Results

The bench and its fault were run with `signoff sim signoff/cueva.toml logic --corner tt -j 1`, the
clean tree and a copy with the fault patch applied at the same time. The logic bench runs once, on
the fits of every corner, so each run is a single row. The printed figures are given in the
following table.

| Run | Changes | failures | listed_misses | cases | lock_us_max | cpu_min |
|---|---|---|---|---|---|---|
| CI, 369ffb3 | none | 0 | 1 | 75 | 8.238 | 6.64 |
| build/logic-a-tt | 1, 2 without the hooks, 3 | 0 | 1 | 75 | 8.238 | 2.77 |
| build/logic-b-tt | 1, 2 without the hooks, 3, 4, 5, 7 | 0 | 1 | 75 | 8.238 | 1.92 |
| build/logic-c-tt | 1 to 5, 7 | 0 | 1 | 75 | 8.238 | 1.95 |
| build/logic-d-tt | 1 to 7 | 0 | 1 | 75 | 8.238 | 1.76 |
| build/logic-e-tt | 1 to 7, final tree | 0 | 1 | 75 | 8.238 | 1.73 |
| fault, CI, 369ffb3 | none | 29 | 1 | 75 | 8.362 | 6.38 |
| fault, build/logic-fault-e-tt | 1 to 7, final tree | 29 | 1 | 75 | 8.362 | 1.80 |

Apart from cpu_min, the command.log of every run above is the same as that of the CI run, line for
line, including every case line and note, and the fault run's is the same as that of the CI fault
run. The fault therefore still fails the bench, with the same 29 missed cases. The edges.txt of
every run at the 50 ps tick (60 of 71) is the same as in the CI run. The 11 runs of change 7 log
other edge times and print the same case lines. The trial runs under build/exp (callgrind counts,
single cases, and the cold starts at 100 ps) were not kept.

Run c counted about 3% fewer instructions than run b and printed 1.6% more, so cpu_min moves by a
few percent with the load of the machine. The CPU seconds of run e by group (from result.json)
were 41.0 for the cold starts, 19.8 for the open loops, 8.4 for the release phases and 7.0 for
the temperature ends, out of 103.5.
