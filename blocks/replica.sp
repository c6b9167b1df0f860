* ------------------------------------------------------------------------------
* replica.sp  replica bias holding the ring output at vdd/2
* ------------------------------------------------------------------------------
.subckt replica vctrl vbn vbp vdd vss

* ------------------------------------------------------------------------------
* Trip point reference
* ------------------------------------------------------------------------------
Rtop   vdd   vref  {40k*res_spread}
Rbot   vref  vss   {40k*res_spread}
Cvdec  vref  vss   {200f*cap_spread}  $ 4 ns with the divider, holds vref against the ring's kickback

* ------------------------------------------------------------------------------
* Control voltage to current
* ------------------------------------------------------------------------------

* degenerated input
Nvi    pvi   vctrl svi   vss nmos_slvt nfin=12 l=40n  $ slvt so it conducts near the bottom of the window
Rdeg   svi   vss   {4.3k*res_spread}

* mirror into vbn
Npd    pvi   pvi   vdd   vdd pmos_slvt nfin=32 l=40n  $ slvt and wide so Npm stays saturated with vbn near 0.55 V
Npm    vbn   pvi   vdd   vdd pmos_slvt nfin=32 l=40n  $ 1:1 with Npd

* fixed part, sets the low end of the window
Rfix   pvi   vss   {24k*res_spread}

* tail replica, one eighth of a ring stage
Nbi    vbn   vref  bsrc  vss nmos_slvt nfin=16 l=20n  $ copies the input pair so the tail sees its own vds
Nbd    bsrc  vbn   vss   vss nmos_lvt  nfin=6  l=40n  $ ring tail over 8
Cbn    vbn   vss   {100f*cap_spread}

* ------------------------------------------------------------------------------
* Replica half cell
* ------------------------------------------------------------------------------
Nrt    rtail vbn   vss   vss nmos_lvt  nfin=12 l=40n  $ ring tail over 4
Nri    rep   vref  rtail vss nmos_slvt nfin=32 l=20n  $ both inputs of a stage over 4
Nrc    rep   vbp   vdd   vdd pmos_slvt nfin=4  l=20n  $ both control loads over 4
Nrd    rep   rep   vdd   vdd pmos_slvt nfin=5  l=20n  $ both diode loads over 4

* ------------------------------------------------------------------------------
* Common-mode amplifier
* ------------------------------------------------------------------------------
Nat    atail vbn   vss   vss nmos_lvt  nfin=4  l=40n  $ about 27 uA, tracks the ring current
Na1    amir  rep   atail vss nmos_slvt nfin=4  l=20n  $ non-inverting input, rep high pulls vbp up
Na2    vbp   vref  atail vss nmos_slvt nfin=4  l=20n  $ matched to Na1
Na3    amir  amir  vdd   vdd pmos_lvt  nfin=2  l=40n  $ mirror load
Na4    vbp   amir  vdd   vdd pmos_lvt  nfin=2  l=40n  $ matched to Na3
Cbp    vbp   vdd   {50f*cap_spread}

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cvref  vref  vss   {cwire}
Cpvi   pvi   vss   {cwire}
Csvi   svi   vss   {cwire}
Cbsrc  bsrc  vss   {cwire}
Crtail rtail vss   {cwire}
Crep   rep   vss   {cwire}
Catail atail vss   {cwire}
Camir  amir  vss   {cwire}
.ends replica
