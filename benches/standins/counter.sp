* ------------------------------------------------------------------------------
* counter.sp  behavioural pulse-swallow counter
* ------------------------------------------------------------------------------

.subckt counter ck p3 p2 p1 p0 s mc fb vdd vss

* input sensing
Bck     ck_n    vss  v = v(ck,vss)/v(vdd,vss)
Bp3     p3_n    vss  v = v(p3,vss)/v(vdd,vss)
Bp2     p2_n    vss  v = v(p2,vss)/v(vdd,vss)
Bp1     p1_n    vss  v = v(p1,vss)/v(vdd,vss)
Bp0     p0_n    vss  v = v(p0,vss)/v(vdd,vss)
Bs      s_n     vss  v = v(s,vss)/v(vdd,vss)
Ain     [ck_n p3_n p2_n p1_n p0_n s_n]  [ck_d p3_d p2_d p1_d p0_d s_d]  counter_adc

* count down from P to 1
* The flops start at zero, so the first pass counts down from 15.
Ad0     c0_d                    d0_d     counter_inv
Ad1     [c1_d c0_d]             d1_d     counter_xnor
Aborrow1 [c1_d c0_d]            borrow1_d counter_nor
Ad2     [c2_d borrow1_d]        d2_d     counter_xor
Aborrow2 [c2_d c1_d c0_d]       borrow2_d counter_nor
Ad3     [c3_d borrow2_d]        d3_d     counter_xor

* reload at one
Aterm   [c3b_d c2b_d c1b_d c0_d]  term_d   counter_and
Atermb  term_d                  termb_d  counter_inv
Aload0  [term_d p0_d]           load0_d  counter_and
Aload1  [term_d p1_d]           load1_d  counter_and
Aload2  [term_d p2_d]           load2_d  counter_and
Aload3  [term_d p3_d]           load3_d  counter_and
Akeep0  [termb_d d0_d]          keep0_d  counter_and
Akeep1  [termb_d d1_d]          keep1_d  counter_and
Akeep2  [termb_d d2_d]          keep2_d  counter_and
Akeep3  [termb_d d3_d]          keep3_d  counter_and
An0     [load0_d keep0_d]       n0_d     counter_or
An1     [load1_d keep1_d]       n1_d     counter_or
An2     [load2_d keep2_d]       n2_d     counter_or
An3     [load3_d keep3_d]       n3_d     counter_or
Ac0     n0_d  ck_d  null  null  c0_d  c0b_d  counter_dff
Ac1     n1_d  ck_d  null  null  c1_d  c1b_d  counter_dff
Ac2     n2_d  ck_d  null  null  c2_d  c2b_d  counter_dff
Ac3     n3_d  ck_d  null  null  c3_d  c3b_d  counter_dff

* fb and mc flops
* fb is high for counts 2 and 1. mc is high for count 2, the first prescaler
* cycle after fb rises, and only when s is high.
Afbnext [c3b_d c2b_d c1_d]           fbnext_d  counter_and
Amcnext [s_d c3b_d c2b_d c1_d c0_d]  mcnext_d  counter_and
Afb     fbnext_d  ck_d  null  null  fb_d  fbb_d  counter_dff
Amc     mcnext_d  ck_d  null  null  mc_d  mcb_d  counter_dff

* output drivers
Aout    [fb_d mc_d]  [fb_n mc_n]  counter_dac
Bfb     fb_s    vss  v = v(fb_n,vss)*v(vdd,vss)
Bmc     mc_s    vss  v = v(mc_n,vss)*v(vdd,vss)
Rfb     fb_s    fb   300
Rmc     mc_s    mc   300
Cfb     fb      vss  2f
Cmc     mc      vss  2f

.model counter_adc   adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model counter_dac   dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)
.model counter_dff   d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=0)
.model counter_and   d_and(rise_delay=5p fall_delay=5p)
.model counter_or    d_or(rise_delay=5p fall_delay=5p)
.model counter_nor   d_nor(rise_delay=5p fall_delay=5p)
.model counter_xor   d_xor(rise_delay=5p fall_delay=5p)
.model counter_xnor  d_xnor(rise_delay=5p fall_delay=5p)
.model counter_inv   d_inverter(rise_delay=5p fall_delay=5p)

.ends counter
