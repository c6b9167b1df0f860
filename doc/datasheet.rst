.. ------------------------------------------------------------------------------
.. datasheet.rst  CUEVA clock generator datasheet
.. ------------------------------------------------------------------------------

===============
CUEVA datasheet
===============

CUEVA is the fabric clock generator of a network-on-chip switch die. It is an integer-N
charge-pump PLL that multiplies a 250 MHz reference by N = 2P + S (P from 5 to 10, S 0 or 1) to
2.5 to 5.0 GHz in 250 MHz steps. It runs from 0.7 V ±5% over -20 to 125 °C and is designed at
transistor level on the ASAP7 predictive FinFET models, as hand-written SPICE schematics with
estimated wire loads. Nothing of it is drawn, so every analog figure below is from the schematic
or from the loop model.

The oscillator is a four-stage source-coupled differential ring with 32 switched-capacitor bands,
held at its trip point by a replica bias with a supply-independent reference. An AC-coupled converter that cancels its own
offsets drives the clock spine and a TSPC 2/3 prescaler, which a transistor-level pulse-swallow
counter extends to N. A SystemVerilog controller on the reference clock presets the loop filter,
searches the band, trims the pump current from the band's measured gain, releases the loop and
watches lock, with an APB3 register block.

1. Features
===========

- 2.5 to 5.0 GHz in 250 MHz steps from a 250 MHz reference, N = 10 to 20.
- Cold start to lock within 10 us, band search and trim included.
- Loop bandwidth 5 to 15 MHz with at most 1.5 dB of peaking in every band that can serve a
  channel, held by a pump trim of round(760 / (C7 - C3)).
- Estimated integrated jitter at 5 GHz at most 5 ps rms (100 kHz to 100 MHz).
- Clock duty 50 ±4% into a 20 fF spine under mismatch, untrimmed.
- At most 12 mW at 5 GHz at the typical corner.
- Lock declared after 64 reference cycles inside the PFD's phase window (78 to 102 ps at tt, ss
  and ff), loss of lock, a reference watch, and a fail state after three tries.

2. Block diagram
================

The analog top (``blocks/cueva.sp``) wires eight leaf cells, one subcircuit each in ``blocks/``,
as drawn below. The codes en, t4..t0, cal, lvl1 lvl0, b4..b0, P and S come from the controller,
and the PFD's lock window outputs win and late go to it.

::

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

3. Pins
=======

3.1 Analog top
--------------

The pins of the subcircuit ``cueva`` are given in the following table, in netlist order.

============  =========  ==================================================================
Pin           Direction  Function
============  =========  ==================================================================
ref           in         250 MHz reference
en            in         PFD enable, low holds the PFD in reset
t4..t0        in         pump trim code, 1 to 31
cal           in         filter preset switches on
lvl1 lvl0     in         preset level: 00 for 0.5 vdd, 01 for 0.3 vdd, 10 for 0.7 vdd
b4..b0        in         band code, 0 fastest
p3..p0        in         P of the counter, 5 to 10
s             in         S of the counter, 0 or 1
clk           out        full-swing clock into the spine and the prescaler
fb            out        feedback from the counter, to the PFD and the controller
win           out        PFD's last pair of edges closer than its window, asynchronous
late          out        PFD's last feedback edge after the reference edge, asynchronous
vctrl         analog     control voltage at the loop filter
vdd           supply     0.7 V ±5%
vss           supply     ground
============  =========  ==================================================================

3.2 Controller
--------------

The ports of the controller ``cueva_ctrl`` are given in the following table, with the pin of the
analog top that each one connects to. The APB3 interface runs on refclk, so PCLK is refclk and
PRESETn is rst_n.

=====================  =========  =====  ======  ================  ================================================
Port                   Direction  Width  Reset   Analog top pin    Function
=====================  =========  =====  ======  ================  ================================================
refclk                 in         1              ref (same net)    250 MHz reference
fb                     in         1              fb                feedback from the counter
win                    in         1              win               PFD's last pair of edges inside its window,
                                                                   asynchronous
late                   in         1              late              PFD's last feedback edge after the reference
                                                                   edge, asynchronous
clk_valid              in         1              none, tie low     state of the output clock gate, which is not
                                                                   built
rst_n                  in         1                                asynchronous reset, active low, released
                                                                   synchronously in each clock domain
psel, penable, pwrite  in         1                                APB3 control, one bit each
paddr                  in         8                                APB3 byte address
pwdata                 in         32                               APB3 write data
prdata                 out        32     0                         APB3 read data
pready                 out        1      1                         no wait states
pslverr                out        1      0                         asserted in the access phase of a refused RATIO
                                                                   or OVERRIDE write
en                     out        1      0       en                PFD enable
cal                    out        1      1       cal               filter preset switches on
lvl                    out        2      00      lvl1 lvl0         preset level
b                      out        5      31      b4..b0            band code, 0 fastest
t                      out        5      16      t4..t0            pump trim code
p                      out        4      10      p3..p0            P of the counter
s                      out        1      0       s                 S of the counter
locked                 out        1      0                         lock declared, cleared within 8 feedback cycles
                                                                   of a lost reference
fail                   out        1      0                         calibration failed three times in a row
open                   out        1      0       none, leave open  output clock gate enable, for a gate that is not
                                                                   built
pd                     out        1      0       none, leave open  power-down of ring, replica and pump, which is
                                                                   not built; the controller still holds the PFD in
                                                                   reset and turns the preset ladder off
=====================  =========  =====  ======  ================  ================================================

4. Registers
============

The registers are 32-bit words at the byte addresses given in the following table. Reads of other
addresses return 0.

=======  ========  ======  ==========================================================================
Address  Register  Access  Fields
=======  ========  ======  ==========================================================================
0x00     RATIO     RW      [3:0] P, reset 10. [4] S, reset 0
0x04     OVERRIDE  RW      [4:0] band, [5] band_en, [12:8] trim, [13] trim_en, all reset 0
0x08     STATUS    RO      [0] locked, [1] fail, [2] ratio_error, [3] busy, [5:4] tries, [6]
                           clk_valid, [11:8] state, [12] win, [13] late
0x0C     RESULT    RO      [4:0] band, reset 31. [12:8] trim, [17:16] band moves made by the margin
                           check
0x10     COUNTS    RO      [10:0] C3 and [26:16] C7 of the last gain counts
0x14     SEARCH    RO      [10:0] last 64-cycle count, [20:16] band in which it was taken
0x18     CONTROL   RW      [0] pd, reset 0
=======  ========  ======  ==========================================================================

A RATIO write with P outside 5 to 10, or with P = 10 and S = 1, is refused. pslverr is then
asserted and ratio_error set, and RATIO keeps its value. An OVERRIDE write with trim_en set and a
trim of 0 is refused in the same way, because it would leave the pump off. Every accepted RATIO or
OVERRIDE write restarts calibration.

5. Operating conditions
=======================

The operating range is given in the following table (CUEVA specification, section Requirements).

==========================  =====  ====  =====  ====
Parameter                   Min    Typ   Max    Unit
==========================  =====  ====  =====  ====
supply vdd                  0.665  0.7   0.735  V
temperature                 -20          125    °C
reference frequency                250          MHz
divide ratio N = 2P + S     10           20
output frequency            2.5          5.0    GHz
spine load                         20           fF
control window, vctrl       0.25         0.75   vdd
==========================  =====  ====  =====  ====

The bias starts from supply ramps of 1 ns to 10 us at either end of the temperature range. The
times from vdd reaching 0.665 V until the replica's reference node x is within 5% of its operating
point, and until vbn and vbp are within 1% of theirs, are given in the following table, each the
slowest over the three ramps and both temperature ends (start-up bench, ``signoff sim
signoff/cueva.toml startup`` at each corner, records in ``runs/startup/``).

=========================  ============  ================
Corner                     x up (us)     vbn, vbp (us)
=========================  ============  ================
tt                         0.91          1.75
ss                         1.14          2.36
ff                         0.64          1.07
ff at 125 °C and 0.665 V   0.51          1.02
=========================  ============  ================

rst_n must be held low for at least 2.5 us after vdd reaches 0.665 V, because calibration starts
at its release and counts the ring's frequency, which follows vbn and vbp. A cold start to lock
then takes that time plus the lock time of section 6. For about 7 us at tt and 10 us at ss after
the bias starts, the start-up also bypasses the 2 us filters of the bias, so the reference's noise
reaches the ring unfiltered while calibration and acquisition run. The jitter of section 6 holds
once the bypass opens.

The supply figures of section 6 hold for supply noise at the analog top's vdd of up to 1 mV rms,
white from 100 kHz to 100 MHz (jitter_supply), 10 mV peak of ripple at the reference frequency
(spur_supply), and steps of 20 mV in 1 ns (supply_step) or of 5% inside the supply range
(supply_sensitivity). Noise beyond these adds to the jitter in proportion, through the transfer
from vdd to the ring's frequency, which is about 0.03 times the supply's share below 10 MHz at
the 5 GHz channel.

Every figure is judged at the three corners of the following table, taken from the specification
limits file. Hot is the slow end and cold the fast end at the low supply on this kit. The passives
are ideal and scaled by res_spread and cap_spread, cwire is the estimated load on every local net,
and sigma_vth is the threshold mismatch of each device, drawn with fixed seeds.

.. generated by scripts/datasheet.py, do not edit
.. table: conditions

======  =======  =======  ================  ==========  ==========  ==========  ==============
Corner  Process  vdd (V)  Temperature (°C)  res_spread  cap_spread  cwire (fF)  sigma_vth (mV)
======  =======  =======  ================  ==========  ==========  ==========  ==============
tt      tt       0.7      25                1           1           0.15        10
ss      ss       0.665    125               1.2         1.2         0.15        10
ff      ff       0.735    -20               0.8         0.8         0.15        10
======  =======  =======  ================  ==========  ==========  ==========  ==============

.. end of generated table

6. Electrical characteristics
=============================

Each row of the specification and each project row is judged by the sign-off at the corners
above. The worst figure of a row is the one nearest its limit, and for a row with both a lower and
an upper limit the one nearest either bound. The best figure is the one farthest from it. A row
that is judged at one corner only, or by a bench that runs once (logic, reset and the flow), shows
that one figure as its worst.

The source column of the table says where each figure comes from, as given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Source
     - Figure taken from
   * - schematic
     - the hand-written netlists at transistor level with 0.15 fF on every local net, and no layout
       extracted
   * - schematic, whole loop
     - the closed loop with every analog block on transistors, run from preset codes and voltages
       with a 100 ps phase error until lock is held, in the band and at the trim that the
       controller's RTL chose on the same transistors
   * - model
     - the linear loop model, with parameters from block runs at the same corner
   * - model with the logic
     - the controller's RTL run around the real-number loop model from cold start
   * - model against schematic
     - the largest difference of the phase-step responses of the model and the whole transistor
       loop, as a share of the step
   * - model estimate
     - the jitter budget from .noise of the devices and the ring's impulse sensitivity, which is an
       estimate because ngspice has no periodic noise analysis and its devices are silent in
       transient
   * - RTL with the model
     - the logic bench, the controller's RTL around the loop model on the committed fits
   * - RTL in Icarus
     - the reset test
   * - routed logic
     - the controller after the flow

.. generated by scripts/datasheet.py, do not edit
.. table: electrical

The figures in the following table come from ``signoff run signoff/cueva.toml (a clean clone, on
b4ad2af)``. A row that the run does not hold yet reads not run.

==================  ===================  ========  =============  ============  ==============  =======================  =======
Row                 Limit                Unit      Worst          Typical (tt)  Best            Source                   Run
==================  ===================  ========  =============  ============  ==============  =======================  =======
range_low           at most 2.5          GHz       1.348 (ff)     0.9085        0.7211 (ss)     schematic                b4ad2af
range_high          at least 5           GHz       8.165 (ss)     11.56         16.81 (ff)      schematic                b4ad2af
band_overlap        at least 10          %         79.1 (ss)      82.91         85.13 (ff)      schematic                b4ad2af
duty_low            at least 46          %         47.34 (ss)     48.14         48.42 (ff)      schematic                b4ad2af
duty_high           at most 54           %         52.77 (ss)     52.48         52.46 (ff)      schematic                b4ad2af
spur                at most -32          dBc       -95.44 (tt)    -95.44        -99.6 (ss)      schematic                b4ad2af
power               at most 12           mW        5.134 (tt)                                   schematic, whole loop    b4ad2af
lock_typical        at least 1                     1 (tt)                                       schematic, whole loop    b4ad2af
lock_corners        at least 1                     1 (tt)         1             1 (ff)          schematic, whole loop    b4ad2af
agreement           at most 20           %         2.853 (ss)     1.134         1.134 (tt)      model against schematic  b4ad2af
lock_time           at most 10           us        5.434 (ss)     5.118         4.846 (ff)      model with the logic     b4ad2af
bandwidth_low       at least 5           MHz       5.45 (ff)      6.455         7.365 (ss)      model                    b4ad2af
bandwidth_high      at most 15           MHz       11.3 (ss)      10.33         9.924 (ff)      model                    b4ad2af
peaking             at most 1.5          dB        1.212 (ff)     0.7715        0.552 (ss)      model                    b4ad2af
jitter              at most 5            ps        4.854 (ss)     3.999         3.169 (ff)      model estimate           b4ad2af
jitter_stretch      at most 4 (stretch)  ps        4.854 (ss)     3.999         3.169 (ff)      model estimate           b4ad2af
logic_bench         at most 0                      0                                            RTL with the model       b4ad2af
logic_cases         at least 12                    94                                           RTL with the model       b4ad2af
reset               at most 0                      0                                            RTL in Icarus            b4ad2af
route               at most 0                      0                                            routed logic             b4ad2af
setup_slack         at least 0           ns        0.05953                                      routed logic             b4ad2af
hold_slack          at least 0           ns        0.01323                                      routed logic             b4ad2af
bias_start          at most 4            us        1.136 (ss)     0.9114        0.6419 (ff)     schematic                b4ad2af
step_margin         at least 0           %         4.962 (ss)     12.04         15.27 (ff)      schematic                b4ad2af
ring_drift          -0.03 to 0.03        %         0.003949 (ss)  0.0006629     3.624e-05 (ff)  schematic                b4ad2af
supply_sensitivity  at most 0.07         ratio     0.01303 (ss)   0.009639      0.009639 (tt)   schematic                b4ad2af
spur_supply         at most -30          dBc       -38.41 (ss)    -43.72        -44.14 (ff)     schematic                b4ad2af
spur_supply_1mv     at most -50          dBc       -57.98 (ss)    -63.92        -64.39 (ff)     schematic                b4ad2af
d2s_top             at least 1           flag      1 (tt)         1             1 (ff)          schematic                b4ad2af
d2s_start           at most 0.1          %         0.0626 (tt)    0.0626        0.01345 (ss)    schematic                b4ad2af
d2s_offsets         at most 0            devices   0 (tt)         0             0 (ff)          schematic                b4ad2af
preset_settle       at most 0.35         us        0.2258 (ss)    0.1499        0.09239 (ff)    schematic                b4ad2af
pfd_window_early    70 to 110            ps        78 (ff)        82            82 (tt)         model                    b4ad2af
pfd_window_late     70 to 110            ps        77.99 (ff)     78            98.36 (ss)      model                    b4ad2af
jitter_supply       at most 1            ps        0.3492 (ff)    0.1955        0.1578 (ss)     model estimate           b4ad2af
supply_step         at most 40           ps        16.8 (ff)      8.496         7.89 (ss)       model                    b4ad2af
div_errors          at most 0            cases     0 (tt)         0             0 (ff)          schematic                b4ad2af
div_cases           42 to 42             cases     42 (tt)        42            42 (ff)         schematic                b4ad2af
reset_states        at most 0                      0                                            RTL in Icarus            b4ad2af
reset_gate          at most 0                      0                                            RTL in Icarus            b4ad2af
pump_gain_zero      0.8 to 1.25          ratio     1.084 (ff)     1.066         1.059 (ss)      schematic                b4ad2af
pump_calibration    at most 0            channels  0 (tt)         0             0 (ff)          schematic                b4ad2af
spine_overclock     at most 2            %         0.5312                                       RTL with the model       b4ad2af
lock_on_top         at most 0            cases     0                                            RTL with the model       b4ad2af
band_overlap_tt     at least 10          %         82.91 (tt)                                   schematic                b4ad2af
bandwidth_low_tt    at least 5           MHz       6.455 (tt)                                   model                    b4ad2af
==================  ===================  ========  =============  ============  ==============  =======================  =======

.. end of generated table

7. Margins at doubled wire load
===============================

Nothing analog is drawn on ASAP7, so the layout step doubles the wire load of every local net,
from 0.15 fF to 0.3 fF, in place of an extraction. The worst figure of each schematic and model
row at both loads is given below, made with the functions of ``scripts/margins.py`` as in the
README. Its 0.3 fF column comes from ``make -j8 wires``
on commit 2cb990b, which runs every schematic bench at tt, ss and ff with
``--at cwire=0.3e-15`` and records each run in ``runs/wires/``. The margin is the distance to the
nearer limit, positive inside.

.. generated by scripts/datasheet.py, do not edit
.. table: margins

The 0.15 fF figures in the following table come from ``signoff run signoff/cueva.toml (a clean
clone, on b4ad2af)``, and the 0.3 fF figures from the records in ``runs/wires/``.

==================  ==================  =============  ========  =============  ========  ============================
Row                 Limit               0.15 fF worst  Margin    0.3 fF worst   Margin    0.3 fF record
==================  ==================  =============  ========  =============  ========  ============================
range_low           at most 2.5 GHz     1.348 (ff)     +1.152    1.347 (ff)     +1.153    ``runs/wires/tuning-ff.txt``
range_high          at least 5 GHz      8.165 (ss)     +3.165    8.035 (ss)     +3.035    ``runs/wires/tuning-ss.txt``
band_overlap        at least 10 %       79.1 (ss)      +69.1     78.97 (ss)     +68.97    ``runs/wires/tuning-ss.txt``
duty_low            at least 46 %       47.34 (ss)     +1.342    47.16 (ss)     +1.161    ``runs/wires/d2s-ss.txt``
duty_high           at most 54 %        52.77 (ss)     +1.233    52.89 (ss)     +1.111    ``runs/wires/d2s-ss.txt``
spur                at most -32 dBc     -95.44 (tt)    +63.44    -95.12 (ff)    +63.12    ``runs/wires/pump-ff.txt``
power               at most 12 mW       5.134 (tt)     +6.866    5.181 (tt)     +6.819    ``runs/wires/loop-tt.txt``
lock_typical        at least 1          1 (tt)         +0        1 (tt)         +0        ``runs/wires/loop-tt.txt``
lock_corners        at least 1          1 (tt)         +0        1 (tt)         +0        ``runs/wires/loop-tt.txt``
agreement           at most 20 %        2.853 (ss)     +17.15    4.661 (ss)     +15.34    ``runs/wires/loop-ss.txt``
lock_time           at most 10 us       5.434 (ss)     +4.566    5.334 (ss)     +4.666    ``runs/wires/model-ss.txt``
bandwidth_low       at least 5 MHz      5.45 (ff)      +0.4505   5.519 (ff)     +0.5191   ``runs/wires/model-ff.txt``
bandwidth_high      at most 15 MHz      11.3 (ss)      +3.7      11.65 (ss)     +3.354    ``runs/wires/model-ss.txt``
peaking             at most 1.5 dB      1.212 (ff)     +0.2879   1.201 (ff)     +0.2989   ``runs/wires/model-ff.txt``
jitter              at most 5 ps        4.854 (ss)     +0.1461   4.764 (ss)     +0.2362   ``runs/wires/model-ss.txt``
step_margin         at least 0 %        4.962 (ss)     +4.962    4.918 (ss)     +4.918    ``runs/wires/tuning-ss.txt``
ring_drift          -0.03 to 0.03 %     0.003949 (ss)  +0.02605  0.004365 (ss)  +0.02563  ``runs/wires/tuning-ss.txt``
supply_sensitivity  at most 0.07 ratio  0.01303 (ss)   +0.05697  0.02213 (ss)   +0.04787  ``runs/wires/tuning-ss.txt``
spur_supply         at most -30 dBc     -38.41 (ss)    +8.413    -38.16 (ss)    +8.164    ``runs/wires/tuning-ss.txt``
spur_supply_1mv     at most -50 dBc     -57.98 (ss)    +7.976    -57.67 (ss)    +7.669    ``runs/wires/tuning-ss.txt``
d2s_top             at least 1 flag     1 (tt)         +0        1 (tt)         +0        ``runs/wires/d2s-tt.txt``
d2s_start           at most 0.1 %       0.0626 (tt)    +0.0374   0.06538 (ff)   +0.03462  ``runs/wires/d2s-ff.txt``
d2s_offsets         at most 0 devices   0 (tt)         +0        0 (tt)         +0        ``runs/wires/d2s-tt.txt``
preset_settle       at most 0.35 us     0.2258 (ss)    +0.1242   0.2258 (ss)    +0.1242   ``runs/wires/preset-ss.txt``
pfd_window_early    70 to 110 ps        78 (ff)        +8.003    121.7 (ss)     -11.68    ``runs/wires/model-ss.txt``
pfd_window_late     70 to 110 ps        77.99 (ff)     +7.991    122 (ss)       -12.02    ``runs/wires/model-ss.txt``
jitter_supply       at most 1 ps        0.3492 (ff)    +0.6508   0.3655 (ff)    +0.6345   ``runs/wires/model-ff.txt``
supply_step         at most 40 ps       16.8 (ff)      +23.2     17.67 (ff)     +22.33    ``runs/wires/model-ff.txt``
div_errors          at most 0 cases     0 (tt)         +0        0 (tt)         +0        ``runs/wires/div-tt.txt``
div_cases           42 to 42 cases      42 (tt)        +0        42 (tt)        +0        ``runs/wires/div-tt.txt``
pump_gain_zero      0.8 to 1.25 ratio   1.084 (ff)     +0.166    1.06 (ff)      +0.1901   ``runs/wires/pump-ff.txt``
pump_calibration    at most 0 channels  0 (tt)         +0        0 (tt)         +0        ``runs/wires/pump-tt.txt``
band_overlap_tt     at least 10 %       82.91 (tt)     +72.91    82.98 (tt)     +72.98    ``runs/wires/tuning-tt.txt``
bandwidth_low_tt    at least 5 MHz      6.455 (tt)     +1.455    6.539 (tt)     +1.539    ``runs/wires/model-tt.txt``
==================  ==================  =============  ========  =============  ========  ============================

.. end of generated table

The tuning, pump and divider rows are also judged at 0.3 fF by the sign-off itself, as project rows
that repeat them with the doubled load.

.. generated by scripts/datasheet.py, do not edit
.. table: doubled

The rows judged at the doubled load in the same run (``signoff run signoff/cueva.toml (a clean
clone, on b4ad2af)``) are given in the following table.

======================  =============  ========  ==============  =============  ========  ==============  =======
Row                     Limit          Unit      At              Worst          Margin    Best            Run
======================  =============  ========  ==============  =============  ========  ==============  =======
spine_overclock_slips   at most 2      %         slips_only = 1  0.05853        +1.941                    b4ad2af
range_low_wires         at most 2.5    GHz       cwire = 0.3 fF  1.347 (ff)     +1.153    0.7208 (ss)     b4ad2af
range_high_wires        at least 5     GHz       cwire = 0.3 fF  8.035 (ss)     +3.035    16.47 (ff)      b4ad2af
band_overlap_wires      at least 10    %         cwire = 0.3 fF  78.97 (ss)     +68.97    85.23 (ff)      b4ad2af
step_margin_wires       at least 0     %         cwire = 0.3 fF  4.918 (ss)     +4.918    15.65 (ff)      b4ad2af
ring_drift_wires        -0.03 to 0.03  %         cwire = 0.3 fF  0.004365 (ss)  +0.02563  5.035e-05 (ff)  b4ad2af
spur_wires              at most -32    dBc       cwire = 0.3 fF  -95.12 (ff)    +63.12    -100.6 (ss)     b4ad2af
pump_gain_zero_wires    0.8 to 1.25    ratio     cwire = 0.3 fF  1.06 (ff)      +0.1901   1.036 (ss)      b4ad2af
pump_calibration_wires  at most 0      channels  cwire = 0.3 fF  0 (tt)         +0        0 (ff)          b4ad2af
div_errors_wires        at most 0      cases     cwire = 0.3 fF  0 (tt)         +0        0 (ff)          b4ad2af
div_cases_wires         42 to 42       cases     cwire = 0.3 fF  42 (tt)        +0        42 (ff)         b4ad2af
======================  =============  ========  ==============  =============  ========  ==============  =======

.. end of generated table

8. Tuning, lock and phase noise
===============================

The tuning curves of the 32 bands at tt, ss and ff are drawn in Figure 1, over the control window
of 0.25 to 0.75 vdd, with the 2.5 and 5.0 GHz ends of the range dashed. They come from the tuning
bench (``signoff sim signoff/cueva.toml tuning --corner tt,ss,ff``, drawn by ``make plots``) on
commit e0c79fe. The ring, replica and converter netlists have not changed since.

.. figure:: plots/tuning.png

   Figure 1. Band tuning curves at tt, ss and ff (tuning bench, commit e0c79fe).

The lock transient of the whole transistor loop at tt on the 5 GHz channel is drawn in Figure 2.
The controller's rules gave band 8 and trim code 15, the loop started 100 ps from the reference,
and it held 12 reference cycles within ±2 ps of +14.0 ps from 0.062 us. The run is
``make loop-whole CORNER=tt`` on commit 2cb990b, recorded in ``runs/loop-whole-tt.txt``.

.. figure:: plots/lock_tt_whole.png

   Figure 2. vctrl and phase error of the whole transistor loop at tt (``make loop-whole``,
   commit 2cb990b).

The phase noise at 5 GHz by source at tt is drawn in Figure 3. It is an estimate, like the jitter,
made from .noise of the devices at the cycle's bias points and the ring's impulse sensitivity,
because ngspice has no periodic noise analysis and its devices are silent in transient. It comes
from the model bench at tt (``make fits``) on commit e0c79fe. The jitter budget code
(``model/jitter.py``) has changed since, so the sign-off figure of section 6 is the one that holds.
Of the 3.09 ps at tt the ring gives 2.44 ps, the replica bias 1.27 ps, the filter resistor
1.26 ps and the pump 0.60 ps (``make fits``, note "Jitter above 5 ps at ss, set by the ring's own
devices").

.. figure:: plots/phase_noise.png

   Figure 3. Estimated phase noise by source at 5 GHz, tt (model bench, commit e0c79fe).

9. Oscillator
=============

The ring carries over the published 130 nm differential ring and its converter (An example of
differential Voltage Controlled Oscillator (VCO) and Differential to Single Ended Converter (D2S),
sections "Delay cell biasing" and "D2S converter"). What the ring keeps is the bias point. The
delay cell is held at its trip point, where its gain peaks and where the centroid of every
variation sits. What changed for 0.7 V FinFETs is given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 36 46

   * - Item
     - Published 130 nm ring
     - CUEVA ring
   * - Supply and trip point
     - 1.2 V (1.08 to 1.32 V over its corners), trip point 600 mV
     - 0.7 V ±5%, trip point a fixed 0.18 V below vdd
   * - How the trip point is set
     - by sizing the cell's devices
     - by a replica half cell and a five-transistor amplifier that drives vbp, the gate of the
       controlled half of every load, until the replica output equals vref, which a
       supply-independent reference holds 0.18 V below vdd
   * - Device sizes
     - widths with fingers and multipliers (12u/120n with 3 fingers and m = 6, 34u/120n with
       17 fingers, a 64u/1u tail)
     - whole fins and no multiplier: input pairs of 192 slvt fins, tails of 144 lvt fins at
       40 nm, loads of 48 controlled and 30 diode slvt fins
   * - Tail length
     - 1 um, about eight times the minimum
     - 40 nm, twice the minimum
   * - Tuning
     - vctrl alone, with no band capacitors described
     - vctrl over 0.25 to 0.75 vdd in each of 32 binary bands of switched capacitors
   * - Converter
     - the first of several trial architectures, kept after the others and sized for the trip
       point like the delay cell
     - AC coupled into self-biased inverters, so its own threshold offsets drop out
   * - Behavioural model
     - frequency from a ninth-order fit of vctrl, updated at each change of vctrl, so a narrow
       spike jumps the phase (section "Problem, Vctrl spikes")
     - phase integrated from a quartic fit of each band at each corner, so a spike moves the
       phase only by its area
   * - Random jitter
     - a ±5 ps jitter set arbitrarily in the model, not taken from a simulation
     - an estimate from .noise and the ring's impulse sensitivity

The reasons for each change follow.

- Supply headroom. Three devices share 0.7 V. With the outputs 0.17 V under vdd and the input pair
  taking 0.2 to 0.25 V of gate-source voltage, the tail node sits at 0.28 to 0.32 V at 0.5 vdd
  (operating points at tt, ss and ff). vbn is made by a copy of two ring stages (Nbi on vref above
  Nbd), whose tail sees the ring's own drain voltage. A long tail would need a higher vbn than the
  mirror can give, so the tail is 40 nm. The slvt input pairs leave the most room for the tail, and
  the slvt loads, doubled in their controlled half, keep vbp above the replica amplifier's floor at
  the top of the window (note "Ring frequency following the supply").
- Fin quantisation. Every ratio is a ratio of fin counts, and no subcircuit of the project carries
  a multiplier, since ngspice can drop it silently. The replica half cell is half of a stage and
  the vbn copy two stages, scales at which every device keeps a whole fin count. The ring was then
  scaled by 3 in fins and band capacitance, with the replica following, because the ring's own
  devices set most of the estimated jitter (note "Jitter above 5 ps at ss, set by the ring's own
  devices").
- Band capacitors. A band spans about 40% of its frequency over the control window, far less than
  2.5 to 5.0 GHz over the corners, so each output carries a 36 fF fixed load and a binary bank of
  10.5 to 168 fF on lvt switches of 6 to 96 fins. The unit was sized for the band step rule at ss and ff (note "Band step too large for
  the step rule at ss and ff"), and 32 bands keep the step at code 0 small enough.
- Replica bias. At 130 nm the trip point was reached by sizing alone, but at 0.7 V it is held by
  a loop. vctrl sets only the tail current, and the replica loop keeps the cell at its trip point
  (note "Replica bias at 0.7 V"). The vctrl-to-current converter, the mirror and the tail copy are
  wide because their noise dominated the jitter (note "Replica bias noise").
- Supply rejection. The switch die's rail carries the fabric's switching noise, so the ring must
  not follow it. With vref at vdd/2 and the converter's fixed current from a resistor, a 5% supply
  step moved the ring by 0.64 to 1.15 times the supply's share. The replica now carries a reference
  whose current does not depend on vdd (an amplifier holds I R at the Vgs of a diode). The fixed
  part of the converter's current is a copy of it, and vref is vdd less a copy of it in a resistor,
  so the swing follows a supply step one for one and the ring's remaining terms cancel near a
  swing of 0.18 V. Cascodes hold every PMOS source's drain at a fixed depth under vdd, the
  reference's outputs are filtered for 2 us, and vbp's pole capacitor is split 11 to 1 between the
  rails to match its DC slope at 250 MHz (note "Ring frequency following the supply").
- Plate hold resistors. An off band capacitor's bottom plate floated and pumped itself up over
  100 ns, which slowed the ring by 0.18% and left the whole transistor loop 17 ps off after 0.4 us.
  Each off plate is now held at its inverted bit through a resistor of 116.7 kOhm (bit 0) down to
  7.29 kOhm (bit 4), 1.2 ns with its capacitor, from pull-ups of 6 to 96 fins (note "Drift at ss
  cold and at ff with passives +20%"). The row ring_drift holds the drift within ±0.03%.

The step rule is still missed at the crossing of ss with the passives 20% low, which stands in the
pending list (note "Band step rule missed at ss with passives -20%").

10. Layout of the logic
=======================

The controller is placed and routed by ``flow/run.sh`` through the kit's stock OpenROAD flow
scripts for asap7, from synthesis to the filled layout, on the 2342 cells that synthesis maps on
the slow Liberty. The core is sized for 40% utilisation and placed at a density of 0.45. Every
repair after synthesis sees the slow and the fast Liberty together, with a hold margin of 20 ps.
The flow bench then times the routed design with OpenSTA, one Liberty corner at a time, on the
flow's extracted parasitics with propagated clocks and a 5% derate (0.95 early, 1.05 late).

The kit's Liberty corners are SS at 0.63 V and 100 °C and FF at 0.77 V and 0 °C. They span the
supply range, but the kit ships no view at 125 °C or -20 °C, so the ends of the temperature range
are not timed beyond the derate.

The constraints (``flow/cueva_ctrl.sdc``) are given in the following table.

=====================================  ======================================================
Constraint                             Value
=====================================  ======================================================
refclk                                 4 ns, 250 MHz
fb                                     480 ps, the ring's top at ff (20.6 GHz) over N = 10
clock uncertainty                      20 ps on both clocks
APB inputs and outputs                 20% of the refclk period outside the block
codes and status outputs               20% of the refclk period outside the block
output load                            2 fF on every output
rst_n                                  not timed, released through a synchroniser per domain
Gray count crossings, both ways        480 ps without clock latency, no hold check
en and locked from the feedback side   not timed, since they drop when the reference stops
=====================================  ======================================================

The layout is drawn in Figure 4, with its metal layers only.

.. figure:: plots/logic_layout.png

   Figure 4. Placed and routed controller (flow record ``runs/flow.txt``).

.. generated by scripts/datasheet.py, do not edit
.. table: flow

The figures of the routed logic in the following table come from ``make flow (benches/flow.py --out
build/flow) on 04ab0df``.

=================================  =======  ==========
Figure                             Value    Limit
=================================  =======  ==========
violations after detailed routing  0        at most 0
worst setup slack (ns)             0.05577  at least 0
worst hold slack (ns)              0.01573  at least 0
cells                              2342
antenna_violations                 0
setup_slack_slow_ns                0.05577
hold_slack_slow_ns                 0.05516
setup_slack_fast_ns                0.2643
hold_slack_fast_ns                 0.01573
slew_violations                    0
capacitance_violations             0
constraint_warnings                0
cpu_min                            11.61
=================================  =======  ==========

.. end of generated table

11. Plan review
===============

The plan and each later change of the architecture were reviewed by working concrete failing cases
through them (CUEVA design review table). The findings are given in the following table, each
with its severity, its failing case cut at the first sentence and the bench or run that covers it,
as that table states them.

.. generated by scripts/datasheet.py, do not edit
.. table: review

.. list-table::
   :header-rows: 1
   :widths: 6 14 8 42 30

   * - No.
     - Review
     - Severity
     - Failing case
     - Covered by
   * - DR1
     - Plan review
     - serious
     - The ladder preset vctrl through R, so C1 charged in 1.6 us (2.3 us at ss) and lock took 12.3
       to 12.8 us at ss.
     - Bench ``preset`` (row preset_settle, every corner)
   * - DR2
     - Plan review
     - serious
     - 16 binary bands gave an 11 to 19% step at code 0, so a count error of 1/32 could keep a band
       that can't reach the target, a 4-step search never measured code 0, and a 10% temperature
       drift could rail vctrl.
     - Tuning bench
   * - DR3
     - Plan review
     - serious
     - The range budget was set at tt, which left code 0 near 4.5 to 4.8 GHz at ss and too little
       margin at ff for the low end.
     - Tuning bench (rows range_low and range_high)
   * - DR4
     - Plan review
     - serious
     - The ring reaches 5.3 to 6.1 GHz at tt during search and acquisition, so the counter sees
       about 3 GHz.
     - Div bench at every corner
   * - DR5
     - Plan review
     - serious
     - The lock detector closed its windows on the reference edge that the feedback edges sit on, so
       counts read 31, 32 or 33.
     - Logic bench
   * - DR6
     - Plan review
     - serious
     - A calibration that can't succeed went unseen and relocked forever, and P=10 with S=1 (N=21)
       was accepted.
     - Logic bench
   * - DR7
     - Plan review
     - serious
     - A stopped reference left DN asserted, railed vctrl and kept lock set.
     - Logic bench case reference_stop
   * - DR8
     - Plan review
     - serious
     - A DC-coupled converter with 14 to 20 mV offset against a 0.3 V ring swing gives a 3-sigma
       duty error of 4.5 to 6.4%.
     - D2S bench at 5 GHz, 30 seeds of threshold mismatch on the converter and every ring stage
       (T4), at every corner
   * - DR9
     - Plan review
     - serious
     - The transistor loop at 32 min/us could not show lock in its budget.
     - Loop bench at every corner
   * - DR10
     - Plan review
     - minor
     - 256-cycle counts at ±0.125 vdd gave about 21 counts, so one count moved the loop gain by 10%.
     - Model bench at ff
   * - DR11
     - Plan review
     - minor
     - Bandwidth and peaking were judged only in each channel's usual band.
     - Model bench
   * - R1
     - Second review of the plan
     - serious
     - A five-step binary search can stop a whole step from the target, and pump_trim accepts any
       target inside the window's ends.
     - Logic bench
   * - R2
     - Second review of the plan
     - serious
     - No row gates the divider's count, and divide-by-3 never runs in a gated transistor test, so a
       slow mc path at ss (N=19 counted as 18) would lock at the wrong frequency with every row
       passing.
     - Div bench, project row div_errors at 0 at every corner
   * - R3
     - Second review of the plan
     - serious
     - Cycle slips during acquisition leave the cumulative count difference at -2 although the loop
       has locked, so lock is never declared and the sequencer ends in its fail state.
     - Logic bench
   * - L1
     - Review of the first loop
     - serious
     - The band capacitors' bottom plates floated while their switch was off and charged over about
       100 ns, which slowed the ring by 0.18%.
     - Tuning bench, project row ring_drift (±0.03%)
   * - L2
     - Review of the first loop
     - serious
     - The two-run form can't see a slow effect in the ring or the dividers, since its ring is
       fitted to 8 ns runs and its transistor part lasts 40 ns.
     - Loop bench at every corner
   * - L3
     - Review of the first loop
     - serious
     - The dividers must count at the ring's top frequency, 17.7 GHz at ff (code 0, vctrl at vdd),
       or the loop sees a slow ring and rails vctrl.
     - Div bench, project rows div_errors (0) and div_cases (42) at every corner, with every valid
       (P, S) at the lowest channel, the 5 GHz channel and the top, and every other channel at its
       own ratio
   * - L4
     - Review of the first loop
     - minor
     - No run showed the pump's net charge against the phase offset near zero, so a dead zone or a
       gain step there would go unseen.
     - Pump bench, project row pump_gain_zero (0.8 to 1.25)
   * - L5
     - Review of the first loop
     - minor
     - Several notes cited scratch decks outside the repository.
     - The notes in ``doc/notes/``, read one by one
   * - T1
     - Review of the third landing
     - serious
     - The lock detector declared lock while the count difference stayed within ±1 for 128 cycles,
       so any frequency error below 1.56% was declared locked, and one slipped cycle after lock went
       unreported.
     - Logic bench
   * - T2
     - Review of the third landing
     - serious
     - Bandwidth was judged only at the code that the trim rule gives from floor counts, though the
       logic reads each count one edge either way.
     - Model bench (clean-clone CI run on 2cb990b)
   * - T3
     - Review of the third landing
     - serious
     - The jitter estimate missed 5 ps at ss (5.23 ps), mostly from the ring's own devices, while
       the power row used 2.3 of its 12 mW, and the budget ran in one band though the ss channel
       lies on a band boundary.
     - Model bench (clean-clone CI run on 2cb990b)
   * - T4
     - Review of the third landing
     - serious
     - The converter's duty under mismatch drew offsets for the converter and the ring's last stage
       only, though every stage's delay sets the high time at the ring's output.
     - D2s bench with 50 devices mismatched a seed (clean-clone CI run on 2cb990b)
   * - T5
     - Review of the third landing
     - minor
     - Benches loaded a block with a capacitor where the next stage belongs: the pump bench's ring
       with 0.8 fF a side, its spur run without the ring's gates on vbn and vbp, and the preset
       bench's vctrl with 0.2 fF.
     - Pump and preset benches (clean-clone CI run on 2cb990b)
   * - T6
     - Review of the third landing
     - serious
     - The whole sign-off printed 168 to 230 CPU minutes, and a clean-clone CI run pinned to 2 cores
       took 91 of CI's 120 minutes before the flow, its fault and the 0.3 fF rows.
     - Clean-clone CI run on 2cb990b
   * - T7
     - Review of the third landing
     - minor
     - Recorded runs and review covers quoted figures that the benches no longer made: the
       loop-whole records predated calibration by the logic, and several covers quoted older
       figures.
     - ``make loop-whole`` at tt, ss and ff (``runs/loop-whole-*.txt``), band 8, 4 and 15 as the
       loop bench calibrates them; the covers of this table
   * - T8
     - Review of the third landing
     - minor
     - The committed fits were tied to the block netlists only, and ``make fits`` wrote them after a
       run that ended with a non-zero status.
     - Unit tests of ``model/fits.py``
   * - T9
     - Review of the third landing
     - minor
     - The reset test ran 400 reference cycles, so no state after SEARCH was reached under the
       unknown-output check.
     - Reset test
   * - T11
     - Review of the third landing
     - minor
     - The loop bench stepped 50 steps a cycle of the output, 8 ps at the 2.5 GHz channel, where a
       copy with N = 10 aborted at every corner with "Timestep too small".
     - ``make loop-whole N=10`` at tt, ss and ff (``runs/loop-whole-n10-*.txt``)
   * - T12
     - Review of the third landing
     - minor
     - The phase error of the locked loop ended at +8 to +9 ps against the ±10 ps in which the bench
       judged lock, so a little more offset would read as not locked while the loop holds.
     - Loop bench (clean-clone CI run on 2cb990b)
   * - T10
     - Review of the third landing
     - minor
     - Some reasons beside devices were false for the numbers in the file, and the filter's R, C1
       and C2, the pump's hold and compensation capacitors and the replica's bias capacitor had
       none.
     - The netlists blocks/ring.sp, replica.sp, d2s.sp, pfd.sp, filter.sp, pump.sp and presc.sp,
       whose reasons quote the bench runs made when each block last changed
   * - V1
     - Review of the design as built
     - serious
     - The ring followed its supply.
     - Tuning bench, project rows supply_sensitivity (0.07 at most), spur_supply (-30 dBc) and
       spur_supply_1mv (-50 dBc), every corner
   * - V2
     - Review of the design as built
     - serious
     - The spine is overclocked and ungated at every start and relock (band 0 at 0.5 vdd gives 10.5
       GHz at tt and 16.4 GHz at ff), and no clock-valid output exists.
     - Logic bench, rows spine_overclock and spine_overclock_slips on the model's gate
   * - V3
     - Review of the design as built
     - serious
     - With the 1024-cycle lock count a cold start that moves the band once locks 9.95 to 9.99 us
       after reset, so a second move can't fit.
     - Logic bench, cases moves_FIT and row lock_on_top
   * - V4
     - Review of the design as built
     - serious
     - The IP can't be integrated from its documents (power-up sequence, hookup, reference
       requirements, pin capacitance, asynchronous outputs), and ``make plots`` fails on a fresh
       clone.
     - Pending row review-V4
   * - V5
     - Review of the design as built
     - serious
     - A fractional-N mode can't run through the loop as it stands, since a modulator's quantization
       alone adds 2.2 to 7.8 ps.
     - Pending row review-V5
   * - V6
     - Review of the design as built
     - minor
     - The loop model took the pump current at 0.5 vdd, while the channels lock between 0.30 and
       0.63 vdd.
     - Model bench, rows bandwidth_low, bandwidth_high and peaking unchanged, with pump_shift_pct
       printed
   * - V7
     - Review of the design as built
     - serious
     - The sign-off printed 166 CPU minutes in a clean-clone run, which took 95.5 of CI's 120
       minutes pinned to 2 cores, and every new row adds to it.
     - The clean-clone CI run's CPU minutes per bench, in the README
   * - W1
     - Review of the design as built
     - serious
     - A sensitivity of 0.1 gives about 52 ps of peak time error for a 20 mV step, and steps of ±5%
       at ss and ff leave the supply range.
     - Tuning bench, row supply_sensitivity
   * - W2
     - Review of the design as built
     - serious
     - One slipped edge drives the pump for 4 ns and moves the ring by 6.5 to 10.9% before the logic
       reacts.
     - Pending row review-V2
   * - W3
     - Review of the design as built
     - serious
     - A sign-LMS calibration decided at zero time difference stalls below the pump's charge-null
       offset.
     - Pending row review-V5
   * - W4
     - Review of the design as built
     - serious
     - A third-order modulator needs P from 3 to 12, which would undo the refused-write checks.
     - Pending row review-V5
   * - W5
     - Review of the design as built
     - serious
     - The sign-off had about 4 CPU minutes of room, and the planned additions were estimated at 35
       to 100.
     - The clean-clone CI run's CPU minutes per bench, in the README
   * - X1
     - Review of the design as built
     - serious
     - The lock detector read a window output that no block of the analog top drove, so with win
       tied low the controller never declared lock and parked in FAIL with the PFD held in reset.
     - Logic bench, row lock_on_top
   * - X2
     - Review of the design as built
     - serious
     - After power-up the replica's reference stayed at zero current for up to 1.87 ms (ss at -20
       °C), since every start-up path ran through cascodes that x biases, so the ring was dead.
     - Start-up bench, row bias_start

.. end of generated table

12. Not signed off
==================

Only a sign-off run whose last line is SIGNOFF PASS is signed off. The rows, parts and faults of
the specification that are not met or not built yet stand in ``signoff/pending``, which CI prints
after every sign-off run.

.. generated by scripts/datasheet.py, do not edit
.. table: pending

The pending list holds 14 items, each with its reason cut at its first note or clause:

- ``crossing-ss-passives-low``: tuning bench at ss with passives -20% misses the step rule with the
  wire loads doubled, step_margin_wires -0.08% at code 3.
- ``crossing-ss-cold-solver``: at ss, -20 C the tuning bench.
- ``crossing-pump-ff-passives-high``: pump bench at ff with passives +20% stops in its spur deck
  held at N = 15.
- ``crossing-div-ff-hot-low-wires``: div bench at ff, 125 C, 0.665 V with every local net's wire
  load doubled counts one of its 42 cases wrong.
- ``sign-off-cpu``: the clean-clone CI run on b4ad2af printed 186.6 CPU minutes for its spec
  benches.
- ``review-V2``: the spine is driven ungated, so it sees the trial bands of the search.
- ``review-V4``: the datasheet gives the controller's hookup to the analog top.
- ``review-V5``: the fractional-N mode.
- ``crossing-supply-ff-hot-low``: model bench at ff, 125 C, 0.665 V misses jitter_supply.
- ``crossing-supply-ss-passives-low``: model bench at ss with passives -20% misses jitter.
- ``crossing-supply-ff-passives-high``: model bench at ff with passives +20% misses jitter_supply.
- ``crossing-supply-ss-cold``: model bench at ss, -20 C misses supply_step by 0.7 ps.
- ``records-div-ff-passives-high``: the div bench at ff with passives +20% stalls 6.2 ns into its
  band survey at the reference's node x.
- ``wires-pfd-window``: with every local net's wire load doubled the PFD's window at ss is 121.7 ps
  early and 122.0 ps late, above the 70 to 110 ps at which the logic bench runs its cases.

.. end of generated table
