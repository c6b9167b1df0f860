* ------------------------------------------------------------------------------
* cueva.sp  CUEVA clock generator top level
* ------------------------------------------------------------------------------
* Wires the eight leaves. Codes and controls come from the logic, which is
* not part of this netlist; clk drives the spine, whose load is the user's.

.subckt cueva ref en t4 t3 t2 t1 t0 cal lvl1 lvl0 b4 b3 b2 b1 b0 p3 p2 p1 p0 s
+ clk fb win late vctrl vdd vss

* phase detector and pump
xpfd   ref fb en up upb dn dnb win late vdd vss pfd
xpump  up upb dn dnb t4 t3 t2 t1 t0 vctrl vdd vss pump
xfilt  vctrl cal lvl1 lvl0 vdd vss filter

* oscillator
xrep   vctrl vbn vbp vdd vss replica
xring  vbn vbp b4 b3 b2 b1 b0 op on vdd vss ring
xd2s   op on clk vdd vss d2s

* feedback divider
xpresc clk mc q vdd vss presc
xcount q p3 p2 p1 p0 s mc fb vdd vss counter

* wire load on the nets between blocks
Cup    up   vss {cwire}
Cupb   upb  vss {cwire}
Cdn    dn   vss {cwire}
Cdnb   dnb  vss {cwire}
Cvbn   vbn  vss {cwire}
Cvbp   vbp  vss {cwire}
Cop    op   vss {cwire}
Con    on   vss {cwire}
Cmc    mc   vss {cwire}
Cq     q    vss {cwire}
Cwin   win  vss {cwire}
Clate  late vss {cwire}

.ends cueva
