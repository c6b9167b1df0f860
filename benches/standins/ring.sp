* ------------------------------------------------------------------------------
* ring.sp  behavioural phase-integrating oscillator with bands
* ------------------------------------------------------------------------------

.subckt ring vbn vbp b4 b3 b2 b1 b0 op on vdd vss

* fit to the transistor ring
.param top_frequency = 7.0g
.param control_gain  = 0.8
.param band_step     = 0.1

* band code
Bband   band    vss  v = 16*(v(b4,vss) > v(vdd,vss)/2) + 8*(v(b3,vss) > v(vdd,vss)/2)
+                      + 4*(v(b2,vss) > v(vdd,vss)/2) + 2*(v(b1,vss) > v(vdd,vss)/2)
+                      + (v(b0,vss) > v(vdd,vss)/2)
Rband   band    vss  1meg

* phase integrator
* The phase node holds cycles (1 V a cycle), so it grows to a few thousand
* volts over a long run. Its value never sets the time step, and the shunt
* only gives it a DC path. The current is gated off at the operating point.
Bphase  vss  phase  i = 1p*(time > 0)*top_frequency/(1 + band_step*v(band))
+                       * max(1 + control_gain*(v(vbn,vss)/v(vdd,vss) - 0.5), 0.05)
Cphase  phase   vss  1p
Rphase  phase   vss  1e15

* outputs
Bop     op_s    vss  v = v(vdd,vss)/2 + 0.15*tanh(3*cos(6.283185307179586*v(phase)))
Bon     on_s    vss  v = v(vdd,vss)/2 - 0.15*tanh(3*cos(6.283185307179586*v(phase)))
Rop     op_s    op   1k
Ron     on_s    on   1k
Cop     op      vss  5f
Con     on      vss  5f

.ends ring
