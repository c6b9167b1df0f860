* ------------------------------------------------------------------------------
* d2s.sp  self-biased differential to single-ended clock converter
* ------------------------------------------------------------------------------

.subckt d2s ip in out vdd vss

* ------------------------------------------------------------------------------
* Input coupling and bias
* ------------------------------------------------------------------------------
* Each side is AC coupled into an inverter whose output biases its input
* through Rbias. The inverter then rests at its trip point and its threshold
* offset drops out. The 1 MOhm bias gives a large-signal time constant near
* 2 ns, long against the 0.5 ns period at 2 GHz and short enough for a 5 ns
* start.
Ccoupp     ip     biasp  {4f*cap_spread}      $ keeps 86% (ff) to 92% (ss) of the swing at 5 GHz
Ccoupn     in     biasn  {4f*cap_spread}      $ keeps 86% (ff) to 92% (ss) of the swing at 5 GHz
Rbiasp     biasp  gainp  {1meg*res_spread}
Rbiasn     biasn  gainn  {1meg*res_spread}

* ------------------------------------------------------------------------------
* Self-biased gain stage
* ------------------------------------------------------------------------------
Ngainp_up  gainp  biasp  vdd  vdd  pmos_lvt  nfin=2   l=20n   $ gain 13 (ss) to 19 (ff) at 5 GHz, under 0.8 fF seen by the ring
Ngainp_dn  gainp  biasp  vss  vss  nmos_lvt  nfin=2   l=20n   $ equal fins put the trip point near vdd/2
Ngainn_up  gainn  biasn  vdd  vdd  pmos_lvt  nfin=2   l=20n   $ matches the ip side
Ngainn_dn  gainn  biasn  vss  vss  nmos_lvt  nfin=2   l=20n   $ matches the ip side

* ------------------------------------------------------------------------------
* Phase combining
* ------------------------------------------------------------------------------
* second stage
Nmidp_up   midp   gainp  vdd  vdd  pmos_lvt  nfin=4   l=20n   $ fanout 2 from the gain stage
Nmidp_dn   midp   gainp  vss  vss  nmos_lvt  nfin=4   l=20n   $ fanout 2 from the gain stage
Nmidn_up   midn   gainn  vdd  vdd  pmos_lvt  nfin=4   l=20n   $ matches the ip side
Nmidn_dn   midn   gainn  vss  vss  nmos_lvt  nfin=4   l=20n   $ matches the ip side

* cross-coupled pair on mid
* The pair pulls each edge toward the mean of the two sides. A duty error that
* both sides share, such as a common-mode step on the drive, cancels here.
Nmidxp_up  midp   midn   vdd  vdd  pmos_lvt  nfin=2   l=20n   $ half the driver, averages without latching
Nmidxp_dn  midp   midn   vss  vss  nmos_lvt  nfin=2   l=20n   $ half the driver, averages without latching
Nmidxn_up  midn   midp   vdd  vdd  pmos_lvt  nfin=2   l=20n   $ half the driver, averages without latching
Nmidxn_dn  midn   midp   vss  vss  nmos_lvt  nfin=2   l=20n   $ half the driver, averages without latching

* predriver
Nprep_up   prep   midp   vdd  vdd  pmos_lvt  nfin=10  l=20n   $ fanout 3.5 into the output stage
Nprep_dn   prep   midp   vss  vss  nmos_lvt  nfin=10  l=20n   $ fanout 3.5 into the output stage
Npren_up   pren   midn   vdd  vdd  pmos_lvt  nfin=10  l=20n   $ matches the ip side
Npren_dn   pren   midn   vss  vss  nmos_lvt  nfin=10  l=20n   $ matches the ip side

* cross-coupled pair on pre
Nprexp_up  prep   pren   vdd  vdd  pmos_lvt  nfin=3   l=20n   $ 0.3 of the predriver
Nprexp_dn  prep   pren   vss  vss  nmos_lvt  nfin=3   l=20n   $ 0.3 of the predriver
Nprexn_up  pren   prep   vdd  vdd  pmos_lvt  nfin=3   l=20n   $ 0.3 of the predriver
Nprexn_dn  pren   prep   vss  vss  nmos_lvt  nfin=3   l=20n   $ 0.3 of the predriver

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* The pull-up carries three extra fins to match the rise and fall delays into
* the 21 fF load. With equal fins the duty ran 0.3% low at tt and 0.6% low at ss.
Nout_up    out    prep   vdd  vdd  pmos_lvt  nfin=34  l=20n   $ fanout 8 into spine and prescaler, rise matched to fall
Nout_dn    out    prep   vss  vss  nmos_lvt  nfin=31  l=20n   $ fanout 8 into spine and prescaler

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cbiasp     biasp  vss    {cwire}
Cbiasn     biasn  vss    {cwire}
Cgainp     gainp  vss    {cwire}
Cgainn     gainn  vss    {cwire}
Cmidp      midp   vss    {cwire}
Cmidn      midn   vss    {cwire}
Cprep      prep   vss    {cwire}
Cpren      pren   vss    {cwire}
Cout       out    vss    {cwire}

.ends d2s
