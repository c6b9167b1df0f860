# Loop bench operating point fails with every block on transistors

The open-loop check run of the loop bench with the replica, ring, converter, prescaler and counter
all on transistors (open_final at tt, vctrl 0.358 V, band 5) failed before its first time point.
Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient
operating point ended in "timestep too small" with every node of the replica and ring at nan. The
same run with the counter as its stand-in had converged. The converter is AC coupled, so the .ic
kick on the ring never reaches it at DC and its output rests near mid-rail. The prescaler's clock
then sits between the rails, and the outputs of its two TSPC stages are held only by leakage.

Two fixes were tried first. A shunt of 1e8 ohm on every node (`rshunt`) converged, but it puts a
100 ns time constant on a 1 fF dynamic node and nanoamperes of leakage on vctrl. Starting powered
down instead (a 0.5 ns supply ramp and `uic`) needed no operating point, but the pump's bias
(146 kOhm into the gates of every current cell) then took hundreds of nanoseconds to settle. In the
settling run at tt the pump drove vctrl up by 2 mV in the first 35 ns after release while the
feedback edge was early, and the phase error grew from -100 ps to -277 ps before the loop turned it.

The bench now solves a normal operating point with the clock net held low and the prescaler's two
dynamic nodes (a at vdd, b at 0) set by `.ic`, next to the presets of vctrl and the R-C1 node and
the 50 mV kick on the ring. The operating point then converges at every corner, and every bias
node starts settled.
