* ------------------------------------------------------------------------------
* counter.sp  pulse-swallow counter for the 2/3 prescaler
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------

.subckt counter_inv a y vdd vss
N1 y a vdd vdd pmos_lvt nfin=1 l=20n    $ minimum
N2 y a vss vss nmos_lvt nfin=1 l=20n    $ minimum
.ends counter_inv

.subckt counter_nor2 a b y vdd vss
N1 ya a  vdd vdd pmos_lvt nfin=2 l=20n  $ two-high stack
N2 y  b  ya  vdd pmos_lvt nfin=2 l=20n  $ two-high stack
N3 y  a  vss vss nmos_lvt nfin=1 l=20n  $ minimum
N4 y  b  vss vss nmos_lvt nfin=1 l=20n  $ minimum
Cya ya vss {cwire}
.ends counter_nor2

.subckt counter_nor3 a b c y vdd vss
N1 ya a  vdd vdd pmos_lvt nfin=2 l=20n  $ three-high stack
N2 yb b  ya  vdd pmos_lvt nfin=2 l=20n  $ three-high stack
N3 y  c  yb  vdd pmos_lvt nfin=2 l=20n  $ three-high stack
N4 y  a  vss vss nmos_lvt nfin=1 l=20n  $ minimum
N5 y  b  vss vss nmos_lvt nfin=1 l=20n  $ minimum
N6 y  c  vss vss nmos_lvt nfin=1 l=20n  $ minimum
Cya ya vss {cwire}
Cyb yb vss {cwire}
.ends counter_nor3

* y = not (a or b or (c and d))
.subckt counter_aoi a b c d y vdd vss
N1 ya a  vdd vdd pmos_lvt nfin=2 l=20n  $ three-high stack
N2 yb b  ya  vdd pmos_lvt nfin=2 l=20n  $ three-high stack
N3 y  c  yb  vdd pmos_lvt nfin=2 l=20n  $ three-high stack
N4 y  d  yb  vdd pmos_lvt nfin=2 l=20n  $ three-high stack
N5 y  a  vss vss nmos_lvt nfin=1 l=20n  $ minimum
N6 y  b  vss vss nmos_lvt nfin=1 l=20n  $ minimum
N7 y  c  yc  vss nmos_lvt nfin=1 l=20n  $ minimum
N8 yc d  vss vss nmos_lvt nfin=1 l=20n  $ minimum
Cya ya vss {cwire}
Cyb yb vss {cwire}
Cyc yc vss {cwire}
.ends counter_aoi

* y = a when sel is high, else b
.subckt counter_mux a b sel selb y vdd vss
N1 y sel  a vss nmos_lvt nfin=1 l=20n   $ minimum
N2 y selb a vdd pmos_lvt nfin=1 l=20n   $ minimum
N3 y selb b vss nmos_lvt nfin=1 l=20n   $ minimum
N4 y sel  b vdd pmos_lvt nfin=1 l=20n   $ minimum
.ends counter_mux

* rising-edge master-slave flop, ck and ckb from the block's clock buffer
.subckt counter_dff d ck ckb q vdd vss
* master, open while ck is low
N1  m  ckb d   vss nmos_lvt nfin=1 l=20n  $ minimum
N2  m  ck  d   vdd pmos_lvt nfin=1 l=20n  $ minimum
N3  mb m   vdd vdd pmos_lvt nfin=1 l=20n  $ minimum
N4  mb m   vss vss nmos_lvt nfin=1 l=20n  $ minimum
N5  mf mb  vdd vdd pmos_lvt nfin=1 l=20n  $ keeper
N6  mf mb  vss vss nmos_lvt nfin=1 l=20n  $ keeper
N7  m  ck  mf  vss nmos_lvt nfin=1 l=20n  $ keeper
N8  m  ckb mf  vdd pmos_lvt nfin=1 l=20n  $ keeper

* slave, open while ck is high
N9  s  ck  mb  vss nmos_lvt nfin=1 l=20n  $ minimum
N10 s  ckb mb  vdd pmos_lvt nfin=1 l=20n  $ minimum
N11 q  s   vdd vdd pmos_lvt nfin=2 l=20n  $ drives up to four gates
N12 q  s   vss vss nmos_lvt nfin=2 l=20n  $ drives up to four gates
N13 sf q   vdd vdd pmos_lvt nfin=1 l=20n  $ keeper
N14 sf q   vss vss nmos_lvt nfin=1 l=20n  $ keeper
N15 s  ckb sf  vss nmos_lvt nfin=1 l=20n  $ keeper
N16 s  ck  sf  vdd pmos_lvt nfin=1 l=20n  $ keeper

Cm  m  vss {cwire}
Cmb mb vss {cwire}
Cmf mf vss {cwire}
Cs  s  vss {cwire}
Csf sf vss {cwire}
.ends counter_dff

* ------------------------------------------------------------------------------
* Counter
* ------------------------------------------------------------------------------

.subckt counter ck p3 p2 p1 p0 s mc fb vdd vss

* clock buffer
N1 ckb ck  vdd vdd pmos_lvt nfin=4 l=20n  $ 24 transfer gates
N2 ckb ck  vss vss nmos_lvt nfin=3 l=20n  $ 24 transfer gates
N3 ckd ckb vdd vdd pmos_lvt nfin=4 l=20n  $ 24 transfer gates
N4 ckd ckb vss vss nmos_lvt nfin=3 l=20n  $ 24 transfer gates

* count register
xc0 n0 ckd ckb c0 vdd vss counter_dff
xc1 n1 ckd ckb c1 vdd vss counter_dff
xc2 n2 ckd ckb c2 vdd vss counter_dff
xc3 n3 ckd ckb c3 vdd vss counter_dff
xi0 c0 c0b vdd vss counter_inv
xi1 c1 c1b vdd vss counter_inv
xi2 c2 c2b vdd vss counter_inv
xi3 c3 c3b vdd vss counter_inv

* The count runs down from P and reloads after 1. The states 0 and 11 to 15
* are reached only from power-up, and 0 also reloads.
xtc  c1 c2 c3 tc vdd vss counter_nor3
xtcb tc tcb vdd vss counter_inv

* decrement
xb1  c0  c1 b1 vdd vss counter_nor2
xb1b b1  b1b vdd vss counter_inv
xb2  b1b c2 b2 vdd vss counter_nor2
xb2b b2  b2b vdd vss counter_inv
xd1  c1  c1b c0 c0b d1 vdd vss counter_mux
xd2  c2b c2  b1 b1b d2 vdd vss counter_mux
xd3  c3b c3  b2 b2b d3 vdd vss counter_mux

* load
xn0 p0 c0b tc tcb n0 vdd vss counter_mux
xn1 p1 d1  tc tcb n1 vdd vss counter_mux
xn2 p2 d2  tc tcb n2 vdd vss counter_mux
xn3 p3 d3  tc tcb n3 vdd vss counter_mux

* modulus control
* mc is registered and changes just after the prescaler has sampled it, which
* leaves every path from ck to mc a whole count to settle.
xsb  s   sb vdd vss counter_inv
xmcd tcb sb mcd vdd vss counter_nor2
xmc  mcd ckd ckb mc vdd vss counter_dff

* feedback output, high for the counts after 2 and 1
xfbd c3 c2 c1 c0 fbd vdd vss counter_aoi
xfb  fbd ckd ckb fb vdd vss counter_dff

* wire load
Cckb ckb vss {cwire}
Cckd ckd vss {cwire}
Cc0  c0  vss {cwire}
Cc1  c1  vss {cwire}
Cc2  c2  vss {cwire}
Cc3  c3  vss {cwire}
Cc0b c0b vss {cwire}
Cc1b c1b vss {cwire}
Cc2b c2b vss {cwire}
Cc3b c3b vss {cwire}
Ctc  tc  vss {cwire}
Ctcb tcb vss {cwire}
Cb1  b1  vss {cwire}
Cb1b b1b vss {cwire}
Cb2  b2  vss {cwire}
Cb2b b2b vss {cwire}
Cd1  d1  vss {cwire}
Cd2  d2  vss {cwire}
Cd3  d3  vss {cwire}
Cn0  n0  vss {cwire}
Cn1  n1  vss {cwire}
Cn2  n2  vss {cwire}
Cn3  n3  vss {cwire}
Csb  sb  vss {cwire}
Cmcd mcd vss {cwire}
Cmc  mc  vss {cwire}
Cfbd fbd vss {cwire}
Cfb  fb  vss {cwire}

.ends counter
