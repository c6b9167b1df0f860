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

The results are given in the following table. Each figure names the run that made it. All are from
the schematic at the corner named, with 0.15 fF on every local net.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| locked (lock_typical, lock_corners) | 1 | 1 | 1 | 1 | loop bench, two-run form, schematic |
| power at 5 GHz (mW) | 1.38 | 1.03 | 1.75 | 12 at tt | loop bench, transistor cycles run, schematic |
| settling run lock time (us) | 0.062 | 0.066 | 0.194 | | loop bench, settling run (fitted ring, divider stand-ins) |
| settling run last phase error (ps) | 2.6 | 3.4 | 4.4 | ±10 | loop bench, settling run |
| transistor cycles: ring cycles per reference cycle | 20 | 20 | 20 | 20 | loop bench, transistor cycles run, schematic |
| transistor cycles: phase error after 10 cycles (ps) | +15.5 | +36.2 | +18.8 | from -100 | loop bench, transistor cycles run, schematic |
| transistor cycles: vctrl change (mV) | -0.16 | -0.08 | -0.14 | falling | loop bench, transistor cycles run, schematic |
| starting frequency error (%) | -0.001 | +0.011 | -0.022 | 0.1 | loop bench, open-loop check run, schematic |
| band, pump code | 5, 10 | 2, 11 | 10, 16 | | loop bench, open-loop search, schematic |
| oscillator gain at the preset (GHz/V) | 9.14 | 8.09 | 5.87 | | loop bench, open-loop search, schematic |
| CPU time: settling run, cycles run (min) | 22.1, 5.6 | 20.7, 5.3 | 22.2, 5.4 | | loop bench, clean-clone CI run |
| filter preset settling (us) | 0.150 | 0.226 | 0.092 | 0.35 | preset bench, schematic |
| whole transistor loop at tt, locked in 0.4 us | 0 | | | 1 | make loop-whole, schematic |
| whole transistor loop at tt, phase error at 0.4 us (ps) | +17.0 | | | ±10 | make loop-whole, schematic |
| whole transistor loop at tt, power (mW) | 1.39 | | | 12 | make loop-whole, schematic |
| whole transistor loop at tt, CPU time (min) | 46.4 | | | 30 | make loop-whole |

The loop and preset figures above come from `signoff run signoff/cueva.toml` in a clean clone
(`.ci/run`, 39 minutes on 8 cores), which calls `benches/loop.py --form two` at each corner. The
whole closed loop on transistors took 46 minutes of CPU time for 0.4 us at tt, over the 30 minutes
allowed, so CI runs the two-run form, and `make loop-whole` keeps the whole run, recorded in `runs/loop-whole-tt.txt`. That run has not locked within 0.4 us: the phase error
overshoots to +49 ps and is still +17 ps at the end, falling by about 0.3 ps a cycle. In closed loop
the transistor ring settles at a vctrl 1.0 mV above the open-loop preset, and the loop must move C1
by that much through its slow R-C1 tail. The drift comes from the bottom plates of the band
capacitors whose switches are off, which float and charge up over about 100 ns. It stands in
`signoff/pending` as loop-whole.

Rows of the specification that are not met or not built yet are listed in `signoff/pending`, which CI
prints after every sign-off run.

## 3. Running

The project needs the `signoff` command, installed on the design machines and in CI. It judges every
row of the specification from the project's benches. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

The closed loop on transistors at the typical corner is run by:

    make loop

The tests (measurement code, then the whole sign-off) are run by:

    make test

The sign-off alone is the test command of CI:

    signoff run signoff/cueva.toml

Other targets are given in the following table.

| Target | Run |
|---|---|
| `make preset` | filter preset bench at tt |
| `make loop-corners` | loop bench at ss and ff, recorded in `runs/` |
| `make loop-whole CORNER=tt` | whole closed loop on transistors for 0.4 us, recorded in `runs/` |
| `make loop-standin STANDIN=ring,presc` | closed loop with the named leaves replaced by behavioural stand-ins |
| `make plots` | lock transient plots from the last `make loop` and `make loop-whole` runs |

## 4. Tools and packages

| Tool | Use |
|---|---|
| signoff | sign-off of every specification row |
| ngspice 45 with OSDI | every simulation, one thread a run |
| ASAP7 kit (`$PDK_ROOT/asap7`) | BSIM-CMG models |
| Python 3.11, pytest | benches, measurement code and its tests |
| matplotlib | plots only |

## 5. Documents

| Document | Contents |
|---|---|
| `doc/design_review.rst` | plan review findings and the run that covers each |
| `doc/notes/` | design failures met on the way, with cause and fix |
| `doc/plots/lock_tt.png` | lock transient of the settling run at tt (two-run form) |
| `doc/plots/lock_tt_whole.png` | lock transient of the whole transistor run at tt |
