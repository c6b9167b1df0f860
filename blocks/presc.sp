* ------------------------------------------------------------------------------
* presc.sp  TSPC dual-modulus 2/3 prescaler
* ------------------------------------------------------------------------------

.subckt presc ck mc q vdd vss

* ------------------------------------------------------------------------------
* State flop a (a = nor(a, b))
* ------------------------------------------------------------------------------

* input stage
N1  x1a a   vdd vdd pmos_lvt nfin=3 l=20n    $ three-high pull-up stack, one fin extra
N2  x1b b   x1a vdd pmos_lvt nfin=3 l=20n    $ three-high pull-up stack
N3  x1  ck  x1b vdd pmos_lvt nfin=3 l=20n    $ three-high pull-up stack
N4  x1  a   vss vss nmos_lvt nfin=1 l=20n    $ minimum
N5  x1  b   vss vss nmos_lvt nfin=1 l=20n    $ minimum

* precharge stage
N6  y1  ck  vdd vdd pmos_lvt nfin=2 l=20n    $ precharge within half a cycle at the 20.3 GHz top (ff)
N7  y1  x1  y1s vss nmos_lvt nfin=2 l=20n    $ evaluate before x1 moves
N8  y1s ck  vss vss nmos_lvt nfin=2 l=20n    $ evaluate before x1 moves

* output stage
N9  a   y1  vdd vdd pmos_lvt nfin=2 l=20n    $ drives both input stages and two inverters
N10 a   y1  a1s vss nmos_lvt nfin=2 l=20n    $ two-high stack
N11 a1s ck  vss vss nmos_lvt nfin=2 l=20n    $ two-high stack

* ------------------------------------------------------------------------------
* State flop b (b = a and mc)
* ------------------------------------------------------------------------------

* input stage
N12 x2a ab  vdd vdd pmos_lvt nfin=3 l=20n    $ three-high pull-up stack
N13 x2b mcb x2a vdd pmos_lvt nfin=3 l=20n    $ three-high pull-up stack
N14 x2  ck  x2b vdd pmos_lvt nfin=3 l=20n    $ three-high pull-up stack
N15 x2  ab  vss vss nmos_lvt nfin=1 l=20n    $ minimum
N16 x2  mcb vss vss nmos_lvt nfin=1 l=20n    $ minimum

* precharge stage
N17 y2  ck  vdd vdd pmos_lvt nfin=2 l=20n    $ as flop a
N18 y2  x2  y2s vss nmos_lvt nfin=2 l=20n    $ as flop a
N19 y2s ck  vss vss nmos_lvt nfin=2 l=20n    $ as flop a

* output stage
N20 b   y2  vdd vdd pmos_lvt nfin=1 l=20n    $ one gate load
N21 b   y2  b1s vss nmos_lvt nfin=1 l=20n    $ one gate load
N22 b1s ck  vss vss nmos_lvt nfin=1 l=20n    $ one gate load

* ------------------------------------------------------------------------------
* Inverters and output buffer
* ------------------------------------------------------------------------------

* Flop b reads a through this inverter on purpose. The extra gate holds x2
* until y2 has evaluated on the edge where a falls, to avoid a hold race.
N23 ab  a   vdd vdd pmos_lvt nfin=2 l=20n    $ flop b input and buffer
N24 ab  a   vss vss nmos_lvt nfin=2 l=20n    $ flop b input and buffer
N25 mcb mc  vdd vdd pmos_lvt nfin=1 l=20n    $ one gate load
N26 mcb mc  vss vss nmos_lvt nfin=1 l=20n    $ one gate load

* q is the inverse of a, so the counter steps just after the edge that samples
* mc and the new mc has a whole count to settle.
N27 qi  ab  vdd vdd pmos_lvt nfin=2 l=20n    $ taper one to three
N28 qi  ab  vss vss nmos_lvt nfin=2 l=20n    $ taper one to three
N29 q   qi  vdd vdd pmos_lvt nfin=6 l=20n    $ counter clock tree, a few fF
N30 q   qi  vss vss nmos_lvt nfin=4 l=20n    $ counter clock tree, a few fF

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------

Cx1a  x1a  vss {cwire}
Cx1b  x1b  vss {cwire}
Cx1   x1   vss {cwire}
Cy1   y1   vss {cwire}
Cy1s  y1s  vss {cwire}
Ca    a    vss {cwire}
Ca1s  a1s  vss {cwire}
Cx2a  x2a  vss {cwire}
Cx2b  x2b  vss {cwire}
Cx2   x2   vss {cwire}
Cy2   y2   vss {cwire}
Cy2s  y2s  vss {cwire}
Cb    b    vss {cwire}
Cb1s  b1s  vss {cwire}
Cab   ab   vss {cwire}
Cmcb  mcb  vss {cwire}
Cqi   qi   vss {cwire}
Cq    q    vss {cwire}

.ends presc
