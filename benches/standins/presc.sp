* ------------------------------------------------------------------------------
* presc.sp  behavioural divide-by-2/3 prescaler
* ------------------------------------------------------------------------------

.subckt presc ck mc q vdd vss

* input sensing
Bck     ck_n    vss  v = v(ck,vss)/v(vdd,vss)
Bmc     mc_n    vss  v = v(mc,vss)/v(vdd,vss)
Ain     [ck_n mc_n]  [ck_d mc_d]  presc_adc

* state machine
* States run A, B, then C only when mc is high. q is high in A alone, and mc
* is sampled on the ck edge that leaves B, two ck edges after q rises.
Amcb     mc_d                       mcb_d      presc_inv
Astretch [state_b mcb_d]            stretch_d  presc_nor
Anext_a  [state_a stretch_d]        next_a     presc_nor
Anext_b  [state_a state_b mcb_d]    next_b     presc_nor
Astate_a next_a  ck_d  null  null  state_a  nstate_a  presc_dff
Astate_b next_b  ck_d  null  null  state_b  nstate_b  presc_dff

* output driver
Aout    [state_a]  [q_n]  presc_dac
Bq      q_s     vss  v = v(q_n,vss)*v(vdd,vss)
Rq      q_s     q    300
Cq      q       vss  2f

.model presc_adc  adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model presc_dac  dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)
.model presc_dff  d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=0)
.model presc_nor  d_nor(rise_delay=5p fall_delay=5p)
.model presc_inv  d_inverter(rise_delay=5p fall_delay=5p)

.ends presc
