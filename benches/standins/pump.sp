* ------------------------------------------------------------------------------
* pump.sp  behavioural charge pump, 1.25 uA a code
* ------------------------------------------------------------------------------

.subckt pump up upb dn dnb t4 t3 t2 t1 t0 vctrl vdd vss

* code and switch levels
Bcode   code    vss  v = 16*(v(t4,vss) > v(vdd,vss)/2) + 8*(v(t3,vss) > v(vdd,vss)/2)
+                      + 4*(v(t2,vss) > v(vdd,vss)/2) + 2*(v(t1,vss) > v(vdd,vss)/2)
+                      + (v(t0,vss) > v(vdd,vss)/2)
Bsource on_up   vss  v = 0.5 + 0.5*tanh(40*(v(up,vss)/v(vdd,vss) - 0.5))
Bsink   on_dn   vss  v = 0.5 + 0.5*tanh(40*(v(dn,vss)/v(vdd,vss) - 0.5))
Rcode   code    vss  1meg
Rup     on_up   vss  1meg
Rdn     on_dn   vss  1meg

* output current
* Each half fades out within 50 mV of its rail, as the real cascodes would.
Bout    vss  vctrl  i = 1.25u*v(code)*(v(on_up)*tanh(max(v(vdd,vctrl),0)/0.05)
+                                    - v(on_dn)*tanh(max(v(vctrl,vss),0)/0.05))

.ends pump
