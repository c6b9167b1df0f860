* top netlist without its end line
.subckt cueva ref en win fb vdd vss
xpfd ref fb en up upb dn dnb win vdd vss pfd
