* test netlist for the d2s bench: a converter, a delay cell and a ring
.subckt ring_cell inp inn outp outn vbn vbp vdd vss
Nin1  outn inp  tail vss nmos_slvt nfin=64 l=20n  $ input
Nin2  outp inn  tail vss nmos_slvt nfin=64
+ l=20n
Ntail tail vbn  vss  vss nmos_lvt  nfin=48 l=40n
Ctail tail vss {cwire}
.ends ring_cell

.subckt ring vbn vbp op on vdd vss
X1    on  op  s1p s1n vbn vbp vdd vss ring_cell
X4    s1p s1n op  on  vbn vbp vdd vss ring_cell
.ends ring

.subckt d2s ip in out vdd vss
Ccoup ip   bias {4f*cap_spread}
Rbias bias out  {1meg*res_spread}
Nup   out  bias vdd vdd pmos_lvt nfin=2 l=20n  $ pull-up
Ndn   out  bias vss vss nmos_lvt nfin=2 l=20n
.ends d2s
