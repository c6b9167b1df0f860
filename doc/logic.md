# CUEVA logic

The logic is written in `rtl/`, one module a file, with `cueva_ctrl` as its top and an APB3
register block. After reset it presets the filter in the slowest band, searches the band, measures
the band's gain, checks its margin, sets the pump trim, releases the loop and watches lock on the
PFD's phase window. It sets the enable of an output clock gate only while lock is declared. A lost lock is first
reacquired in the same band and trim, and calibration runs again only when that fails. It
calibrates up to three times before it parks in its fail state. Every output is defined by the
asynchronous reset alone. `make lint` reads the RTL in Yosys and synthesises it without latches,
and the reset test (bench `reset`) runs it in Icarus.

## 1. Modules

The logic is synthesisable SystemVerilog on the 250 MHz reference clock, with an asynchronous reset
that is released synchronously. Feedback edges are counted in their own domain, passed over in Gray
code and sampled on the falling reference edge, and a second flop takes the sample on the rising
edge, so the count logic behind it has a whole reference cycle. The feedback counter's upper half
steps on a carry registered one edge ahead, so it keeps up with the feedback at the ring's top. The
modules are listed in the following table.

| Module | Duty |
|---|---|
| cueva_ctrl | top: registers to sequencer to analog codes, the synchronisers of win, late and clk_valid, the output gate enable |
| sequencer | reset, preset, band search, gain measurement, band check, trim, release, lock watch, reacquisition, relock (3 tries, then fail), power-down |
| band_search | 5-step binary search on 64-cycle counts at 0.5 vdd |
| pump_trim | counts at 0.3 vdd and 0.7 vdd over 128 cycles; code = round(K / difference) |
| lock_detect | lock after 64 consecutive cycles with win high and exactly one feedback edge, loss at the first cycle without |
| ref_watch | a stopped reference clears lock and holds the PFD in reset within 8 feedback cycles |
| registers | APB3; P, S, overrides, power-down, status, results; a ratio outside 10 to 20 and a trim override of 0 are refused |
| fb_count | feedback edge counter in Gray code and its crossing into the reference domain |
| synchroniser | two flops on the rising or the falling clock edge |
| reset_sync | asynchronous assertion and synchronous release of reset, one for each clock |

## 2. Band choice

The search counts feedback edges over 64 reference cycles with vctrl preset to 0.5 vdd. A ring
exactly on the channel gives 64 counts, so the target count is 64 for every channel. Code 0 is the
fastest band. In reset and in every first preset the band is code 31, the slowest, so the ring
starts below every channel, and the search then runs with the output gate enable low. The search starts
from code 0 and tries the bits from b4 down to b0, keeping each bit whose trial code still counts 64
or more. It therefore ends on the slowest code that still reaches the target. The next slower code (one higher) is then counted too, and the code whose count lies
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

The PFD (`blocks/pfd.sp`) reports on its win output whether the last pair of reference and
feedback edges lay closer than its window W, and on late whether the feedback edge came after the
reference edge. A pair signal runs from the first edge of a pair to the second, and a delay chain
on it is sampled at the end of the reset pulse, so the window is on the difference of the two
edges, not on the width of the up and down pulses, which carry the reset pulse. An earlier tap of
the chain clears win when the second edge of a pair has not come, without a clock, and en low
clears it too. win rises again only when a later pair lands inside the window. The model bench
measures W on each side at every corner (pfd_window_early_ps and pfd_window_late_ps, held to 70 to
110 ps), and the loop model's PFD takes the narrower side as its window. The clear follows a lone
edge by 150 to 250 ps, about two windows, since it must stay behind the window at every corner.
The model's PFD clears W after the lone edge, which is earlier, and the difference is a fraction of
the half reference period before the falling edge at which the logic samples. Both signals are
settled well before the falling reference edge while the loop is near lock. late takes part in no
decision of the logic and is read in STATUS.

win and late are each taken by two flops on the falling reference edge, so the detector reads the
pair of the rising edge one and a half cycles before. A change of either near the falling edge can
leave the first flop metastable, and it then has a whole reference period to resolve before the
second flop takes it. Such a change only moves its effect by one cycle. Lock needs 64 samples of
win high in a row, so no lock is declared on one doubtful sample, and loss is reported one cycle
later at worst. The two signals are never read as a pair.

lock_detect counts a cycle as good when win was high and the cycle held exactly one feedback edge.
The count of edges costs nothing, since the feedback counter is there for calibration, and it
catches a PFD whose window reads high in error. Lock is declared after 64 good cycles in a row, and
the first cycle that is not good is a loss of lock. A loop with a frequency error e moves its edges
apart by e T in each reference period T, so it can stay inside a window of ±W for at most 2W / (e T)
cycles. At W = 110 ps a loop 0.1% off drifts 4 ps a cycle and leaves the window within 55 cycles,
and no error above 2W / (64 T) = 0.086% is ever declared locked. A slipped or added edge on either
input opens a pair that can't close within the window, so win falls at once.

The figures of the detector are given in the following table. The release-to-lock count holds two
cycles for the first pair inside the window (the first reference edge after release pairs with no
feedback edge), one and a half through the synchroniser, 64 in the detector, and one each for the
sequencer and its locked flop.

| Figure | Value |
|---|---|
| good cycles in a row that declare lock | 64 |
| least frequency error never declared locked, W = 110 ps | 0.086% |
| release to lock, feedback aligned from the second cycle after release | 69 to 70 cycles |
| slipped edge to loss of lock | 2W / T + 4.5 cycles at most (4.56 at W = 110 ps) |
| release to a failed try when lock is not declared | 2048 cycles |
| lost lock to a failed try when it is not reacquired | 512 cycles |
| lock held before the tries are cleared | 2048 cycles |

## 5. Output gate and power-down

The logic holds the enable of an output clock gate in a flop that is set as lock is declared and
that win clears asynchronously. It stays low until lock is declared anew after a loss. The clear is
released as win rises, which may fall near a reference edge, but the flop's next value is then 0 as
well, since a new lock needs 64 cycles of win high, so no recovery race can set it. The flop drives
open, and the sequencer reads it through a synchroniser and treats a gate that win closed without
the detector seeing it as a lost lock. The analog top has no output gate yet, so open drives
nothing, clk_valid must be tied low (STATUS then reads clk_valid as 0) and the spine is driven
ungated by the converter. The loop model carries the gate that the logic is designed for (open AND
win, taken while the clock is low), and with it the spine sees no cycle faster than the channel
plus 2% in any case of the logic bench.

A lost lock is reacquired with band and trim held and the loop released (state REACQUISITION).
When lock is declared again within 512 cycles the gate enable is set again, and otherwise the try
fails and calibration starts from its first preset. After a slipped edge the loop model locks again
within 74 to 164 cycles at tt, and 172 cycles after a reference that stopped for 1 us came back.
A stopped reference is taken as a lost lock too, once it is back.

pd is the power-down bit of CONTROL. While it is set the sequencer is held in its first preset, en
and cal are low, so the PFD is held in reset and the preset ladder is off, and open is low. The
ring, replica and pump have no power-down input yet, so the pd output drives nothing and they keep
running. Clearing pd starts calibration from its first preset.

## 6. Ports

The ports of `cueva_ctrl` are given in the following table. The APB3 interface runs on the
reference (PCLK is refclk and PRESETn is rst_n).

| Port | Direction | Width | Reset | Function |
|---|---|---|---|---|
| refclk | in | 1 | | 250 MHz reference, clocks the registers and the sequencer |
| fb | in | 1 | | feedback from the counter, clocks the edge counter and the reference watch |
| rst_n | in | 1 | | asynchronous reset, active low |
| win | in | 1 | | PFD's last pair inside its window, asynchronous; taken on the falling reference edge through two flops, and clears open at once as it falls |
| late | in | 1 | | PFD's last feedback edge after the reference edge, asynchronous; taken like win |
| clk_valid | in | 1 | | state of the output gate, asynchronous; taken on the rising reference edge through two flops; tied low, since the analog top has no gate yet |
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
| b | out | 5 | 31 | band code, 0 fastest |
| t | out | 5 | 16 | pump trim code |
| p | out | 4 | 10 | P of the counter |
| s | out | 1 | 0 | S of the counter |
| locked | out | 1 | 0 | lock declared |
| fail | out | 1 | 0 | calibration failed three times in a row |
| open | out | 1 | 0 | output gate enable: set as lock is declared, cleared as lock is lost or at once when win falls; drives nothing, since the analog top has no gate yet |
| pd | out | 1 | 0 | power-down of ring, replica and pump, from CONTROL; drives nothing, since those blocks have no power-down input yet |

## 7. Registers

The registers are 32-bit words, listed in the following table. Reads of other addresses return 0.
Writes to other addresses and to read-only registers are ignored without an error.

| Address | Name | Access | Fields |
|---|---|---|---|
| 0x00 | RATIO | RW | [3:0] P (reset 10), [4] S (reset 0) |
| 0x04 | OVERRIDE | RW | [4:0] band, [5] band_en, [12:8] trim, [13] trim_en (reset 0) |
| 0x08 | STATUS | RO | [0] locked, [1] fail, [2] ratio_error, [3] busy, [5:4] tries, [6] clk_valid, [11:8] state, [12] win, [13] late |
| 0x0C | RESULT | RO | [4:0] band (reset 31), [12:8] trim, [17:16] band moves by the margin check |
| 0x10 | COUNTS | RO | [10:0] C3, [26:16] C7 of the last gain counts |
| 0x14 | SEARCH | RO | [10:0] last 64-cycle count, [20:16] the band it was taken in |
| 0x18 | CONTROL | RW | [0] pd (reset 0) |

A RATIO write with P outside 5 to 10, or with P = 10 and S = 1, is refused. pslverr is then
asserted, RATIO keeps its value and ratio_error is set. An accepted RATIO write clears ratio_error
and restarts calibration from its first preset, with tries at 0 and fail cleared. An OVERRIDE
write restarts calibration in the same way. An OVERRIDE write with trim_en set and a trim of 0 is
refused, because code 0 turns the pump off and leaves the loop open. pslverr is then asserted,
OVERRIDE keeps its value and calibration is not restarted. With band_en set the search is skipped and the
override band is measured, and a short margin fails the try instead of moving the band. With
trim_en set the override trim is used in place of the trim rule, while the gain counts and the
margin check still run. RESULT holds the band of the last gain measurement and the trim in use. A
CONTROL write sets or clears pd and restarts nothing by itself. clk_valid, win and late in STATUS
are the values of their synchronisers.

The state field of STATUS takes the values in the following table. busy is set in every state but
LOCKED and FAIL. en and locked come from flops a cycle after the state, since a decode of the state
can glitch as several of its bits change, and a glitch on en would reset the PFD and its window.
cal is low while pd is set.

| State | Name | en | cal | lvl | b |
|---|---|---|---|---|---|
| 0 | PRESET | 0 | 1 | 00 | 31, or the override band |
| 1 | SEARCH | 0 | 1 | 00 | trial code |
| 2 | GAIN | 0 | 1 | 01, then 10 | code under count |
| 3 | RELEASE | 0 | 1 | 00 | calibrated band |
| 4 | ACQUISITION | 1 | 0 | 00 | calibrated band |
| 5 | LOCKED | 1 | 0 | 00 | calibrated band |
| 6 | FAIL | 0 | 1 | 00 | last band |
| 7 | REACQUISITION | 1 | 0 | 00 | calibrated band |

## 8. Sequence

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
| preset to 0.5 vdd from the end of the last gain count, margin check and trim division included, then release with cal 0 and en 1 | 89 |
| lock detector, 64 good cycles | 69 and the acquisition |

Every counted window starts 2 cycles after its settle or preset, because the feedback count reaches
the reference domain through the Gray crossing 1.5 to 2.5 cycles late. Counts are whole edges in
11 bits, and they saturate at 2047 rather than wrap, since the ring's top gives far more than 128
edges in a window. A try fails when the margin check or the trim rule fails, when lock is not
declared within 2048 cycles of release, when a lost lock is not declared again within 512 cycles,
and when the reference stops during calibration or acquisition. A failed try starts again from the
first preset. Three failed tries in a row park the sequencer in FAIL, and tries is set back to 0
once lock has held 2048 cycles.

With the window at 70 ps, its narrowest, a cold start without a band move declares lock 4.43 to
5.15 us after reset release at tt, 4.44 to 5.57 us at ss and 4.43 to 4.86 us at ff. A cold start
with two band moves declares lock 7.96 to 9.18 us after reset release, the slowest at ss-cold on
N = 17, against the 10 us of the lock time. These figures come from the logic bench (`python3
benches/logic.py`) on the committed fits, with the fits of tt, ss and ff carrying the supply
transfer of a model bench run of this commit.

## 9. Reference watch

The reference domain has no clock when the reference stops, so the watch runs on the feedback.
The reference's rising and falling edges each advance a 5-bit Gray counter, and both counters are
synchronised into the feedback domain by two flops. When neither count changes for 5 feedback
cycles after the synchronisers, ref_lost is asserted and forces en and locked low outside the
reference domain. At lock this is 8 feedback cycles after the first missing reference edge. A
single toggle would alias whenever the feedback runs at half the reference rate or slower, as it
does in slow bands during the search, while these counters alias only below 1/32 of the reference
rate. The loss toggles a flag that crosses into the reference domain, where the sequencer takes it as
a lost lock once the reference is back (or fails the try during calibration). ref_lost is cleared
only when the reference runs again and that flag has come back into the feedback domain through a
synchroniser. locked and open can then not rise for the few cycles that the sequencer still needs
to leave LOCKED.
