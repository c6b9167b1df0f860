* ------------------------------------------------------------------------------
* ring.sp  four-stage source-coupled ring with band capacitors
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Delay cell
* ------------------------------------------------------------------------------
.subckt ring_cell inp inn outp outn vbn vbp vdd vss

* input pair
Nin1  outn inp  tail vss nmos_slvt nfin=192 l=20n  $ slvt and wide, low vgs leaves the tail near 0.1 V
Nin2  outp inn  tail vss nmos_slvt nfin=192 l=20n  $ matched to Nin1

* tail
Ntail tail vbn  vss  vss nmos_lvt  nfin=144 l=40n  $ 0.54 to 2.2 mA over the window

* symmetric loads
Nctl1 outn vbp  vdd  vdd pmos_slvt nfin=48  l=20n  $ replica-controlled part, wide so vbp stays above the replica amplifier's floor
Ndio1 outn outn vdd  vdd pmos_slvt nfin=30  l=20n  $ diode part, bounds the swing near 0.4 V peak
Nctl2 outp vbp  vdd  vdd pmos_slvt nfin=48  l=20n  $ matched to Nctl1
Ndio2 outp outp vdd  vdd pmos_slvt nfin=30  l=20n  $ matched to Ndio1

Ctail tail vss {cwire}
.ends ring_cell

* ------------------------------------------------------------------------------
* Band capacitors on one output
* ------------------------------------------------------------------------------
* An off switch leaves its bottom plate on the inverted bit through a resistor,
* so the plate sits at vdd and the switch is reverse-biased. A floating plate
* pumped itself up over 100 ns and slowed the ring by 0.18%. Each resistor
* sets 1.2 ns with its capacitor, because the plates are knocked by up to
* 0.25 V when the ring starts, and a 1.75 ns recovery read as 0.05% of drift
* at ss cold. Lower resistors load the node and slow the ring.
.subckt ring_band net b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vss

* fixed load
Cfix  net vss {36f*cap_spread}

* binary bank, bit high puts the capacitor in
C0    net x0  {10.5f*cap_spread}
N0    x0  b0  vss vss nmos_lvt nfin=6  l=20n
R0    x0  b0b {116.7k*res_spread}
C1    net x1  {21f*cap_spread}
N1    x1  b1  vss vss nmos_lvt nfin=12 l=20n
R1    x1  b1b {58.33k*res_spread}
C2    net x2  {42f*cap_spread}
N2    x2  b2  vss vss nmos_lvt nfin=24 l=20n
R2    x2  b2b {29.17k*res_spread}
C3    net x3  {84f*cap_spread}
N3    x3  b3  vss vss nmos_lvt nfin=48 l=20n
R3    x3  b3b {14.58k*res_spread}
C4    net x4  {168f*cap_spread}
N4    x4  b4  vss vss nmos_lvt nfin=96 l=20n
R4    x4  b4b {7.29k*res_spread}

Cx0   x0  vss {cwire}
Cx1   x1  vss {cwire}
Cx2   x2  vss {cwire}
Cx3   x3  vss {cwire}
Cx4   x4  vss {cwire}
.ends ring_band

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------
.subckt ring vbn vbp b4 b3 b2 b1 b0 op on vdd vss

* stages, inverted at the first
X1    on  op  s1p s1n vbn vbp vdd vss ring_cell
X2    s1p s1n s2p s2n vbn vbp vdd vss ring_cell
X3    s2p s2n s3p s3n vbn vbp vdd vss ring_cell
X4    s3p s3n op  on  vbn vbp vdd vss ring_cell

* inverted bits for the plate holders, no static current
* Each pull-up grows with its bit, since it returns the charge of eight plates
* after the ring starts. With 6 fins on bit 4 that took about 5 ns at ss cold.
Nb4p  b4b b4  vdd vdd pmos_lvt nfin=96 l=20n
Nb4n  b4b b4  vss vss nmos_lvt nfin=6  l=20n
Nb3p  b3b b3  vdd vdd pmos_lvt nfin=48 l=20n
Nb3n  b3b b3  vss vss nmos_lvt nfin=6  l=20n
Nb2p  b2b b2  vdd vdd pmos_lvt nfin=24 l=20n
Nb2n  b2b b2  vss vss nmos_lvt nfin=6  l=20n
Nb1p  b1b b1  vdd vdd pmos_lvt nfin=12 l=20n
Nb1n  b1b b1  vss vss nmos_lvt nfin=6  l=20n
Nb0p  b0b b0  vdd vdd pmos_lvt nfin=6  l=20n
Nb0n  b0b b0  vss vss nmos_lvt nfin=6  l=20n

* bands
Xb1   s1p b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vss ring_band
Xb2   s1n b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vss ring_band
Xb3   s2p b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vss ring_band
Xb4   s2n b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vss ring_band
Xb5   s3p b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vss ring_band
Xb6   s3n b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vss ring_band
Xb7   op  b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vss ring_band
Xb8   on  b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vss ring_band

* wire load
Cb4b  b4b vss {cwire}
Cb3b  b3b vss {cwire}
Cb2b  b2b vss {cwire}
Cb1b  b1b vss {cwire}
Cb0b  b0b vss {cwire}
Cs1p  s1p vss {cwire}
Cs1n  s1n vss {cwire}
Cs2p  s2p vss {cwire}
Cs2n  s2n vss {cwire}
Cs3p  s3p vss {cwire}
Cs3n  s3n vss {cwire}
Cop   op  vss {cwire}
Con   on  vss {cwire}
.ends ring
