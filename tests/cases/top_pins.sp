* top netlist for the logic bench's pin reader
.subckt other a b
xa a b inv
.ends other

.subckt cueva ref en win
+ late clk_valid fb vdd vss
xpfd ref fb en up upb dn dnb win
+ late vdd vss pfd
xdiv clk q vdd vss div
Cl   clk_valid vss 1f
.ends cueva
