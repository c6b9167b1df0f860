# Replica start-up from a supply ramp

The replica's reference loop (Nd, Rr, the mirror Npa, Npb, Npr and its amplifier) has a second
state in which no current flows. A start-up circuit must leave that state after every power-up,
and the bias (x, vbn and vbp) must be up early enough that the lock from cold start, band search
included, still fits in 10 us. The start-up bench (`signoff sim signoff/cueva.toml startup`) runs
the replica with its top-level loads from supply ramps of 1 ns, 100 ns and 10 us at 25, -20 and
125 C, with no initial condition, and times x to 5% and vbn and vbp to 1% of their operating
points from the moment vdd passes 0.665 V.

## 1. Cause

The former start-up (Npsu, Nsu, Npsb, Nnsb, Npst) pulled vgn up while x was low. Nsr's current
reaches vgp only through the cascode Nsrc, whose gate is x, and Npa's current reaches x only
through the cascode Npac, whose gate vcg is set by Ncc, also on x, through the 2 us filter Rcg,
Ccg. At x = 0 all three are off, and only the subthreshold leakage of Nsrc moved vgp. The time to
start therefore followed the temperature, from microseconds at 125 C to milliseconds at -20 C, and
x sat at 20 to 130 mV meanwhile. The detector's slvt Nsu also tripped as low as 0.09 V on x at 125
C, so it released while x was far from its point.

## 2. Start-up circuit

The detector now uses an lvt Nsu, which trips at 0.19 to 0.26 V on x for vdd from 0.665 to 0.735 V
(a DC sweep of the two devices at the corners and temperature ends). Its output sg clears two RC
timers while x is low, and each timer runs once x has tripped it.

| Part | Devices | Action while held | Hold at tt |
|---|---|---|---|
| Detector | Npsu, Nsu, Npsb, Nnsb | sg high while x is below the trip | as long as x is low |
| vgn pull-up | Npst | vgn to vdd, Nsr fully on | as long as x is low |
| Short timer | Npsr, Rsgr, Cts, Npsa, Nnsa | Nssp pulls vgp, Nssc pulls vcas | about 0.55 us after the trip |
| Long timer | Npsw, Rsgw, Ctl, Npsq, Nnsq, Npsd, Nnsd | vcg, vgf and vref tied to vcas, vgp and vs | about 7 us after the trip |
| Bypass switches | Nbcg, Nbcn, Nbgf, Nbgn, Nbvf | short Rcg, Rgf and Rvf | with the long timer |

Nssp pulls vgp past Nsrc, and Nssc takes vcg, the gate of Npac, down past Ncc, so current reaches
the loop whatever x is. The switches hold the three 2 us filter nodes on their drivers, so they
start at their levels and the filters carry no error when they open. Since no DC current flows in
Rcg, Rgf and Rvf, the bias is at its operating point while the switches are still closed. The long
hold covers a 10 us supply ramp, because at 125 C the detector can trip while vdd is still low and
the loop's levels are not yet final.

At rest both timers sit at vdd, sga and sgq at vss and sgd at vdd, so the sinks are off and the
switches see no voltage across them. The start-up then draws only the detector's current through
Npsu, much as before. The metered operating points (the start-up's supply and ground pins on
zero-volt sources) are given in the following table.

| Corner | Start-up current, former | Start-up current, present |
|---|---|---|
| tt, 0.7 V, 25 C | 1.090 uA | 1.091 uA |
| ss, 0.665 V, 125 C | 0.908 uA | 0.941 uA |
| ff, 0.735 V, -20 C | 1.909 uA | 1.909 uA |

## 3. Results

The bench's figures before and after the fix are given in the following table. The former replica
reached no point within the 10 us window in most cases, so its figure is a lower bound.

| Corner | bias_us, former | bias_us, present | settle_us, present | CPU minutes |
|---|---|---|---|---|
| tt | 10 (lower bound) | 0.911 | 1.754 | 0.76 |
| ss | 10 (lower bound) | 1.136 | 2.363 | 0.50 |
| ff | 10 (lower bound) | 0.642 | 1.068 | 0.60 |
| ss, -20 C | 10 (lower bound) | 1.136 | 2.363 | 0.51 |
| ff, 125 C, 0.665 V | not run | 0.513 | 1.020 | 0.57 |

The former figures come from `signoff sim signoff/cueva.toml startup --corner tt` on the commit
that added the bench, and from the same script on the former netlist at ss and ff. At tt only the
10 us ramp at 125 C reached x (8.0 us), and at ff only 125 C did (4.1 to 6.4 us). The present
figures come from `signoff sim signoff/cueva.toml startup --corner tt -j 1` and the same command
at ss, at ff, with `--at temp=-20` at ss and with `--at temp=125 --at vdd=0.665` at ff. The
slowest case is the 1 ns ramp at 25 C at tt and at 125 C at ss, where x swings by about 5% either
way when the sinks let go. With the model's worst cold-start lock time (5.57 us at ss), x is up
with 3.3 us to spare.

The replica's operating point did not move. Its x, y, vgn, vgp, vref, vbn and vbp at vctrl of 0.3,
0.5 and 0.7 vdd at tt, ss and ff differ from the former netlist's by at most 6 uV (vgn at ss). The
tuning bench at tt (`signoff sim signoff/cueva.toml tuning --corner tt -j 1`) gives the range,
overlap and step margin of the clean-clone run on 35f4fd1 to four digits. The supply spur from 1
mV of ripple came out at -63.9 dBc against -63.3 dBc, and at -62.9 dBc in a run of the same bench
before the nodeset of section 5, so it moves by about 0.5 dB from run to run.

The ring (band code 16, vctrl at 0.5 vdd) behind the present replica is oscillating 1.2 us after a
1 ns ramp, where the saved window starts, at 2.42 GHz at tt and at 1.52 GHz at ss, -20 C, with
0.29 and 0.31 V peak between op and on (a 1.6 us transient of replica and ring with no initial
condition).

## 4. Bench

The solver stalled with "Timestep too small" on x at the start-up's trip, at every single step
bound from 0.5 to 5 ns in some case and at the default reltol. The bench tightens reltol to 1e-4,
bounds the step through the ramp and the first 50 ns after it, and reruns a stalled case at the
next of six step bounds. It prints the count as stalled_runs (one to three a corner).

## 5. Operating point with the ring

The operating point of replica and ring together remains the weak point at ss, -20 C. The tuning
bench there (`signoff sim signoff/cueva.toml tuning --corner ss --at temp=-20`) failed at code 4
with "Transient op failed" on x, where the former replica failed the same crossing at code 17. The
same code 4 deck converged with the former replica, and with the present one once the start-up's
nodes were given a nodeset at their rest levels (sg, sga and sgq at vss, sgr, sgw and sgd at vdd).
The replica now carries that nodeset, a hint to the solver that leaves the operating points above
unchanged. The crossing still fails, now at code 3 with the same message, so the start-up's extra
nodes make that operating point harder to find than it was.

The benches' fallbacks are still needed. At ff the pump bench (`signoff sim signoff/cueva.toml
pump --corner ff`) held 3 balances and 14 starts, and met every row with the figures of the
clean-clone run. The tuning bench at ss and at ff (`signoff sim signoff/cueva.toml tuning --corner ss`, then ff)
met every row with no held balance.

## 6. Limits

While the long timer holds, the filters are bypassed, so the reference's noise reaches Npfx and
the cascode gates unfiltered for up to about 10 us at ss (the timer scales with res_spread and
cap_spread). This overlaps the lock. The operating point is the same, and no step of vbn or vbp
shows at 1 mV resolution when the switches open (tt, 1 ns ramp).
