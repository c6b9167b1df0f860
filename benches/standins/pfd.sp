* ------------------------------------------------------------------------------
* pfd.sp  behavioural tri-state phase detector
* ------------------------------------------------------------------------------

.subckt pfd ref fb en up upb dn dnb win late vdd vss

* input sensing
Bref    ref_n   vss  v = v(ref,vss)/v(vdd,vss)
Bfb     fb_n    vss  v = v(fb,vss)/v(vdd,vss)
Ben     en_n    vss  v = v(en,vss)/v(vdd,vss)
Aref    [ref_n fb_n en_n]  [ref_d fb_d en_d]  pfd_adc

* state flops and reset
* The and gate carries most of the 40 ps reset delay, the flop reset the rest.
Aup     en_d  ref_d  null  reset_d  up_d  upb_d  pfd_dff
Adn     en_d  fb_d   null  reset_d  dn_d  dnb_d  pfd_dff
Aboth   [up_d dn_d]     both_d   pfd_and
Aoff    en_d            off_d    pfd_inv
Areset  [both_d off_d]  reset_d  pfd_or

* lock window and lead
* The window delays are RCs in the analog domain, since a digital buffer's
* delay does not swallow a pulse shorter than itself. The clear's delay is the
* longer, so no pair inside the window clears win.
Apair   [up_d dn_d]        pair_d    pfd_xor
Apairo  [pair_d]           [pair_n]  pfd_dac
Rwait   pair_n  pair_c  1k
Cwait   pair_c  vss     110f
Rlong   pair_n  pair_l  1k
Clong   pair_l  vss     150f
Await   [pair_c pair_l]    [paird_d pairl_d]  pfd_adc
Ainside paird_d            inside_d  pfd_inv
Aexp    [pair_d pairl_d]   exp_d     pfd_gate
Aclr    [exp_d off_d]      clr_d     pfd_or
Aclk    [up_d dn_d]        clk_d     pfd_gate
Awin    inside_d  clk_d  null  clr_d  win_d  winb_d  pfd_dff
Aupl    [up_d dnb_d]       upl_d     pfd_gate
Adnl    [dn_d upb_d]       dnl_d     pfd_gate
Alate   upl_d  dnl_d  en_d  null  null  late_d  lateb_d  pfd_latch

* output drivers
Aout    [up_d upb_d dn_d dnb_d win_d late_d]  [up_n upb_n dn_n dnb_n win_n late_n]  pfd_dac
Bup     up_s    vss  v = v(up_n,vss)*v(vdd,vss)
Bupb    upb_s   vss  v = v(upb_n,vss)*v(vdd,vss)
Bdn     dn_s    vss  v = v(dn_n,vss)*v(vdd,vss)
Bdnb    dnb_s   vss  v = v(dnb_n,vss)*v(vdd,vss)
Bwin    win_s   vss  v = v(win_n,vss)*v(vdd,vss)
Blate   late_s  vss  v = v(late_n,vss)*v(vdd,vss)
Rup     up_s    up   300
Rupb    upb_s   upb  300
Rdn     dn_s    dn   300
Rdnb    dnb_s   dnb  300
Rwin    win_s   win  300
Rlate   late_s  late 300
Cup     up      vss  2f
Cupb    upb     vss  2f
Cdn     dn      vss  2f
Cdnb    dnb     vss  2f
Cwin    win     vss  2f
Clate   late    vss  2f

.model pfd_adc  adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model pfd_dac  dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)
.model pfd_dff  d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=0)
.model pfd_and  d_and(rise_delay=30p fall_delay=5p)
.model pfd_or   d_or(rise_delay=5p fall_delay=5p)
.model pfd_inv  d_inverter(rise_delay=5p fall_delay=5p)
.model pfd_xor  d_xor(rise_delay=5p fall_delay=5p)
.model pfd_gate d_and(rise_delay=5p fall_delay=5p)
.model pfd_latch d_srlatch(sr_delay=5p enable_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=0)

.ends pfd
