* ------------------------------------------------------------------------------
* replica.sp  replica bias holding the ring output at vdd/2
* ------------------------------------------------------------------------------
.subckt replica vctrl vbn vbp vdd vss

* ------------------------------------------------------------------------------
* Trip point reference
* ------------------------------------------------------------------------------
Rtop   vdd   vref  {2k*res_spread}   $ 1 kOhm at vref, 13 dB less noise than a 40 kOhm pair
Rbot   vref  vss   {2k*res_spread}
Cvdec  vref  vss   {10p*cap_spread}  $ 20 ns with the divider, filters its noise above 8 MHz
Cvdeu  vref  vdd   {10p*cap_spread}  $ half returned to vdd so vref follows vdd/2 on a supply step

* ------------------------------------------------------------------------------
* Control voltage to current
* ------------------------------------------------------------------------------
* The converter runs at 16 times the current of its first design, with every
* width scaled up and every resistor down by that factor, and the mirror copies
* it three times into a vbn copy of two ring stages. Their noise falls by 12 dB
* or more against the signal, because it dominated the ring's bias noise.

* degenerated input
Nvi    pvi   vctrl svi   vss nmos_slvt nfin=192 l=40n  $ slvt so it conducts near the bottom of the window
Rdeg   svi   vss   {268.75*res_spread}                 $ 4.3 kOhm over 16, sets the span

* mirror into vbn
Npd    pvi   pvi   vdd   vdd pmos_slvt nfin=512 l=40n  $ slvt and wide so Npm stays saturated with vbn near 0.55 V
Npm    vbn   pvi   vdd   vdd pmos_slvt nfin=1536 l=40n  $ three times Npd

* fixed part, sets the low end of the window
Rfix   pvi   vss   {1.5k*res_spread}                   $ 24 kOhm over 16

* tail replica, two ring stages
Nbi    vbn   vref  bsrc  vss nmos_slvt nfin=768 l=20n  $ copies the input pairs so the tails see their own vds
Nbd    bsrc  vbn   vss   vss nmos_lvt  nfin=288 l=40n  $ two ring tails
Cbn    vbn   vss   {300f*cap_spread}                  $ vbn pole near 6 GHz, a third of the ring's ripple

* ------------------------------------------------------------------------------
* Replica half cell
* ------------------------------------------------------------------------------
Nrt    rtail vbn   vss   vss nmos_lvt  nfin=72  l=40n  $ ring tail over 2, 3 dB less noise than a quarter cell
Nri    rep   vref  rtail vss nmos_slvt nfin=192 l=20n  $ both inputs of a stage over 2
Nrc    rep   vbp   vdd   vdd pmos_slvt nfin=24  l=20n  $ both control loads over 2
Nrd    rep   rep   vdd   vdd pmos_slvt nfin=30  l=20n  $ both diode loads over 2

* ------------------------------------------------------------------------------
* Common-mode amplifier
* ------------------------------------------------------------------------------
Nat    atail vbn   vss   vss nmos_lvt  nfin=24  l=40n  $ about 140 uA at 5 GHz, tracks the ring current
Na1    amir  rep   atail vss nmos_slvt nfin=24  l=20n  $ non-inverting input, rep high pulls vbp up
Na2    vbp   vref  atail vss nmos_slvt nfin=24  l=20n  $ matched to Na1
Na3    amir  amir  vdd   vdd pmos_lvt  nfin=12  l=40n  $ mirror load
Na4    vbp   amir  vdd   vdd pmos_lvt  nfin=12  l=40n  $ matched to Na3
Cbp    vbp   vdd   {300f*cap_spread}                  $ dominant pole, vbp settles in 2.7 ns at ss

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
