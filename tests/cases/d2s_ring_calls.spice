* test netlist for the d2s bench: ring calls over continuation lines and with comments
.subckt ring_cell inp inn outp outn vbn vdd vss
Nin1  outn inp  vss vss nmos_slvt nfin=64 l=20n
Nin2  outp inn  vss vss nmos_slvt nfin=64 l=20n
.ends ring_cell

.subckt load_cell a b vss
Cl    a b {1f}
.ends load_cell

.subckt ring vbn op on vdd vss
Xa    on  op  sap san vbn vdd vss ring_cell  $ stage a
Xb    sap san sbp sbn
+ vbn vdd vss ring_cell  $ stage b, not a ring_cell copy
xc    sbp sbn op  on  vbn vdd vss RING_CELL ; ring_cell of stage c
Xload op on vss load_cell  $ ring_cell output load
.ends ring

.subckt d2s ip in out vdd vss
Nup   out  ip vdd vdd pmos_lvt nfin=2 l=20n
.ends d2s
