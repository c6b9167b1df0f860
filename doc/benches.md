# CUEVA benches

The benches run under `signoff run signoff/cueva.toml` at tt, ss and ff. Those built so far are
described first. Those not built yet are listed in `signoff/pending`, and the rules that they must
follow are given here.

## 1. Built

The built benches are given in the following table.

| Bench | Cells | Figures |
|---|---|---|
| loop | all eight leaves | locked, lock_us, power_mw, fout_ghz, first_error_ps, last_error_ps, sim_us, cpu_min, open_cpu_min, start_err_pct, band, trim, vctrl_v, kvco_ghz_v, count_ok |
| preset | filter | preset_us, preset_err_pct |

### 1.1 Loop

The loop bench (`benches/loop.py`) first runs the replica, ring and converter open loop with vctrl
held by a source. A binary search over the band code at 0.5 vdd finds the largest code that still
reaches 5.0 GHz, and the nearer of that code and the next one is kept. A secant search on vctrl then
brings the frequency within 0.05% of 5.0 GHz. A 14 ns run with the prescaler and counter checks the
count of 20 (count_ok) and gives the starting frequency error. The pump code is scaled from the
measured oscillator gain, code 16 standing for 5.8 GHz/V, as the trim will do.

The closed loop then starts from that band, code and vctrl, with vctrl and the R-C1 node set by
`.ic`. A short run with the PFD held in reset finds the first feedback edge, and the reference is
placed 100 ps after it. The reference is a 250 MHz pulse with 20 ps edges through 200 ohm, and en
rises 0.2 ns into the run. Every block is transistors. The run lasts 0.4 us at a 2.5 ps step limit.

The phase error is the feedback edge less the nearest reference edge at the PFD's pins. The loop is
locked when the last 20 or more reference cycles all lie within ±10 ps, and lock_us is the start of
that final run. Power is the supply current averaged over the last ten reference cycles, times
vdd. The bench exits non-zero when any ngspice run fails or a waveform can't be measured.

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
