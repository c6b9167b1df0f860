* ------------------------------------------------------------------------------
* replica.sp  behavioural bias replica for the ring
* ------------------------------------------------------------------------------

.subckt replica vctrl vbn vbp vdd vss

Ebn     bn_s    vss  vctrl  vss  1
Ebp     bp_s    vss  vdd    vctrl  1
Rbn     bn_s    vbn  100
Rbp     bp_s    vbp  100
Cbn     vbn     vss  10f
Cbp     vbp     vss  10f

.ends replica
