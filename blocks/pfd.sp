* ------------------------------------------------------------------------------
* pfd.sp  tri-state phase-frequency detector with complementary outputs
* ------------------------------------------------------------------------------

.subckt pfd ref fb en up upb dn dnb vdd vss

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
Ndel1p   del1   bothb  vdd    vdd  pmos_rvt nfin=1 l=20n   $ rvt minimum, reset pulse 34 ps ff, 43 tt, 58 ss
Ndel1n   del1   bothb  vss    vss  nmos_rvt nfin=1 l=20n   $ rvt minimum, reset pulse 34 ps ff, 43 tt, 58 ss
Ndel2p   del2   del1   vdd    vdd  pmos_rvt nfin=1 l=20n   $ rvt minimum, reset pulse 34 ps ff, 43 tt, 58 ss
Ndel2n   del2   del1   vss    vss  nmos_rvt nfin=1 l=20n   $ rvt minimum, reset pulse 34 ps ff, 43 tt, 58 ss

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

.ends pfd
