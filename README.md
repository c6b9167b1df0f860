# CUEVA

CUEVA is the fabric clock generator of a network-on-chip switch die. It is an integer-N charge-pump
PLL that multiplies a 250 MHz reference by N = 2P + S (P from 5 to 10, S 0 or 1) to 2.5 to 5.0 GHz
in 250 MHz steps. It runs from 0.7 V ±5% over -20 to 125 °C and is designed at transistor level on
the ASAP7 predictive FinFET models, as hand-written SPICE schematics with estimated wire loads.

The oscillator is a four-stage source-coupled differential ring with 32 switched-capacitor bands.
Its delay cells are held at their trip point (vdd/2) by a replica bias, the technique carried over
from a published 130 nm ring. An AC-coupled converter that cancels its own offsets drives the clock
spine and a TSPC 2/3 prescaler, which a transistor-level pulse-swallow counter extends to N.

## 1. Block diagram

```
              +-----+ up/upb +------+       +--------+ vbn  +------+ op/on +-----+ clk
  ref ------->|     |------->|      | vctrl |        |----->|      |------>|     |-----+---> spine
              | PFD |        | pump |---+-->|replica | vbp  | ring |       | d2s |     |   (20 fF)
        +---->|     |------->|      |   |   |  bias  |----->|      |       |     |     |
        |     +-----+ dn/dnb +------+   |   +--------+      +------+       +-----+     |
        |        ^en            ^t4..t0 |                     ^b4..b0                  |
        |                               v                                              |
        |                          +--------+                                          |
        |                          | filter |<-- cal, lvl1 lvl0 (preset ladder)       |
        |                          +--------+                                          |
        |  fb   +---------+   q    +-----------+                                       |
        +-------| counter |<-------| prescaler |<--------------------------------------+
                |  P, S   |------->|    2/3    |
                +---------+   mc   +-----------+
```

The leaves are in `blocks/`, one subcircuit each, and `blocks/cueva.sp` wires them. The codes
(en, t4..t0, cal, lvl1 lvl0, b4..b0, P, S) come from the logic, which is not built yet.

## 2. Results

The results are given in the following table. Each figure names the run that made it, and every
figure is from the schematic at the corner named, with 0.15 fF on every local net.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| locked, whole transistor loop (lock_typical, lock_corners) | 1 | 1 | 1 | 1 | make loop-whole |
| lock time of the whole transistor loop (us) | 0.170 | 0.270 | 0.294 | | make loop-whole |
| phase error at 0.4 us (ps) | +3.9 | +7.4 | +5.9 | ±10 | make loop-whole |
| power at 5 GHz (mW) | 1.25 | 0.96 | 1.69 | 12 at tt | make loop-whole |
| starting frequency error (%) | +0.027 | -0.003 | +0.015 | 0.1 | make loop-whole, open-loop check run |
| band, pump code (gain counts C3, C7) | 7, 12 (108, 164) | 3, 13 (106, 158) | 14, 14 (115, 161) | | make loop-whole, open-loop search |
| loop bench CPU time (min) | 20.8 | 20.5 | 21.7 | 30 | make loop-whole |
| lowest frequency, code 31 at 0.25 vdd (GHz) | 1.162 | 0.704 | 2.134 | 2.5 at most | tuning bench |
| highest frequency, code 0 at 0.75 vdd (GHz) | 11.93 | 7.73 | 18.59 | 5.0 at least | tuning bench |
| top frequency, code 0 at vdd (GHz) | 12.40 | 7.94 | 19.53 | | tuning bench |
| band overlap, worst adjacent pair (%) | 78.6 | 77.9 | 77.5 | 10 at least | tuning bench |
| step rule margin, worst code (%) | 6.43 | 3.85 | 4.32 | 0 at least | tuning bench |
| ring drift from 10 ns to 150 ns (%) | +0.015 | -0.008 | +0.004 | ±0.03 | tuning bench |
| converter duty, low (%) | 48.23 | 47.75 | 48.66 | 46 at least | d2s bench, 30 seeds |
| converter duty, high (%) | 52.17 | 52.18 | 52.03 | 54 at most | d2s bench, 30 seeds |
| reference spur, worst channel (dBc) | -97.4 | -99.1 | -101.8 | -32 at most | pump bench |
| reference spur, worst of vctrl at 0.25, 0.5, 0.75 vdd (dBc) | -88.2 | -87.6 | -87.5 | | pump bench |
| pump unit current (uA) | 1.24 | 1.01 | 1.63 | | pump bench |
| pump charge gain near zero, share of that at ±50 ps | 1.063 | 1.060 | 1.060 | 0.8 to 1.25 | pump bench |
| divider count errors over 132 cases | 0 | 0 | 0 | 0 | div bench |
| filter preset settling (us) | 0.150 | 0.226 | 0.092 | 0.35 | preset bench |

The loop figures come from `make loop-whole` at each corner, recorded in `runs/`. The tuning,
converter and pump figures come from `signoff sim signoff/cueva.toml BENCH --corner CORNER`. The
whole closed loop on transistors now takes about 21 minutes of CPU time for 0.4 us, within the 30
minutes a corner allowed, so the loop bench runs it whole under signoff at every corner. The
two-run form (`--form two`) is kept for diagnosis. The first whole run at tt never settled, because
the bottom plates of the band capacitors whose switches were off floated and drifted the ring by
0.18% over 100 ns. Each plate is now held at its inverted bit through a resistor, and the tuning
bench holds the drift within ±0.03% (the project row ring_drift).

The tuning curves of the 32 bands at the three corners are in `doc/plots/tuning.png`, and the lock
transient of the whole transistor loop at tt in `doc/plots/lock_tt_whole.png`. Each block's shortest
bench was also run at the crossings of the ranges (ss at -20 °C, ff at 125 °C and 0.665 V, and the
passives at -20% with ss and +20% with ff), recorded in `runs/crossings/` by `make -j8 crossings`.
At the crossings the preset, converter and pump rows held, except that the pump bench found no
operating point for one spur run at ss and -20 °C. The tuning bench missed its step rule at ss with
passives -20% (-6.2% at code 3) and its drift row at ss cold (+0.037%) and at ff with passives +20%
(+0.044%). The div bench has not been run at the crossings. Each of these stands in
`signoff/pending`.

The sign-off also applies a planted circuit fault to a copy of the project and reruns the tuning
bench at every corner: the band bits b3 and b4 swapped at the ring's bank instances
(`tests/faults/ring_band_bits_swapped.patch`). Under it the band overlap row must fail. A patched copy
run with `signoff sim signoff/cueva.toml tuning` gave an overlap of -155% at tt and -177% at ff, at
codes 15 and 16.

Rows of the specification that are not met or not built yet are listed in `signoff/pending`, which CI
prints after every sign-off run.

## 3. Running

The project needs the `signoff` command, installed on the design machines and in CI. It judges every
row of the specification from the project's benches. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

The whole closed loop on transistors at the typical corner is run by the following command. It
installs the Python packages first, prints a line for each simulation that it starts, and ends with
the loop's figures and a line on what is not measured yet.

    make loop

The tests (measurement code, then the whole sign-off, with the packages installed first) are run by
the following command, which is the test command of CI:

    make test

Other targets are given in the following table.

| Target | Run |
|---|---|
| `make preset` | filter preset bench at tt |
| `make loop-whole CORNER=tt` | whole closed loop on transistors for 0.4 us, recorded in `runs/` |
| `make loop-standin STANDIN=ring,presc` | closed loop with the named leaves replaced by behavioural stand-ins |
| `make -j8 crossings` | each block's shortest bench at the four crossings, recorded in `runs/crossings/` |
| `make plots` | lock transient of the last `make loop-whole CORNER=tt`, and tuning curves from the tuning bench at tt, ss and ff |

## 4. Tools and packages

| Tool | Use |
|---|---|
| signoff | sign-off of every specification row |
| ngspice 45 with OSDI | every simulation, one thread a run |
| ASAP7 kit (`$PDK_ROOT/asap7`) | BSIM-CMG models |
| Python 3.11, pytest | benches, measurement code and its tests |
| matplotlib 3.9 | plots only |

## 5. Documents

| Document | Contents |
|---|---|
| `doc/design_review.rst` | plan review findings and the run that covers each |
| `doc/notes/` | design failures met on the way, with cause and fix |
| `doc/benches.md` | what each bench runs and how its figures are defined |
| `doc/logic.md` | the logic's rules: band choice, trim rule, lock detection |
| `doc/plots/lock_tt_whole.png` | lock transient of the whole transistor run at tt (make loop-whole) |
| `doc/plots/tuning.png` | tuning curves of the 32 bands at tt, ss and ff (tuning bench) |
