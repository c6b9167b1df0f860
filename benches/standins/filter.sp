* ------------------------------------------------------------------------------
* filter.sp  second-order loop filter with preset ladder
* ------------------------------------------------------------------------------

.subckt filter vctrl cal lvl1 lvl0 vdd vss

* loop filter
R1      vctrl   zero  {6k*res_spread}
C1      zero    vss   {48p*cap_spread}
C2      vctrl   vss  {1.2p*cap_spread}

* preset level
* Code 11 is not a valid level and gives the same 0.5 level as 00.
Blevel  level   vss  v = v(vdd,vss)*(0.5
+                      + 0.2*((v(lvl1,vss) > v(vdd,vss)/2) - (v(lvl0,vss) > v(vdd,vss)/2)))
Bcal    cal_n   vss  v = v(cal,vss)/v(vdd,vss)
Rcal    cal_n   vss  1meg

* preset switches
Stop    vctrl   level  cal_n  vss  filter_sw
Szero   zero    level  cal_n  vss  filter_sw

.model filter_sw  sw(vt=0.5 vh=0 ron=500 roff=1e12)

.ends filter
