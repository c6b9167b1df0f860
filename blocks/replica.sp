* ------------------------------------------------------------------------------
* replica.sp  replica bias with a supply-independent reference
* ------------------------------------------------------------------------------
.subckt replica vctrl vbn vbp vdd vss

* ------------------------------------------------------------------------------
* Supply-independent reference
* ------------------------------------------------------------------------------
* The loop holds I Rr equal to the Vgs of Nd, so the current does not depend
* on vdd. The amplifier drives an NMOS gate and Npr turns that current into a
* PMOS gate line that rides on vdd, so a supply step moves no source's vsg.
Nd     x     x     vss   vss nmos_lvt  nfin=32  l=80n   $ 0.31 V at 32 uA, inside the amplifier's input range
Rr     y     vss   {9.5k*res_spread}                   $ 32 uA at tt
Npa    xc    vgp   vdd   vdd pmos_lvt  nfin=32  l=80n   $ long, drains at x and y sit alike
Npac   x     vcg   xc    vdd pmos_slvt nfin=64  l=40n   $ cascode, Npa's vsd stays as Npfx's does
Npb    yc    vgp   vdd   vdd pmos_lvt  nfin=32  l=80n   $ matched to Npa
Npbc   y     vcg   yc    vdd pmos_slvt nfin=64  l=40n   $ matched to Npac
Npr    vgp   vgp   vdd   vdd pmos_lvt  nfin=32  l=80n   $ matched to Npa
Nsrc   vgp   x     sr    vss nmos_slvt nfin=64  l=40n   $ cascode, else Nsr's vds follows vdd faster than the loop
Nsr    sr    vgn   vss   vss nmos_lvt  nfin=16  l=80n   $ vgn near 0.34 V, inside the output range

* error amplifier, PMOS inputs since x and y sit near 0.3 V
Npt    ot    vgp   vdd   vdd pmos_lvt  nfin=8   l=80n   $ a quarter of the reference current
Np1    o1    x     ot    vdd pmos_slvt nfin=8   l=200n  $ long for gain, about 1 mV of offset from vdd
Np2    vgn   y     ot    vdd pmos_slvt nfin=8   l=200n  $ y high lowers vgn and the current
Nm3    o1    o1    vss   vss nmos_lvt  nfin=4   l=200n
Nm4    vgn   o1    vss   vss nmos_lvt  nfin=4   l=200n
Cgn    vgn   vss   {2p*cap_spread}                     $ dominant pole, also filters the amplifier's noise
Cgp    vgp   vdd   {2p*cap_spread}                     $ holds vsg across fast supply edges

* start-up detector, sg high while x is low
Npsu   sg    x     vdd   vdd pmos_lvt  nfin=1   l=200n  $ weak, sets the trip with Nsu
Nsu    sg    x     vss   vss nmos_lvt  nfin=4   l=20n   $ lvt, trips at 0.19 to 0.26 V on x at 0.665 to 0.735 V
Npsb   sgb   sg    vdd   vdd pmos_lvt  nfin=1   l=20n
Nnsb   sgb   sg    vss   vss nmos_lvt  nfin=1   l=20n
Npst   vgn   sgb   vdd   vdd pmos_lvt  nfin=1   l=40n   $ pulls vgn up while x is low

* start-up timers, both cleared while x is low
* The cascodes Nsrc, Npac and Ncc all take x as gate or bias, so at x = 0 no
* current reaches the loop through them. Nssp and Nssc pull vgp and vcas down
* for the short timer, and the switches hold vcg, vgf and vref on their
* drivers for the long one, so the three 2 us filters start at their levels.
Npsr   sgt   sg    vdd   vdd pmos_lvt  nfin=1   l=20n
Rsgr   sgt   sgr   {200k*res_spread}                   $ with Cts, 2 us at tt
Nnsr   sgr   sg    vss   vss nmos_lvt  nfin=2   l=20n
Cts    sgr   vss   {10p*cap_spread}
Npsa   sga   sgr   vdd   vdd pmos_lvt  nfin=1   l=200n  $ weak against Nnsa, so sga falls early on sgr
Nnsa   sga   sgr   vss   vss nmos_slvt nfin=8   l=20n
Nssp   vgp   sga   vss   vss nmos_lvt  nfin=1   l=40n   $ near the reference current, little overshoot on x
Nssc   vcas  sga   vss   vss nmos_lvt  nfin=1   l=40n   $ pulls vcas below its level, Npcd lifts it back
Npsw   sgu   sg    vdd   vdd pmos_lvt  nfin=1   l=20n
Rsgw   sgu   sgw   {200k*res_spread}                   $ with Ctl, 10 us at tt, so a 10 us ramp ends inside the hold
Nnsw   sgw   sg    vss   vss nmos_lvt  nfin=2   l=20n
Ctl    sgw   vss   {50p*cap_spread}
Npsq   sgq   sgw   vdd   vdd pmos_lvt  nfin=2   l=20n
Nnsq   sgq   sgw   vss   vss nmos_lvt  nfin=2   l=20n
Npsd   sgd   sgq   vdd   vdd pmos_lvt  nfin=4   l=20n
Nnsd   sgd   sgq   vss   vss nmos_lvt  nfin=4   l=20n

* filter bypass, off at rest with no voltage across it
Nbcg   vcg   sgd   vcas  vdd pmos_slvt nfin=32  l=20n  $ wide, so vcg follows vcas through the hold
Nbcn   vcg   sgq   vcas  vss nmos_slvt nfin=32  l=20n  $ the PMOS alone opens with vcg pulled low
Nbgf   vgf   sgd   vgp   vdd pmos_slvt nfin=32  l=20n
Nbgn   vgf   sgq   vgp   vss nmos_slvt nfin=32  l=20n
Nbvf   vref  sgd   vs    vdd pmos_slvt nfin=32  l=20n  $ vref sits high, the PMOS alone suffices

* The operating point of replica and ring together (tuning bench, code 4 at
* ss, -20 C) failed on x with the start-up free, and converged with its nodes
* started at rest. The hint does not move the operating point.
.nodeset v(sg)=0 v(sgr)={vdd} v(sgw)={vdd} v(sga)=0 v(sgq)=0 v(sgd)={vdd}

* swing reference
* vref sits a fixed 0.18 V below vdd, so the ring's swing and the tails' vds
* follow a supply step together. With vref at vdd/2 the ring moved by 0.9
* times the supply's share, and with vref fixed to vss by 0.6 times.
Ncs    vs    x     cs    vss nmos_slvt nfin=64  l=40n   $ cascode, Nvs keeps its vds as vs moves
Nvs    cs    x     vss   vss nmos_lvt  nfin=32  l=80n   $ copies Nd, 29 uA
Rs     vdd   vs    {6.2k*res_spread}                   $ 0.18 V, where the ring's own supply terms cancel
Rvf    vs    vref  {40k*res_spread}                    $ no DC current, the replica's gates alone
Cvdec  vref  vdd   {50p*cap_spread}                    $ 2 us, vref follows vdd and not the copy's noise

* ------------------------------------------------------------------------------
* Control voltage to current
* ------------------------------------------------------------------------------
* The converter and its mirror are wide, because at their first sizes their
* noise dominated the ring's bias noise. The mirror copies three times into a
* vbn copy of two ring stages.

* degenerated input
Nvi    pvi   vctrl svi   vss nmos_slvt nfin=192 l=40n  $ slvt so it conducts near the bottom of the window
Rdeg   svi   vss   {500*res_spread}                    $ sets the span, about half the band's centre at tt

* mirror into vbn
Npd    pvi   pvi   vdd   vdd pmos_slvt nfin=512 l=40n  $ slvt and wide, a low vsg leaves room for the cascode
Npm    vbc   pvi   vdd   vdd pmos_slvt nfin=1536 l=40n  $ three times Npd

* fixed part, sets the low end of the window
Npfx   vbc   vgf   vdd   vdd pmos_lvt  nfin=1200 l=80n $ 1.2 mA from the reference, in place of a resistor from pvi
Rgf    vgp   vgf   {40k*res_spread}                    $ with Cgf, 2 us, keeps the reference's noise out of the
Cgf    vgf   vdd   {50p*cap_spread}                    $ 38-fold copy, and the gate rides on vdd

* cascode under both sources
* vbc rides 0.1 to 0.12 V under vdd, so neither source's vsd moves with a supply step.
* Without it their output conductance moved the tails' current by 1.3% for a
* 5% step, a sensitivity of 0.1 at every corner.
Npc    vbn   vcg   vbc   vdd pmos_slvt nfin=3072 l=40n  $ leaves 0.13 V across itself at ss at 0.75 vdd
Npcd   vcas  vcas  vdd   vdd pmos_lvt  nfin=5   l=40n   $ lvt, a gate near vdd - 0.28 V
Ncc    vcas  x     vss   vss nmos_lvt  nfin=8   l=80n   $ a quarter of the reference current
Rcg    vcas  vcg   {40k*res_spread}                    $ with Ccg, 2 us, since the bias's noise modulates the
Ccg    vcg   vdd   {50p*cap_spread}                    $ sources through their drains, and vcg rides on vdd

* tail replica, two ring stages
Nbi    vbn   vref  bsrc  vss nmos_slvt nfin=768 l=20n  $ copies the input pairs so the tails see their own vds
Nbd    bsrc  vbn   vss   vss nmos_lvt  nfin=288 l=40n  $ two ring tails
Cbn    vbn   vss   {300f*cap_spread}                  $ vbn pole near 6 GHz, a third of the ring's ripple

* ------------------------------------------------------------------------------
* Replica half cell
* ------------------------------------------------------------------------------
Nrt    rtail vbn   vss   vss nmos_lvt  nfin=72  l=40n  $ ring tail over 2, 3 dB less noise than a quarter cell
Nri    rep   vref  rtail vss nmos_slvt nfin=192 l=20n  $ both inputs of a stage over 2
Nrc    rep   vbp   vdd   vdd pmos_slvt nfin=48  l=20n  $ both control loads over 2, keeps vbp above the amplifier's floor
Nrd    rep   rep   vdd   vdd pmos_slvt nfin=30  l=20n  $ both diode loads over 2

* ------------------------------------------------------------------------------
* Common-mode amplifier
* ------------------------------------------------------------------------------
Nat    atail vbn   vss   vss nmos_lvt  nfin=96  l=40n  $ about 0.55 mA at 5 GHz, tracks the ring current
Na1    amir  rep   atail vss nmos_lvt  nfin=96  l=20n  $ lvt keeps atail low, since vref now sits near vdd - 0.2 V
Na2    vbp   vref  atail vss nmos_lvt  nfin=96  l=20n  $ matched to Na1, its vds above 70 mV at ss at 0.75 vdd
Na3    amir  amir  vdd   vdd pmos_lvt  nfin=48  l=40n  $ mirror load
Na4    vbp   amir  vdd   vdd pmos_lvt  nfin=48  l=40n  $ matched to Na3

* dominant pole, split between the rails
* At DC vbp moves by 0.9 of a supply step, so the pole capacitor is split in that
* ratio and vbp follows 250 MHz ripple alike. All of it on vdd left a sideband
* of -29 dBc at ss from 10 mV of ripple, and all of it on vss -13 dBc.
Cbp    vbp   vdd   {1.1p*cap_spread}                  $ four times the first amplifier, same settling
Cbps   vbp   vss   {0.1p*cap_spread}

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cx     x     vss   {cwire}
Cy     y     vss   {cwire}
Cvgp   vgp   vss   {cwire}
Cvgn   vgn   vss   {cwire}
Cvgf   vgf   vss   {cwire}
Cot    ot    vss   {cwire}
Co1    o1    vss   {cwire}
Csg    sg    vss   {cwire}
Csgb   sgb   vss   {cwire}
Csgt   sgt   vss   {cwire}
Csgr   sgr   vss   {cwire}
Csga   sga   vss   {cwire}
Csgu   sgu   vss   {cwire}
Csgw   sgw   vss   {cwire}
Csgq   sgq   vss   {cwire}
Csgd   sgd   vss   {cwire}
Ccs    cs    vss   {cwire}
Csr    sr    vss   {cwire}
Cxc    xc    vss   {cwire}
Cyc    yc    vss   {cwire}
Cvbc   vbc   vss   {cwire}
Cvcas  vcas  vss   {cwire}
Cvcg   vcg   vss   {cwire}
Cvs    vs    vss   {cwire}
Cvref  vref  vss   {cwire}
Cpvi   pvi   vss   {cwire}
Csvi   svi   vss   {cwire}
Cbsrc  bsrc  vss   {cwire}
Crtail rtail vss   {cwire}
Crep   rep   vss   {cwire}
Catail atail vss   {cwire}
Camir  amir  vss   {cwire}
.ends replica
