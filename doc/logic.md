# CUEVA logic

The logic is written in `rtl/`, one module a file, with `cueva_ctrl` as its top and an APB3
register block. After reset it presets the filter, searches the band, measures the band's gain,
checks its margin, sets the pump trim, releases the loop and watches lock. It relocks up to three
times before it parks in its fail state. Every output is defined by the asynchronous reset alone.
`make lint` reads the RTL in Yosys and synthesises it without latches, and the reset test (bench
`reset`) runs it in Icarus.

## 1. Modules

The logic is synthesisable SystemVerilog on the 250 MHz reference clock, with an asynchronous reset
that is released synchronously. Feedback edges are counted in their own domain, passed over in Gray
code and sampled on the falling reference edge, and a second flop takes the sample on the rising
edge, so the count logic behind it has a whole reference cycle. The feedback counter's upper half
steps on a carry registered one edge ahead, so it keeps up with the feedback at the ring's top. The
modules are listed in the following table.

| Module | Duty |
|---|---|
| cueva_ctrl | top: registers to sequencer to analog codes |
| sequencer | reset, preset, band search, gain measurement, band check, trim, release, lock watch, relock (3 tries, then fail) |
| band_search | 5-step binary search on 64-cycle counts at 0.5 vdd |
| pump_trim | counts at 0.3 vdd and 0.7 vdd over 128 cycles; code = round(K / difference) |
| lock_detect | lock after 1024 cycles of exactly one feedback edge each, loss at the first cycle without |
| ref_watch | a stopped reference clears lock and holds the PFD in reset within 8 feedback cycles |
| registers | APB3; P, S, overrides, status, results; a ratio outside 10 to 20 and a trim override of 0 are refused |
| fb_count | feedback edge counter in Gray code and its crossing into the reference domain |
| reset_sync | asynchronous assertion and synchronous release of reset, one for each clock |

## 2. Band choice

The search counts feedback edges over 64 reference cycles with vctrl preset to 0.5 vdd. A ring
exactly on the channel gives 64 counts, so the target count is 64 for every channel. Code 0 is the
fastest band. The search starts from code 0 and tries the bits from b4 down to b0, keeping each bit
whose trial code still counts 64 or more. It therefore ends on the slowest code that still reaches
the target. The next slower code (one higher) is then counted too, and the code whose count lies
nearer to 64 is kept, the faster one on a tie. A plain search can otherwise stop a whole band step
from the target, which leaves too little of the window for a 10% drift of ring frequency with
temperature after calibration.

pump_trim then counts feedback edges over 128 reference cycles at 0.3 vdd (C3) and at 0.7 vdd (C7),
and extrapolates both to the window's ends, 0.25 vdd and 0.75 vdd:

    E_low  = C3 - (C7 - C3) / 8
    E_high = C7 + (C7 - C3) / 8

A band must leave 10% of frequency margin to either end for the target count of 128. When
E_high < 1.1 x 128 the band is moved one code faster, and when E_low > 0.9 x 128 one code slower. The
counts are then taken again. The band is moved at most twice, and calibration fails when the margins
are still short, or when both are short at once.

The model bench must carry cases that drift the ring by +10% and -10% after lock on the worst
channel, and show that vctrl stays inside the window.

## 3. Trim rule

The pump code comes from the difference of the two gain counts of the chosen band, rounded half up:

    D    = C7 - C3
    code = round(K / D),   K = 760

The difference scales with Kvco/N, since D = 128 x Kvco x 0.4 vdd / (N x fref), and the loop gain
scales with the pump current times Kvco/N. A code proportional to 1/D therefore holds the loop
gain across bands and channels. At the design point of the loop (Kvco = 5.8 GHz/V at N = 20 and
0.7 V, where D = 41.6) K gives code 18. Calibration fails when D is 0 or less, or when the code falls
outside 1 to 31. The largest code the rule gives is 30 (D = 25), and the smallest is 1 (D = 507 to
1520). The benches that need a trim code (pump, loop), the model and the RTL all follow this rule,
with counts that are whole numbers (edges counted, fractions dropped).

K is chosen to centre the loop bandwidth in its window of 5 to 15 MHz. The logic can read each gain
count one edge above or below the fit's, at the nominal level or at the level that the preset ladder
sets, and the model bench judges bandwidth and peaking at every code that this gives. Its figures
over every channel, band and such code are given in the following table, from the model bench
(`signoff sim signoff/cueva.toml model -j 1 --corner tt`, and likewise at ss and ff). The figures
for K = 665, the earlier constant, come from the same runs' parameters through the linear model
alone, and fall below 5 MHz at tt and ff.

| Corner | Bandwidth, K = 760 | Peaking, K = 760 | Bandwidth, K = 665 | Peaking, K = 665 |
|---|---|---|---|---|
| tt     | 5.86 to 11.65 MHz  | 0.83 dB          | 4.95 to 10.02 MHz  | 0.93 dB          |
| ss     | 8.50 to 12.23 MHz  | 0.50 dB          | 7.37 to 10.69 MHz  | 0.55 dB          |
| ff     | 5.54 to 13.27 MHz  | 1.20 dB          | 4.84 to 11.20 MHz  | 1.33 dB          |

## 4. Lock detection

At lock the feedback edges sit by the rising reference edge, half a period from the falling edge on
which the feedback count is sampled, so every reference cycle holds exactly one feedback edge.
lock_detect declares lock after 1024 consecutive cycles of exactly one edge each, and a cycle with
none or with two or more starts the run again. Over 1024 cycles a feedback clock that is off by a
fraction e gives 1024 (1 + e) edges, rounded up or down by its phase. The run can therefore not be
completed when the error is 1/1024 (0.098%) or more in either direction, whatever the phase, and a
loop 0.1% off or more is never declared locked.

Once lock is declared, the first cycle that does not hold exactly one edge is a loss of lock. One
feedback edge added or one missing gives such a cycle, and locked falls within 4 reference cycles
of the slipped edge. That is up to one cycle to the next sample, one and a half through the Gray
crossing to the detector's register and one for the sequencer's, 3.5 in all. A frequency error e
after lock brings a feedback edge onto the sampling edge within 1/(2e) cycles.

The tries are set back to 0 only once lock has held 2048 cycles. An open loop less than 0.098% off
can hold one edge a cycle long enough to be declared locked, but when it is more than about 1/3072
(0.033%) off it slips before the tries are cleared, so it still ends in FAIL after three tries.

Each count reaches the detector 2 cycles after a feedback edge by the rising reference edge, so the
locked output rises 1026 cycles after the first edge of the run, and never sooner than 1025 cycles
after release. Feedback aligned with the reference from the second cycle after release is therefore
declared locked 1025 to 1028 cycles after release. The figures of the rule are given in the
following table.

| Figure | Value |
|---|---|
| window, cycles of exactly one edge that declare lock | 1024 cycles |
| least frequency error never declared locked | 1/1024 (0.098%) |
| release to lock, feedback aligned from the second cycle after release | 1025 to 1028 cycles |
| slipped feedback edge to loss of lock | 4 cycles at most |
| release to a failed try when lock is not declared | 2048 cycles |
| lock held before the tries are cleared | 2048 cycles |

The logic bench must show that feedback 1%, 0.2% and 0.1% off in either direction whenever the loop
is released never locks and ends in FAIL, that one edge added and one removed after lock are each
reported as loss within the figure above, and that feedback aligned with the reference from release
locks within its figure. It must also sweep the release phase across a reference period at the
largest frequency error that pump_trim accepts, and declare lock in every case.

## 5. Ports

The ports of `cueva_ctrl` are given in the following table. The APB3 interface runs on the
reference (PCLK is refclk and PRESETn is rst_n).

| Port | Direction | Width | Reset | Function |
|---|---|---|---|---|
| refclk | in | 1 | | 250 MHz reference, clocks the registers and the sequencer |
| fb | in | 1 | | feedback from the counter, clocks the edge counter and the reference watch |
| rst_n | in | 1 | | asynchronous reset, active low |
| psel | in | 1 | | APB3 select |
| penable | in | 1 | | APB3 enable |
| pwrite | in | 1 | | APB3 write |
| paddr | in | 8 | | APB3 byte address |
| pwdata | in | 32 | | APB3 write data |
| prdata | out | 32 | 0 | APB3 read data |
| pready | out | 1 | 1 | always 1, no wait states |
| pslverr | out | 1 | 0 | asserted in the access phase of a refused RATIO or OVERRIDE write |
| en | out | 1 | 0 | PFD enable, 0 holds the PFD in reset |
| cal | out | 1 | 1 | filter preset switches on |
| lvl | out | 2 | 00 | preset level: 00 for 0.5 vdd, 01 for 0.3 vdd, 10 for 0.7 vdd |
| b | out | 5 | 0 | band code, 0 fastest |
| t | out | 5 | 16 | pump trim code |
| p | out | 4 | 10 | P of the counter |
| s | out | 1 | 0 | S of the counter |
| locked | out | 1 | 0 | lock declared |
| fail | out | 1 | 0 | calibration failed three times in a row |

## 6. Registers

The registers are 32-bit words, listed in the following table. Reads of other addresses return 0.
Writes to other addresses and to read-only registers are ignored without an error.

| Address | Name | Access | Fields |
|---|---|---|---|
| 0x00 | RATIO | RW | [3:0] P (reset 10), [4] S (reset 0) |
| 0x04 | OVERRIDE | RW | [4:0] band, [5] band_en, [12:8] trim, [13] trim_en (reset 0) |
| 0x08 | STATUS | RO | [0] locked, [1] fail, [2] ratio_error, [3] busy, [5:4] tries, [11:8] state |
| 0x0C | RESULT | RO | [4:0] band, [12:8] trim, [17:16] band moves by the margin check |
| 0x10 | COUNTS | RO | [10:0] C3, [26:16] C7 of the last gain counts |
| 0x14 | SEARCH | RO | [10:0] last 64-cycle count, [20:16] the band it was taken in |

A RATIO write with P outside 5 to 10, or with P = 10 and S = 1, is refused. pslverr is then
asserted, RATIO keeps its value and ratio_error is set. An accepted RATIO write clears ratio_error
and restarts calibration from its first preset, with tries at 0 and fail cleared. An OVERRIDE
write restarts calibration in the same way. An OVERRIDE write with trim_en set and a trim of 0 is
refused, because code 0 turns the pump off and leaves the loop open. pslverr is then asserted,
OVERRIDE keeps its value and calibration is not restarted. With band_en set the search is skipped and the
override band is measured, and a short margin fails the try instead of moving the band. With
trim_en set the override trim is used in place of the trim rule, while the gain counts and the
margin check still run. RESULT holds the band of the last gain measurement and the trim in use.

The state field of STATUS takes the values in the following table. busy is set in every state but
LOCKED and FAIL.

| State | Name | en | cal | lvl |
|---|---|---|---|---|
| 0 | PRESET | 0 | 1 | 00 |
| 1 | SEARCH | 0 | 1 | 00 |
| 2 | GAIN | 0 | 1 | 01, then 10 |
| 3 | RELEASE | 0 | 1 | 00 |
| 4 | ACQUISITION | 1 | 0 | 00 |
| 5 | LOCKED | 1 | 0 | 00 |
| 6 | FAIL | 0 | 1 | 00 |

## 7. Sequence

Calibration starts when reset is released and at every restart. Its steps are given in the
following table in reference cycles. A few cycles of handover between steps are not listed.

| Step | Cycles |
|---|---|
| preset to 0.5 vdd | 88 |
| search, five trials from b4 down to b0 at 0.5 vdd, each 2 settle, 2 crossing and 64 counted | 340 |
| count of code 0, only when the search keeps no bit | 68 |
| count of the next slower code, skipped at code 31 | 68 |
| gain counts at 0.3 vdd and at 0.7 vdd, each 88 preset, 2 crossing and 128 counted | 436 |
| up to two band moves by the margin check, each repeating the gain counts | 0 to 872 |
| preset to 0.5 vdd from the end of the last gain count, margin check and trim division included, then release with cal 0 and en 1 | 88 |
| lock detector, 1024 cycles of exactly one feedback edge | 1025 and the acquisition |

Every counted window starts 2 cycles after its settle or preset, because the feedback count reaches
the reference domain through the Gray crossing 1.5 to 2.5 cycles late. Counts are whole edges in
11 bits, and they saturate at 2047 rather than wrap, since the ring's top gives far more than 128
edges in a window. A try fails when the margin check or the trim rule fails, when lock is not
declared within 2048 cycles of release, when lock is lost, and when the reference has stopped. A
failed try starts again from the first preset. Three failed tries in a row park the sequencer in
FAIL, and tries is set back to 0 once lock has held 2048 cycles.

A cold start without a band move declares lock 8.21 to 8.28 us after reset release, and one with a
move 9.95 to 9.99 us, against the 10 us of the lock time. The loop's own acquisition takes 0 to 19
cycles of it. These figures come from the logic bench run with `--crossings` on fits made by
`make fits` after the ring was scaled by 3, where only ss with passives -20% moved the band, on six
of the eleven channels. A second move adds another 436 cycles and can't fit.

## 8. Reference watch

The reference domain has no clock when the reference stops, so the watch runs on the feedback.
The reference's rising and falling edges each advance a 5-bit Gray counter, and both counters are
synchronised into the feedback domain by two flops. When neither count changes for 5 feedback
cycles after the synchronisers, ref_lost is asserted and forces en and locked low outside the
reference domain. At lock this is 8 feedback cycles after the first missing reference edge. A
single toggle would alias whenever the feedback runs at half the reference rate or slower, as it
does in slow bands during the search, while these counters alias only below 1/32 of the reference
rate. ref_lost clears at the next reference edge, and the sequencer then fails the try.
