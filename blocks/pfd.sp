* ------------------------------------------------------------------------------
* pfd.sp  tri-state phase-frequency detector with complementary outputs
* ------------------------------------------------------------------------------

.subckt pfd ref fb en up upb dn dnb win late vdd vss

* ------------------------------------------------------------------------------
* input buffers
* ------------------------------------------------------------------------------
* Both inputs get the same two stages, so the pad edge of ref is squared up
* and the two paths keep equal delay.
Nref1p   refm   ref    vdd    vdd  pmos_lvt nfin=2 l=20n   $ small load on the pad and counter outputs
Nref1n   refm   ref    vss    vss  nmos_lvt nfin=2 l=20n   $ small load on the pad and counter outputs
Nref2p   refi   refm   vdd    vdd  pmos_lvt nfin=4 l=20n   $ drives both ref flip-flop stages
Nref2n   refi   refm   vss    vss  nmos_lvt nfin=4 l=20n   $ drives both flip-flop stages
Nfb1p    fbm    fb     vdd    vdd  pmos_lvt nfin=2 l=20n   $ small load on the pad and counter outputs
Nfb1n    fbm    fb     vss    vss  nmos_lvt nfin=2 l=20n   $ small load on the pad and counter outputs
Nfb2p    fbi    fbm    vdd    vdd  pmos_lvt nfin=4 l=20n   $ drives both flip-flop stages
Nfb2n    fbi    fbm    vss    vss  nmos_lvt nfin=4 l=20n   $ drives both flip-flop stages

* ------------------------------------------------------------------------------
* up flip-flop
* ------------------------------------------------------------------------------
* master, set while ref is low: armu = !(refi.armub + rst)
Numa1p   umx    refi   vdd    vdd  pmos_lvt nfin=2 l=20n   $ master gate, two fins for a clean arm
Numa2p   umx    armub  vdd    vdd  pmos_lvt nfin=2 l=20n   $ master gate, two fins for a clean arm
Numa3p   armu   rst    umx    vdd  pmos_lvt nfin=2 l=20n   $ master gate, two fins for a clean arm
Numa1n   armu   refi   umy    vss  nmos_lvt nfin=2 l=20n   $ master gate, two fins for a clean arm
Numa2n   umy    armub  vss    vss  nmos_lvt nfin=2 l=20n   $ master gate, two fins for a clean arm
Numa3n   armu   rst    vss    vss  nmos_lvt nfin=2 l=20n   $ master gate, two fins for a clean arm
Numbp    armub  armu   vdd    vdd  pmos_lvt nfin=1 l=20n   $ keeper inverter
Numbn    armub  armu   vss    vss  nmos_lvt nfin=1 l=20n   $ keeper inverter, minimum

* slave, set on the rising edge: qu = !(rst + !(refi.armu + qu))
Nusa1p   usx    refi   vdd    vdd  pmos_lvt nfin=2 l=20n   $ slave set gate, as the master
Nusa2p   usx    armu   vdd    vdd  pmos_lvt nfin=2 l=20n   $ slave set gate, as the master
Nusa3p   setub  qu     usx    vdd  pmos_lvt nfin=2 l=20n   $ slave set gate, as the master
Nusa1n   setub  refi   usy    vss  nmos_lvt nfin=2 l=20n   $ slave set gate, as the master
Nusa2n   usy    armu   vss    vss  nmos_lvt nfin=2 l=20n   $ slave set gate, as the master
Nusa3n   setub  qu     vss    vss  nmos_lvt nfin=2 l=20n   $ slave set gate, as the master
Nuq1p    uqx    rst    vdd    vdd  pmos_lvt nfin=4 l=20n   $ series pair, doubled
Nuq2p    qu     setub  uqx    vdd  pmos_lvt nfin=4 l=20n   $ series pull-up, doubled
Nuq1n    qu     rst    vss    vss  nmos_lvt nfin=2 l=20n   $ output pull-down, two fins
Nuq2n    qu     setub  vss    vss  nmos_lvt nfin=2 l=20n   $ output pull-down, two fins

* ------------------------------------------------------------------------------
* down flip-flop
* ------------------------------------------------------------------------------
Ndma1p   dmx    fbi    vdd    vdd  pmos_lvt nfin=2 l=20n   $ master gate, two fins for a clean arm
Ndma2p   dmx    armdb  vdd    vdd  pmos_lvt nfin=2 l=20n   $ master gate, two fins for a clean arm
Ndma3p   armd   rst    dmx    vdd  pmos_lvt nfin=2 l=20n   $ master gate, two fins for a clean arm
Ndma1n   armd   fbi    dmy    vss  nmos_lvt nfin=2 l=20n   $ master gate, two fins for a clean arm
Ndma2n   dmy    armdb  vss    vss  nmos_lvt nfin=2 l=20n   $ master gate, two fins for a clean arm
Ndma3n   armd   rst    vss    vss  nmos_lvt nfin=2 l=20n   $ master gate, two fins for a clean arm
Ndmbp    armdb  armd   vdd    vdd  pmos_lvt nfin=1 l=20n   $ keeper inverter
Ndmbn    armdb  armd   vss    vss  nmos_lvt nfin=1 l=20n   $ keeper inverter, minimum

Ndsa1p   dsx    fbi    vdd    vdd  pmos_lvt nfin=2 l=20n   $ slave set gate, as the master
Ndsa2p   dsx    armd   vdd    vdd  pmos_lvt nfin=2 l=20n   $ slave set gate, as the master
Ndsa3p   setdb  qd     dsx    vdd  pmos_lvt nfin=2 l=20n   $ slave set gate, as the master
Ndsa1n   setdb  fbi    dsy    vss  nmos_lvt nfin=2 l=20n   $ slave set gate, as the master
Ndsa2n   dsy    armd   vss    vss  nmos_lvt nfin=2 l=20n   $ slave set gate, as the master
Ndsa3n   setdb  qd     vss    vss  nmos_lvt nfin=2 l=20n   $ slave set gate, as the master
Ndq1p    dqx    rst    vdd    vdd  pmos_lvt nfin=4 l=20n   $ series pull-up, doubled
Ndq2p    qd     setdb  dqx    vdd  pmos_lvt nfin=4 l=20n   $ series pull-up, doubled
Ndq1n    qd     rst    vss    vss  nmos_lvt nfin=2 l=20n   $ output pull-down, two fins
Ndq2n    qd     setdb  vss    vss  nmos_lvt nfin=2 l=20n   $ output pull-down, two fins

* ------------------------------------------------------------------------------
* reset path
* ------------------------------------------------------------------------------
* both set
Nbothp1  bothb  qu     vdd    vdd  pmos_lvt nfin=2 l=20n   $ AND of both outputs, two fins
Nbothp2  bothb  qd     vdd    vdd  pmos_lvt nfin=2 l=20n   $ AND of both outputs, two fins
Nbothn1  bothb  qu     bothx  vss  nmos_lvt nfin=2 l=20n   $ AND of both outputs, two fins
Nbothn2  bothx  qd     vss    vss  nmos_lvt nfin=2 l=20n   $ AND of both outputs, two fins

* delay against the dead zone
Ndel1p   del1   bothb  vdd    vdd  pmos_rvt nfin=1 l=20n   $ rvt minimum, reset pulse 34 ps ff, 44 tt, 60 ss
Ndel1n   del1   bothb  vss    vss  nmos_rvt nfin=1 l=20n   $ rvt minimum, reset pulse 34 ps ff, 44 tt, 60 ss
Ndel2p   del2   del1   vdd    vdd  pmos_rvt nfin=1 l=20n   $ rvt minimum, reset pulse 34 ps ff, 44 tt, 60 ss
Ndel2n   del2   del1   vss    vss  nmos_rvt nfin=1 l=20n   $ rvt minimum, reset pulse 34 ps ff, 44 tt, 60 ss

* rst = !(del2 . en)
Nrst1p   rst    del2   vdd    vdd  pmos_lvt nfin=4 l=20n   $ drives four flip-flop stages
Nrst2p   rst    en     vdd    vdd  pmos_lvt nfin=4 l=20n   $ clears both flip-flops within one gate delay
Nrst1n   rst    del2   rstx   vss  nmos_lvt nfin=4 l=20n   $ clears both flip-flops within one gate delay
Nrst2n   rstx   en     vss    vss  nmos_lvt nfin=4 l=20n   $ clears both flip-flops within one gate delay

* ------------------------------------------------------------------------------
* output drivers
* ------------------------------------------------------------------------------
* The true output takes two inverters and the complement an always-on
* transmission gate and one inverter. The complement still crosses 4 to 5 ps
* ahead of the true output at every corner (note "Static phase offset of the PFD
* and pump").
Nuinvp   uinv   qu     vdd    vdd  pmos_lvt nfin=2 l=20n   $ matched to the pass gate path
Nuinvn   uinv   qu     vss    vss  nmos_lvt nfin=2 l=20n   $ matched to the pass gate path
Nupassn  upass  vdd    qu     vss  nmos_lvt nfin=2 l=20n   $ always on, near one inverter delay
Nupassp  upass  vss    qu     vdd  pmos_lvt nfin=2 l=20n   $ always on, near one inverter delay
Nupp     up     uinv   vdd    vdd  pmos_lvt nfin=6 l=20n   $ 16-fin pump switch gate
Nupn     up     uinv   vss    vss  nmos_lvt nfin=6 l=20n   $ drives the pump switch gates
Nupbp    upb    upass  vdd    vdd  pmos_lvt nfin=6 l=20n   $ drives the pump switch gates
Nupbn    upb    upass  vss    vss  nmos_lvt nfin=6 l=20n   $ drives the pump switch gates

Ndinvp   dinv   qd     vdd    vdd  pmos_lvt nfin=2 l=20n   $ matched to the pass gate path
Ndinvn   dinv   qd     vss    vss  nmos_lvt nfin=2 l=20n   $ matched to the pass gate path
Ndpassn  dpass  vdd    qd     vss  nmos_lvt nfin=2 l=20n   $ always on, near one inverter delay
Ndpassp  dpass  vss    qd     vdd  pmos_lvt nfin=2 l=20n   $ always on, near one inverter delay
Ndnp     dn     dinv   vdd    vdd  pmos_lvt nfin=6 l=20n   $ 12-fin pump switch gate
Ndnn     dn     dinv   vss    vss  nmos_lvt nfin=6 l=20n   $ drives the pump switch gates
Ndnbp    dnb    dpass  vdd    vdd  pmos_lvt nfin=6 l=20n   $ drives the pump switch gates
Ndnbn    dnb    dpass  vss    vss  nmos_lvt nfin=6 l=20n   $ drives the pump switch gates

* ------------------------------------------------------------------------------
* lock window
* ------------------------------------------------------------------------------
* taps on the flip-flop outputs, one minimum gate each so the pump paths stay
* matched
Nquwp    quw    qu     vdd    vdd  pmos_lvt nfin=1 l=20n   $ minimum load on qu
Nquwn    quw    qu     vss    vss  nmos_lvt nfin=1 l=20n   $ minimum load on qu
Nqdwp    qdw    qd     vdd    vdd  pmos_lvt nfin=1 l=20n   $ minimum load on qd, as qu
Nqdwn    qdw    qd     vss    vss  nmos_lvt nfin=1 l=20n   $ minimum load on qd, as qu

* which edge leads
* Each side takes the true output direct and the other through its tap, so
* neither glitches as both outputs fall at the end of the reset pulse.
Nleupp1  leadub qu     vdd    vdd  pmos_lvt nfin=1 l=20n   $ minimum, second load on qu
Nleupp2  leadub qdw    vdd    vdd  pmos_lvt nfin=1 l=20n   $ minimum
Nleupn1  leadub qu     leadux vss  nmos_lvt nfin=1 l=20n   $ minimum, second load on qu
Nleupn2  leadux qdw    vss    vss  nmos_lvt nfin=1 l=20n   $ minimum
Nledp1   leaddb qd     vdd    vdd  pmos_lvt nfin=1 l=20n   $ minimum, second load on qd
Nledp2   leaddb quw    vdd    vdd  pmos_lvt nfin=1 l=20n   $ minimum
Nledn1   leaddb qd     leaddx vss  nmos_lvt nfin=1 l=20n   $ minimum, second load on qd
Nledn2   leaddx quw    vss    vss  nmos_lvt nfin=1 l=20n   $ minimum

* pair open, from the first edge of a pair to the second
* Two stacks in mirror order close a pair alike whichever edge comes second.
Npairp1  pair   leadub vdd    vdd  pmos_lvt nfin=1 l=20n   $ minimum
Npairp2  pair   leaddb vdd    vdd  pmos_lvt nfin=1 l=20n   $ minimum
Npairn1  pair   leadub pairx  vss  nmos_lvt nfin=1 l=20n   $ minimum
Npairn2  pairx  leaddb vss    vss  nmos_lvt nfin=1 l=20n   $ minimum
Npairn3  pair   leaddb pairy  vss  nmos_lvt nfin=1 l=20n   $ minimum, mirror stack
Npairn4  pairy  leadub vss    vss  nmos_lvt nfin=1 l=20n   $ minimum, mirror stack

* window delay
* slvt spreads least over the corners, and a long channel gives the delay in
* few stages. wd2 times the missing-edge clear and wd5 the sampled window.
Nwin1p   wd1    pair   vdd    vdd  pmos_slvt nfin=1 l=200n  $ long slvt, clear after the window at every corner
Nwin1n   wd1    pair   vss    vss  nmos_slvt nfin=1 l=200n  $ long slvt, clear after the window at every corner
Nwin2p   wd2    wd1    vdd    vdd  pmos_slvt nfin=1 l=220n  $ long slvt, clear after the window at every corner
Nwin2n   wd2    wd1    vss    vss  nmos_slvt nfin=1 l=220n  $ long slvt, clear after the window at every corner
Nwin3p   wd3    wd2    vdd    vdd  pmos_slvt nfin=1 l=140n  $ long slvt, window 78 ps tt, 98 ss
Nwin3n   wd3    wd2    vss    vss  nmos_slvt nfin=1 l=140n  $ long slvt, window 78 ps tt, 98 ss
Nwin4p   wd4    wd3    vdd    vdd  pmos_slvt nfin=1 l=140n  $ long slvt, window 78 ps tt, 98 ss
Nwin4n   wd4    wd3    vss    vss  nmos_slvt nfin=1 l=140n  $ long slvt, window 78 ps tt, 98 ss
Nwin5p   wd5    wd4    vdd    vdd  pmos_slvt nfin=1 l=140n  $ long slvt, window 78 ps tt, 98 ss
Nwin5n   wd5    wd4    vss    vss  nmos_slvt nfin=1 l=140n  $ long slvt, window 78 ps tt, 98 ss

* expired: clr = en' + pair.wd2
Nexpp1   expb   pair   vdd    vdd  pmos_lvt nfin=1 l=20n   $ minimum
Nexpp2   expb   wd2    vdd    vdd  pmos_lvt nfin=1 l=20n   $ minimum
Nexpn1   expb   pair   expx   vss  nmos_lvt nfin=1 l=20n   $ minimum
Nexpn2   expx   wd2    vss    vss  nmos_lvt nfin=1 l=20n   $ minimum
Nclrp1   clr    expb   vdd    vdd  pmos_lvt nfin=1 l=20n   $ minimum
Nclrp2   clr    en     vdd    vdd  pmos_lvt nfin=1 l=20n   $ minimum
Nclrn1   clr    expb   clrx   vss  nmos_lvt nfin=1 l=20n   $ minimum
Nclrn2   clrx   en     vss    vss  nmos_lvt nfin=1 l=20n   $ minimum
Nclrbp   clrb   clr    vdd    vdd  pmos_lvt nfin=1 l=20n   $ minimum
Nclrbn   clrb   clr    vss    vss  nmos_lvt nfin=1 l=20n   $ minimum

* sample clock at the end of the reset pulse
* ck falls at once as both outputs are set, and rises a set delay after the
* reset pulse ends. The stages are fast for the falling edge and slow, on sram
* devices, for the rising one, so the short reset pulse is stretched and not
* lost. sram and the reset pulse slow more than the window delay at the slow
* corner, which narrows the window's spread over the corners.
Nbothwp1 bothw  quw    bothwx vdd  pmos_lvt nfin=1 l=20n   $ minimum
Nbothwp2 bothwx qdw    vdd    vdd  pmos_lvt nfin=1 l=20n   $ minimum
Nbothwn1 bothw  quw    vss    vss  nmos_lvt nfin=1 l=20n   $ minimum
Nbothwn2 bothw  qdw    vss    vss  nmos_lvt nfin=1 l=20n   $ minimum
Nck1p    ck1    bothw  vdd    vdd  pmos_sram nfin=1 l=100n  $ sram, slow rise
Nck1n    ck1    bothw  vss    vss  nmos_lvt nfin=1 l=20n   $ fast fall, minimum
Nck2p    ck2    ck1    vdd    vdd  pmos_lvt nfin=1 l=20n   $ fast rise, minimum
Nck2n    ck2    ck1    vss    vss  nmos_sram nfin=1 l=100n  $ sram, slow fall
Nck3p    ck3    ck2    vdd    vdd  pmos_sram nfin=1 l=100n  $ sram, slow rise
Nck3n    ck3    ck2    vss    vss  nmos_lvt nfin=1 l=20n   $ fast fall, minimum
Nck4p    ckb    ck3    vdd    vdd  pmos_lvt nfin=1 l=20n   $ squares the clock edge
Nck4n    ckb    ck3    vss    vss  nmos_lvt nfin=1 l=20n   $ squares the clock edge
Nck5p    ck     ckb    vdd    vdd  pmos_lvt nfin=1 l=20n   $ minimum
Nck5n    ck     ckb    vss    vss  nmos_lvt nfin=1 l=20n   $ minimum

* win flip-flop, master open while ck is low, wmb = !(wm.clrb)
* clr acts on both latches. Cleared in the slave alone, win rose again as clr
* released while ck was still high, until the master's old sample was replaced.
Nmtgn    wm     ckb    wd5    vss  nmos_lvt nfin=1 l=20n   $ minimum pass gate
Nmtgp    wm     ck     wd5    vdd  pmos_lvt nfin=1 l=20n   $ minimum pass gate
Nmbp1    wmb    wm     vdd    vdd  pmos_lvt nfin=1 l=20n   $ minimum
Nmbp2    wmb    clrb   vdd    vdd  pmos_lvt nfin=1 l=20n   $ minimum
Nmbn1    wmb    wm     wmx    vss  nmos_lvt nfin=1 l=20n   $ minimum
Nmbn2    wmx    clrb   vss    vss  nmos_lvt nfin=1 l=20n   $ minimum
Nmfp1    wmp    wmb    vdd    vdd  pmos_lvt nfin=1 l=20n   $ keeper, minimum
Nmfp2    wm     ckb    wmp    vdd  pmos_lvt nfin=1 l=20n   $ keeper, minimum
Nmfn1    wm     ck     wmn    vss  nmos_lvt nfin=1 l=20n   $ keeper, minimum
Nmfn2    wmn    wmb    vss    vss  nmos_lvt nfin=1 l=20n   $ keeper, minimum

* slave open while ck is high, win = !(ws + clr)
Nstgn    ws     ck     wmb    vss  nmos_lvt nfin=1 l=20n   $ minimum pass gate
Nstgp    ws     ckb    wmb    vdd  pmos_lvt nfin=1 l=20n   $ minimum pass gate
Nwinp1   winx   clr    vdd    vdd  pmos_lvt nfin=4 l=20n   $ series pair, drives the synchroniser
Nwinp2   win    ws     winx   vdd  pmos_lvt nfin=4 l=20n   $ series pair, drives the synchroniser
Nwinn1   win    ws     vss    vss  nmos_lvt nfin=2 l=20n   $ drives the synchroniser
Nwinn2   win    clr    vss    vss  nmos_lvt nfin=2 l=20n   $ drives the synchroniser
Nsfp1    wsp    win    vdd    vdd  pmos_lvt nfin=1 l=20n   $ keeper, minimum
Nsfp2    ws     ck     wsp    vdd  pmos_lvt nfin=1 l=20n   $ keeper, minimum
Nsfn1    ws     ckb    wsn    vss  nmos_lvt nfin=1 l=20n   $ keeper, minimum
Nsfn2    wsn    win    vss    vss  nmos_lvt nfin=1 l=20n   $ keeper, minimum

* late latch, set while up leads and cleared while down leads
Nlqp1    lateq  leadub vdd    vdd  pmos_lvt nfin=1 l=20n   $ minimum
Nlqp2    lateq  lateqb vdd    vdd  pmos_lvt nfin=1 l=20n   $ minimum
Nlqn1    lateq  leadub lqx    vss  nmos_lvt nfin=1 l=20n   $ minimum
Nlqn2    lqx    lateqb vss    vss  nmos_lvt nfin=1 l=20n   $ minimum
Nlqbp1   lateqb leaddb vdd    vdd  pmos_lvt nfin=1 l=20n   $ minimum
Nlqbp2   lateqb lateq  vdd    vdd  pmos_lvt nfin=1 l=20n   $ minimum
Nlqbn1   lateqb leaddb lqbx   vss  nmos_lvt nfin=1 l=20n   $ minimum
Nlqbn2   lqbx   lateq  vss    vss  nmos_lvt nfin=1 l=20n   $ minimum
Nlatep   late   lateqb vdd    vdd  pmos_lvt nfin=2 l=20n   $ drives the synchroniser
Nlaten   late   lateqb vss    vss  nmos_lvt nfin=2 l=20n   $ drives the synchroniser

* ------------------------------------------------------------------------------
* wire load
* ------------------------------------------------------------------------------
Crefm    refm   vss {cwire}
Crefi    refi   vss {cwire}
Cfbm     fbm    vss {cwire}
Cfbi     fbi    vss {cwire}
Cumx     umx    vss {cwire}
Cumy     umy    vss {cwire}
Carmu    armu   vss {cwire}
Carmub   armub  vss {cwire}
Cusx     usx    vss {cwire}
Cusy     usy    vss {cwire}
Csetub   setub  vss {cwire}
Cuqx     uqx    vss {cwire}
Cqu      qu     vss {cwire}
Cdmx     dmx    vss {cwire}
Cdmy     dmy    vss {cwire}
Carmd    armd   vss {cwire}
Carmdb   armdb  vss {cwire}
Cdsx     dsx    vss {cwire}
Cdsy     dsy    vss {cwire}
Csetdb   setdb  vss {cwire}
Cdqx     dqx    vss {cwire}
Cqd      qd     vss {cwire}
Cbothb   bothb  vss {cwire}
Cbothx   bothx  vss {cwire}
Cdel1    del1   vss {cwire}
Cdel2    del2   vss {cwire}
Crst     rst    vss {cwire}
Crstx    rstx   vss {cwire}
Cuinv    uinv   vss {cwire}
Cupass   upass  vss {cwire}
Cup      up     vss {cwire}
Cupb     upb    vss {cwire}
Cdinv    dinv   vss {cwire}
Cdpass   dpass  vss {cwire}
Cdn      dn     vss {cwire}
Cdnb     dnb    vss {cwire}
Cquw     quw    vss {cwire}
Cqdw     qdw    vss {cwire}
Cleadub  leadub vss {cwire}
Cleadux  leadux vss {cwire}
Cleaddb  leaddb vss {cwire}
Cleaddx  leaddx vss {cwire}
Cpair    pair   vss {cwire}
Cpairx   pairx  vss {cwire}
Cpairy   pairy  vss {cwire}
Cwd1     wd1    vss {cwire}
Cwd2     wd2    vss {cwire}
Cwd3     wd3    vss {cwire}
Cwd4     wd4    vss {cwire}
Cwd5     wd5    vss {cwire}
Cexpb    expb   vss {cwire}
Cexpx    expx   vss {cwire}
Cclr     clr    vss {cwire}
Cclrx    clrx   vss {cwire}
Cclrb    clrb   vss {cwire}
Cbothw   bothw  vss {cwire}
Cbothwx  bothwx vss {cwire}
Cck1     ck1    vss {cwire}
Cck2     ck2    vss {cwire}
Cck3     ck3    vss {cwire}
Cck      ck     vss {cwire}
Cckb     ckb    vss {cwire}
Cwm      wm     vss {cwire}
Cwmx     wmx    vss {cwire}
Cwmb     wmb    vss {cwire}
Cwmp     wmp    vss {cwire}
Cwmn     wmn    vss {cwire}
Cws      ws     vss {cwire}
Cwinx    winx   vss {cwire}
Cwin     win    vss {cwire}
Cwsp     wsp    vss {cwire}
Cwsn     wsn    vss {cwire}
Clateq   lateq  vss {cwire}
Clateqb  lateqb vss {cwire}
Clqx     lqx    vss {cwire}
Clqbx    lqbx   vss {cwire}
Clate    late   vss {cwire}

.ends pfd
