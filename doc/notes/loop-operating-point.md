# Loop bench operating point fails with every block on transistors

The open-loop run of the loop bench with the replica, ring, converter, prescaler and counter all on
transistors (open_final at tt, vctrl 0.358 V, band 5) failed before its first time point. Dynamic
gmin stepping, true gmin stepping and source stepping all failed, and the transient operating point
ended in "timestep too small" with every node of the replica and ring at nan. The same run with the
counter as its stand-in had converged. The self-biased converter rests with every stage at its trip
point, where the gain is highest, and the prescaler's dynamic nodes are held only by leakage at DC,
so Newton's matrix is close to singular.

A shunt of 1e8 ohm on every node (`rshunt`) let the operating point converge, but it puts a 100 ps
time constant on a 1 fF dynamic node of the prescaler and 3.5 nA of leakage on vctrl, so it would
change what is being measured. Every run of the loop bench now starts powered down instead: the
supply ramps from 0 to vdd in 0.5 ns, the transient starts with `uic`, and vctrl, the R-C1 node and
a 50 mV kick on the ring's last stage are set by `.ic`. No operating point is solved, and the PFD is
held in reset (en low) until 2 ns, after the converter's self-bias has settled.
