* ------------------------------------------------------------------------------
* d2s.sp  behavioural differential to single-ended converter
* ------------------------------------------------------------------------------

.subckt d2s ip in out vdd vss

* comparator and slew stage
Bcompare  first   vss  v = 0.5 + 0.5*tanh(40*v(ip,in))
Rfirst    first   slow  1k
Cfirst    slow    vss   9f

* output driver
Bdrive    drive_s vss  v = v(vdd,vss)*(0.5 + 0.5*tanh(10*(v(slow) - 0.5)))
Rdrive    drive_s out   200
Cdrive    out     vss   2f

.ends d2s
