* ------------------------------------------------------------------------------
* filter.sp  second-order loop filter with calibration preset ladder
* ------------------------------------------------------------------------------

.subckt filter vctrl cal lvl1 lvl0 vdd vss

* ------------------------------------------------------------------------------
* loop filter
* ------------------------------------------------------------------------------
Rzero   vctrl  zero   {6k*res_spread}    $ sets the bandwidth with the trimmed pump current
C1      zero   vss    {48p*cap_spread}   $ zero at 0.55 MHz, 0.38 to 0.86 over the corners
C2      vctrl  vss    {1.2p*cap_spread}  $ C1/40, pole at 23 MHz (16 to 35) against the 250 MHz ripple

* ------------------------------------------------------------------------------
* level decode
* ------------------------------------------------------------------------------
* input inverters
Ncalbp   calb   cal    vdd  vdd  pmos_lvt nfin=4 l=20n   $ drives the 320-fin power switch gate
Ncalbn   calb   cal    vss  vss  nmos_lvt nfin=4 l=20n   $ pulls the 320-fin gate low, switch on
Ncalonp  calon  calb   vdd  vdd  pmos_lvt nfin=4 l=20n   $ drives the 224-fin power switch gate
Ncalonn  calon  calb   vss  vss  nmos_lvt nfin=4 l=20n   $ pulls the 224-fin gate low, switch off
Nlvl1bp  lvl1b  lvl1   vdd  vdd  pmos_lvt nfin=1 l=20n   $ minimum, static
Nlvl1bn  lvl1b  lvl1   vss  vss  nmos_lvt nfin=1 l=20n   $ inverter, minimum, static
Nlvl0bp  lvl0b  lvl0   vdd  vdd  pmos_lvt nfin=1 l=20n   $ inverter, minimum, static
Nlvl0bn  lvl0b  lvl0   vss  vss  nmos_lvt nfin=1 l=20n   $ inverter, minimum, static

* 0.3 vdd select (lvl=01)
Nlow1p   lowb   cal    vdd  vdd  pmos_lvt nfin=2 l=20n   $ same gate as the other two selects
Nlow2p   lowb   lvl1b  vdd  vdd  pmos_lvt nfin=2 l=20n   $ decode gate, static
Nlow3p   lowb   lvl0   vdd  vdd  pmos_lvt nfin=2 l=20n   $ decode gate, static
Nlow1n   lowb   cal    low1 vss  nmos_lvt nfin=2 l=20n   $ decode gate, static
Nlow2n   low1   lvl1b  low2 vss  nmos_lvt nfin=2 l=20n   $ decode gate, static
Nlow3n   low2   lvl0   vss  vss  nmos_lvt nfin=2 l=20n   $ decode gate, static
Nlowp    low    lowb   vdd  vdd  pmos_lvt nfin=4 l=20n   $ 112 fins of switch gate
Nlown    low    lowb   vss  vss  nmos_lvt nfin=4 l=20n   $ turns the 112 switch fins off

* 0.5 vdd select (lvl=00)
Nmid1p   midb   cal    vdd  vdd  pmos_lvt nfin=2 l=20n   $ drives the 36-fin pmos half
Nmid2p   midb   lvl1b  vdd  vdd  pmos_lvt nfin=2 l=20n   $ decode gate, static
Nmid3p   midb   lvl0b  vdd  vdd  pmos_lvt nfin=2 l=20n   $ decode gate, static
Nmid1n   midb   cal    mid1 vss  nmos_lvt nfin=2 l=20n   $ decode gate, static
Nmid2n   mid1   lvl1b  mid2 vss  nmos_lvt nfin=2 l=20n   $ decode gate, static
Nmid3n   mid2   lvl0b  vss  vss  nmos_lvt nfin=2 l=20n   $ decode gate, static
Nmidp    mid    midb   vdd  vdd  pmos_lvt nfin=4 l=20n   $ 144 fins of switch gate
Nmidn    mid    midb   vss  vss  nmos_lvt nfin=4 l=20n   $ turns the 144 switch fins off

* 0.7 vdd select (lvl=10), active low only
Nhigh1p  highb  cal    vdd  vdd  pmos_lvt nfin=2 l=20n   $ drives 52 fins of pmos switch gate
Nhigh2p  highb  lvl1   vdd  vdd  pmos_lvt nfin=2 l=20n   $ decode gate, static
Nhigh3p  highb  lvl0b  vdd  vdd  pmos_lvt nfin=2 l=20n   $ decode gate, static
Nhigh1n  highb  cal    high1 vss nmos_lvt nfin=2 l=20n   $ decode gate, static
Nhigh2n  high1  lvl1   high2 vss nmos_lvt nfin=2 l=20n   $ decode gate, static
Nhigh3n  high2  lvl0b  vss  vss  nmos_lvt nfin=2 l=20n   $ decode gate, static

* ------------------------------------------------------------------------------
* preset ladder
* ------------------------------------------------------------------------------
* Switches at both ends, each about 30 ohm, with the end resistors short by
* as much. Their drift over the corners then cancels at the middle tap. The
* bleed resistor parks the unpowered ladder at vss, which keeps every pmos
* tap switch reverse biased.
Npowerp1  ladtop calb   vdd    vdd  pmos_rvt nfin=32 l=20n   $ ten make about 30 ohm, rvt for low leakage while off
Npowerp2  ladtop calb   vdd    vdd  pmos_rvt nfin=32 l=20n   $ one finger of the split power switch
Npowerp3  ladtop calb   vdd    vdd  pmos_rvt nfin=32 l=20n   $ one finger of the split power switch
Npowerp4  ladtop calb   vdd    vdd  pmos_rvt nfin=32 l=20n   $ one finger of the split power switch
Npowerp5  ladtop calb   vdd    vdd  pmos_rvt nfin=32 l=20n   $ one finger of the split power switch
Npowerp6  ladtop calb   vdd    vdd  pmos_rvt nfin=32 l=20n   $ one finger of the split power switch
Npowerp7  ladtop calb   vdd    vdd  pmos_rvt nfin=32 l=20n   $ one finger of the split power switch
Npowerp8  ladtop calb   vdd    vdd  pmos_rvt nfin=32 l=20n   $ one finger of the split power switch
Npowerp9  ladtop calb   vdd    vdd  pmos_rvt nfin=32 l=20n   $ one finger of the split power switch
Npowerp10 ladtop calb   vdd    vdd  pmos_rvt nfin=32 l=20n   $ one finger of the split power switch
Npowern1  ladbot calon  vss    vss  nmos_rvt nfin=32 l=20n   $ seven match the pmos switch
Npowern2  ladbot calon  vss    vss  nmos_rvt nfin=32 l=20n   $ one finger of the split power switch
Npowern3  ladbot calon  vss    vss  nmos_rvt nfin=32 l=20n   $ one finger of the split power switch
Npowern4  ladbot calon  vss    vss  nmos_rvt nfin=32 l=20n   $ one finger of the split power switch
Npowern5  ladbot calon  vss    vss  nmos_rvt nfin=32 l=20n   $ one finger of the split power switch
Npowern6  ladbot calon  vss    vss  nmos_rvt nfin=32 l=20n   $ one finger of the split power switch
Npowern7  ladbot calon  vss    vss  nmos_rvt nfin=32 l=20n   $ one finger of the split power switch
Rbleed   ladbot vss    {100k*res_spread}
Rtop     ladtop tap7   {450*res_spread}
Rupper   tap7   tap5   {320*res_spread}
Rlower   tap5   tap3   {320*res_spread}
Rbottom  tap3   ladbot {450*res_spread}

* ------------------------------------------------------------------------------
* tap switches
* ------------------------------------------------------------------------------
* Every nmos switch is split in two with its middle pulled to vdd while off.
* The half at vctrl or zero then sees a negative vgs, because an lvt device
* at vgs=0 leaks about 2 nA a fin at ss and 125 C.

* 0.3 vdd, nmos only
Nlowz1a  zero   low    lowzm  vss  nmos_lvt nfin=24 l=20n  $ two in series, under 0.2k at vgs 0.49 V
Nlowz1b  zero   low    lowzm  vss  nmos_lvt nfin=24 l=20n   $ as its partner in the tap switch
Nlowz2a  lowzm  low    tap3   vss  nmos_lvt nfin=24 l=20n   $ as its partner in the tap switch
Nlowz2b  lowzm  low    tap3   vss  nmos_lvt nfin=24 l=20n   $ as its partner in the tap switch
Nlowzu   lowzm  low    vdd    vdd  pmos_lvt nfin=1  l=20n  $ pulls the middle to vdd, any size
Nlowc1   vctrl  low    lowcm  vss  nmos_lvt nfin=8  l=20n  $ C2 only
Nlowc2   lowcm  low    tap3   vss  nmos_lvt nfin=8  l=20n   $ as its partner in the tap switch
Nlowcu   lowcm  low    vdd    vdd  pmos_lvt nfin=1  l=20n   $ as its partner in the tap switch

* 0.5 vdd, transmission gate
Nmidz1a  zero   mid    midzm  vss  nmos_lvt nfin=32 l=20n  $ both halves conduct near mid-rail
Nmidz1b  zero   mid    midzm  vss  nmos_lvt nfin=32 l=20n   $ as its partner in the tap switch
Nmidz2a  midzm  mid    tap5   vss  nmos_lvt nfin=32 l=20n   $ as its partner in the tap switch
Nmidz2b  midzm  mid    tap5   vss  nmos_lvt nfin=32 l=20n   $ as its partner in the tap switch
Nmidzu   midzm  mid    vdd    vdd  pmos_lvt nfin=1  l=20n   $ as its partner in the tap switch
Nmidzp   zero   midb   tap5   vdd  pmos_lvt nfin=32 l=20n   $ as its partner in the tap switch
Nmidc1   vctrl  mid    midcm  vss  nmos_lvt nfin=8  l=20n   $ as its partner in the tap switch
Nmidc2   midcm  mid    tap5   vss  nmos_lvt nfin=8  l=20n   $ as its partner in the tap switch
Nmidcu   midcm  mid    vdd    vdd  pmos_lvt nfin=1  l=20n   $ as its partner in the tap switch
Nmidcp   vctrl  midb   tap5   vdd  pmos_lvt nfin=4  l=20n   $ as its partner in the tap switch

* 0.7 vdd, pmos only
Nhighza  zero   highb  tap7   vdd  pmos_lvt nfin=24 l=20n  $ under 0.2k at vsg 0.47 V, slow corner
Nhighzb  zero   highb  tap7   vdd  pmos_lvt nfin=24 l=20n   $ as its partner in the tap switch
Nhighc   vctrl  highb  tap7   vdd  pmos_lvt nfin=4  l=20n   $ as its partner in the tap switch

* ------------------------------------------------------------------------------
* wire load
* ------------------------------------------------------------------------------
Czero    zero   vss {cwire}
Ccalb    calb   vss {cwire}
Ccalon   calon  vss {cwire}
Clvl1b   lvl1b  vss {cwire}
Clvl0b   lvl0b  vss {cwire}
Clowb    lowb   vss {cwire}
Clow1    low1   vss {cwire}
Clow2    low2   vss {cwire}
Clow     low    vss {cwire}
Cmidb    midb   vss {cwire}
Cmid1    mid1   vss {cwire}
Cmid2    mid2   vss {cwire}
Cmid     mid    vss {cwire}
Chighb   highb  vss {cwire}
Chigh1   high1  vss {cwire}
Chigh2   high2  vss {cwire}
Cladtop  ladtop vss {cwire}
Cladbot  ladbot vss {cwire}
Ctap7    tap7   vss {cwire}
Ctap5    tap5   vss {cwire}
Ctap3    tap3   vss {cwire}
Clowzm   lowzm  vss {cwire}
Clowcm   lowcm  vss {cwire}
Cmidzm   midzm  vss {cwire}
Cmidcm   midcm  vss {cwire}

.ends filter
