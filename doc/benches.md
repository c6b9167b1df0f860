# CUEVA benches

The benches run under `signoff run signoff/cueva.toml` at tt, ss and ff. Those built so far are
described first. Those not built yet are listed in `signoff/pending`, and the rules that they must
follow are given here.

## 1. Built

The built benches are given in the following table.

| Bench | Cells | Figures |
|---|---|---|
| loop | all eight leaves | locked, power_mw, settle_* (settling run), fit_*, cycles_* (transistor run), open_cpu_min, start_err_pct, band, trim, vctrl_v, kvco_ghz_v, count_ok |
| preset | filter | preset_us, preset_err_pct |

### 1.1 Loop

The loop bench (`benches/loop.py`) first runs the replica, ring and converter open loop with vctrl
held by a source. A binary search over the band code at 0.5 vdd finds the largest code that still
reaches 5.0 GHz, and the nearer of that code and the next one is kept. A secant search on vctrl then
brings the frequency within 0.05% of 5.0 GHz. Each search run lasts 8 ns and is measured from 5 ns,
after the replica and the converter's self-bias have settled. A 16 ns run with the prescaler and
counter checks the count of 20 (count_ok), corrects vctrl from its own frequency up to twice, and
gives the starting frequency error (start_err_pct). The pump code is scaled from the measured
oscillator gain, code 16 standing for 5.8 GHz/V, as the trim will do.

Every closed-loop run starts from a DC operating point with vctrl and the R-C1 node preset by
`.ic`, a 50 mV kick on the ring's last stage, and the clock net and the prescaler's two dynamic
nodes held at a valid state. A run with the PFD held in reset finds the first feedback edge after
6 ns, and the reference is placed 100 ps after it. The reference is a 250 MHz pulse with 20 ps
edges through 200 ohm, and en rises at 6 ns. The phase error is the feedback edge less the nearest
reference edge at the PFD's pins.

The whole closed loop on transistors needs more than 30 minutes of CPU time for 0.4 us at tt, so
the bench runs the two-run form of the specification under signoff (`--form two`):

1. The settling run has every block on transistors except the ring, the prescaler and the counter,
   which are the behavioural stand-ins. The ring stand-in is fitted at that corner to the bench's
   own open-loop transistor runs of the chosen band: a least-squares slope of frequency against vbn,
   through the frequency of the 16 ns check run. It runs for 0.4 us. The loop is locked when the
   last 20 or more reference cycles all lie within ±10 ps (settle_locked), and settle_lock_us is the
   start of that final run.
2. The transistor run has every block on transistors and starts from the same presets and the same
   100 ps step. It runs for ten reference cycles, which must each hold 20 ring cycles between
   feedback edges (cycles_count_ok). vctrl, read just before the first and the last reference edge
   with the pump idle, must move with the sign that cancels the starting error, and the error must
   be smaller at the end than at the start (cycles_correction_ok). power_mw is the supply current
   averaged over these ten cycles, times vdd.

locked is 1 when settle_locked, cycles_count_ok and cycles_correction_ok are all 1. `make loop-whole`
runs the whole closed loop on transistors (`--form whole`) and records its figures in `runs/`. The
bench exits non-zero when any ngspice run fails or a waveform can't be measured.

### 1.2 Preset

The preset bench (`benches/preset.py`) raises cal with lvl = 00 and both filter nodes at 0 V, then
again with both at vdd. preset_us is the slowest of the four times to settle within 0.5% of vdd of
the mid tap. The start-up budget allows 0.35 us, which is the project row preset_settle.

## 2. Not built yet

The rules for the benches not built yet are given in the following table.

| Bench | Rule |
|---|---|
| tuning | f_low_ghz, f_high_ghz and overlap_pct inside the window, and the step over span of every code, at each corner and with wire loads doubled |
| d2s | 30 fixed seeds of 10 mV threshold mismatch on the converter and the ring's last stage, 5 GHz into the 20 fF spine |
| pump | spur_dbc at the trimmed current with the ring's measured gain, worst channel |
| div | errors over all twelve (P, S) at each channel frequency and at the ring's top frequency, at every corner |
| model | lock_us, bw_min_mhz, bw_max_mhz, peaking_db and jitter_ps from block benches at the same corner |

The div bench comes with a project row that holds div.errors to 0 at every corner. No other row
runs the divide-by-3 path on transistors, because the loop bench uses N = 20 (P = 10, S = 0). A slow
mc path at ss could count 18 for N = 19 and lock the loop at 4.5 GHz with every other row passing.
