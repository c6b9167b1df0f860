* ------------------------------------------------------------------------------
* pump.sp  current-steering charge pump with 5-bit current trim
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* rail-to-rail transconductance amplifier
* ------------------------------------------------------------------------------
* An nmos and a pmos input stage share the output, so that one of them is
* always active across the 0.25 to 0.75 vdd control window.
.subckt pump_amp inp inn out vbp vbt vdd vss
Nntail   ntail  vbt    vss    vss  nmos_lvt  nfin=8 l=150n  $ 5 uA, long for output resistance
Nnin1    nload  inp    ntail  vss  nmos_slvt nfin=8 l=40n   $ slvt keeps the pair on down to 0.4 vdd
Nnin2    out    inn    ntail  vss  nmos_slvt nfin=8 l=40n   $ matched to the other input
Nnload1  nload  nload  vdd    vdd  pmos_lvt  nfin=2 l=200n   $ mirror load, long for gain
Nnload2  out    nload  vdd    vdd  pmos_lvt  nfin=2 l=200n   $ mirror load, long for gain
Nptail   ptail  vbp    vdd    vdd  pmos_lvt  nfin=8 l=150n  $ 5 uA, long for output resistance
Npin1    pload  inp    ptail  vdd  pmos_slvt nfin=8 l=40n   $ slvt keeps the pair on up to 0.6 vdd
Npin2    out    inn    ptail  vdd  pmos_slvt nfin=8 l=40n   $ matched to the other input
Npload1  pload  pload  vss    vss  nmos_lvt  nfin=4 l=200n  $ balanced output near vbn
Npload2  out    pload  vss    vss  nmos_lvt  nfin=4 l=200n   $ mirror load, long for gain
Cntail   ntail  vss {cwire}
Cnload   nload  vss {cwire}
Cptail   ptail  vss {cwire}
Cpload   pload  vss {cwire}
Cout     out    vss {cwire}
.ends pump_amp

.subckt pump up upb dn dnb t4 t3 t2 t1 t0 vctrl vdd vss

* ------------------------------------------------------------------------------
* bias
* ------------------------------------------------------------------------------
* 2.5 uA reference, two units
Nbiasp   vbp    vbp    vdd    vdd  pmos_lvt nfin=4 l=150n  $ two units, sets vbp for every source cell
Rbias    vbp    vss    {146k*res_spread}
Nbiast   vbt    vbp    vdd    vdd  pmos_lvt nfin=4 l=150n  $ copy for the amplifier tails
Nbiasn   vbt    vbt    vss    vss  nmos_lvt nfin=4 l=150n   $ diode for the amplifier tails

* ------------------------------------------------------------------------------
* code gating
* ------------------------------------------------------------------------------
* Each bit connects its cell gates to the bias lines or parks them at the
* rail. The code is static, so minimum devices are enough.

* bit 4
Nt4invp   t4b    t4     vdd    vdd  pmos_lvt nfin=1 l=20n   $ static code gating, minimum
Nt4invn   t4b    t4     vss    vss  nmos_lvt nfin=1 l=20n   $ static code gating, minimum
Ngp4n     gp4    t4     vbp    vss  nmos_lvt nfin=1 l=20n   $ static code gating, minimum
Ngp4p     gp4    t4b    vbp    vdd  pmos_lvt nfin=1 l=20n   $ static code gating, minimum
Ngp4off   gp4    t4     vdd    vdd  pmos_lvt nfin=1 l=20n   $ static code gating, minimum
Ngn4n     gn4    t4     vbn    vss  nmos_lvt nfin=1 l=20n   $ static code gating, minimum
Ngn4p     gn4    t4b    vbn    vdd  pmos_lvt nfin=1 l=20n   $ static code gating, minimum
Ngn4off   gn4    t4b    vss    vss  nmos_lvt nfin=1 l=20n   $ static code gating, minimum

* bit 3
Nt3invp   t3b    t3     vdd    vdd  pmos_lvt nfin=1 l=20n   $ static code gating, minimum
Nt3invn   t3b    t3     vss    vss  nmos_lvt nfin=1 l=20n   $ static code gating, minimum
Ngp3n     gp3    t3     vbp    vss  nmos_lvt nfin=1 l=20n   $ static code gating, minimum
Ngp3p     gp3    t3b    vbp    vdd  pmos_lvt nfin=1 l=20n   $ static code gating, minimum
Ngp3off   gp3    t3     vdd    vdd  pmos_lvt nfin=1 l=20n   $ static code gating, minimum
Ngn3n     gn3    t3     vbn    vss  nmos_lvt nfin=1 l=20n   $ static code gating, minimum
Ngn3p     gn3    t3b    vbn    vdd  pmos_lvt nfin=1 l=20n   $ static code gating, minimum
Ngn3off   gn3    t3b    vss    vss  nmos_lvt nfin=1 l=20n   $ static code gating, minimum

* bit 2
Nt2invp   t2b    t2     vdd    vdd  pmos_lvt nfin=1 l=20n   $ static code gating, minimum
Nt2invn   t2b    t2     vss    vss  nmos_lvt nfin=1 l=20n   $ static code gating, minimum
Ngp2n     gp2    t2     vbp    vss  nmos_lvt nfin=1 l=20n   $ static code gating, minimum
Ngp2p     gp2    t2b    vbp    vdd  pmos_lvt nfin=1 l=20n   $ static code gating, minimum
Ngp2off   gp2    t2     vdd    vdd  pmos_lvt nfin=1 l=20n   $ static code gating, minimum
Ngn2n     gn2    t2     vbn    vss  nmos_lvt nfin=1 l=20n   $ static code gating, minimum
Ngn2p     gn2    t2b    vbn    vdd  pmos_lvt nfin=1 l=20n   $ static code gating, minimum
Ngn2off   gn2    t2b    vss    vss  nmos_lvt nfin=1 l=20n   $ static code gating, minimum

* bit 1
Nt1invp   t1b    t1     vdd    vdd  pmos_lvt nfin=1 l=20n   $ static code gating, minimum
Nt1invn   t1b    t1     vss    vss  nmos_lvt nfin=1 l=20n   $ static code gating, minimum
Ngp1n     gp1    t1     vbp    vss  nmos_lvt nfin=1 l=20n   $ static code gating, minimum
Ngp1p     gp1    t1b    vbp    vdd  pmos_lvt nfin=1 l=20n   $ static code gating, minimum
Ngp1off   gp1    t1     vdd    vdd  pmos_lvt nfin=1 l=20n   $ static code gating, minimum
Ngn1n     gn1    t1     vbn    vss  nmos_lvt nfin=1 l=20n   $ static code gating, minimum
Ngn1p     gn1    t1b    vbn    vdd  pmos_lvt nfin=1 l=20n   $ static code gating, minimum
Ngn1off   gn1    t1b    vss    vss  nmos_lvt nfin=1 l=20n   $ static code gating, minimum

* bit 0
Nt0invp   t0b    t0     vdd    vdd  pmos_lvt nfin=1 l=20n   $ static code gating, minimum
Nt0invn   t0b    t0     vss    vss  nmos_lvt nfin=1 l=20n   $ static code gating, minimum
Ngp0n     gp0    t0     vbp    vss  nmos_lvt nfin=1 l=20n   $ static code gating, minimum
Ngp0p     gp0    t0b    vbp    vdd  pmos_lvt nfin=1 l=20n   $ static code gating, minimum
Ngp0off   gp0    t0     vdd    vdd  pmos_lvt nfin=1 l=20n   $ static code gating, minimum
Ngn0n     gn0    t0     vbn    vss  nmos_lvt nfin=1 l=20n   $ static code gating, minimum
Ngn0p     gn0    t0b    vbn    vdd  pmos_lvt nfin=1 l=20n   $ static code gating, minimum
Ngn0off   gn0    t0b    vss    vss  nmos_lvt nfin=1 l=20n   $ static code gating, minimum

* ------------------------------------------------------------------------------
* binary current cells
* ------------------------------------------------------------------------------
* A unit is two fins at l=150n (1.25 uA). No instance exceeds 16 fins.

* source cells
Nsrc4a   srcp   gp4    vdd    vdd  pmos_lvt nfin=16 l=150n  $ first half of the 16-unit weight
Nsrc4b   srcp   gp4    vdd    vdd  pmos_lvt nfin=16 l=150n   $ second half of the 16-unit weight
Nsrc3    srcp   gp3    vdd    vdd  pmos_lvt nfin=16 l=150n   $ binary weight, units of two fins
Nsrc2    srcp   gp2    vdd    vdd  pmos_lvt nfin=8 l=150n   $ binary weight, units of two fins
Nsrc1    srcp   gp1    vdd    vdd  pmos_lvt nfin=4 l=150n   $ binary weight, units of two fins
Nsrc0    srcp   gp0    vdd    vdd  pmos_lvt nfin=2 l=150n  $ one unit

* sink cells
Nsnk4a   snkn   gn4    vss    vss  nmos_lvt nfin=16 l=150n  $ first half of the 16-unit weight
Nsnk4b   snkn   gn4    vss    vss  nmos_lvt nfin=16 l=150n   $ second half of the 16-unit weight
Nsnk3    snkn   gn3    vss    vss  nmos_lvt nfin=16 l=150n   $ binary weight, units of two fins
Nsnk2    snkn   gn2    vss    vss  nmos_lvt nfin=8 l=150n   $ binary weight, units of two fins
Nsnk1    snkn   gn1    vss    vss  nmos_lvt nfin=4 l=150n   $ binary weight, units of two fins
Nsnk0    snkn   gn0    vss    vss  nmos_lvt nfin=2 l=150n  $ one unit

* ------------------------------------------------------------------------------
* steering switches
* ------------------------------------------------------------------------------
Nupon    vctrl  upb    srcp   vdd  pmos_lvt nfin=16 l=20n  $ under 25 mV drop at code 31
Nupoff   idle   up     srcp   vdd  pmos_lvt nfin=16 l=20n  $ twin of the output switch
Ndnon    vctrl  dn     snkn   vss  nmos_lvt nfin=12 l=20n  $ under 25 mV drop at code 31
Ndnoff   idle   dnb    snkn   vss  nmos_lvt nfin=12 l=20n   $ as the steering switch it parks

* ------------------------------------------------------------------------------
* idle node buffer
* ------------------------------------------------------------------------------
xbuffer  vctrl  idle   idle   vbp  vbt  vdd  vss  pump_amp
Chold    idle   vss    {0.5p*cap_spread}  $ holds idle near vctrl, 2 mV a fC of steered charge

* ------------------------------------------------------------------------------
* sink current regulation
* ------------------------------------------------------------------------------
* The replica holds two units of each kind behind always-on switch copies.
* The amplifier sets vbn so that the replica drain sits at vctrl, which makes
* the sink current equal the source current wherever vctrl is in the window.
Nrepsrc  repp   vbp    vdd    vdd  pmos_lvt nfin=4 l=150n  $ two units
Nrepup   rep    vss    repp   vdd  pmos_lvt nfin=2 l=20n   $ on-switch copy at the code 16 density
Nrepdn   rep    vdd    repn   vss  nmos_lvt nfin=2 l=20n  $ nearest fin count to the code 16 density
Nrepsnk  repn   vbn    vss    vss  nmos_lvt nfin=4 l=150n   $ two sink units
xregul   rep    vctrl  vbn    vbp  vbt  vdd  vss  pump_amp
Ccomp    vbn    vss    {4p*cap_spread}    $ dominant pole of the sink regulation loop

* ------------------------------------------------------------------------------
* wire load
* ------------------------------------------------------------------------------
Cvbp     vbp    vss {cwire}
Cvbt     vbt    vss {cwire}
Cvbn     vbn    vss {cwire}
Csrcp    srcp   vss {cwire}
Csnkn    snkn   vss {cwire}
Cidle    idle   vss {cwire}
Crep     rep    vss {cwire}
Crepp    repp   vss {cwire}
Crepn    repn   vss {cwire}
Ct0b     t0b    vss {cwire}
Ct1b     t1b    vss {cwire}
Ct2b     t2b    vss {cwire}
Ct3b     t3b    vss {cwire}
Ct4b     t4b    vss {cwire}
Cgp0     gp0    vss {cwire}
Cgp1     gp1    vss {cwire}
Cgp2     gp2    vss {cwire}
Cgp3     gp3    vss {cwire}
Cgp4     gp4    vss {cwire}
Cgn0     gn0    vss {cwire}
Cgn1     gn1    vss {cwire}
Cgn2     gn2    vss {cwire}
Cgn3     gn3    vss {cwire}
Cgn4     gn4    vss {cwire}

.ends pump
