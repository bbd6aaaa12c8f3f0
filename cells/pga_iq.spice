* pga_iq
.subckt pga_iq vdd vss inp_i inp_q out_i out_q vcm ibias gain0 gain1 trim0 trim1 trim2 clk rst_n

* shared bias and common mode
xbias vdd vss ibias ib_s1_i ib_sk_i ib_vcm ib_s1_q ib_sk_q pga_bias
xvcm vdd vss ib_vcm vcm vcm trip_lo low_lo low_hi trip_hi pga_vcm

* shared gain legs and corner trim
xlogic vdd vss clk rst_n gain0 gain1 trim0 trim1 trim2 leg_on0 leg_on1 leg_on2 trim_on0 trim_on1 trim_on2 gain_ctrl

* I path
xstage1_i vdd vss inp_i vcm ib_s1_i leg_on0 leg_on1 leg_on2 trim_on0 trim_on1 trim_on2 s1_out_i s1_out_i pga_stage1
xsk_i vdd vss s1_out_i ib_sk_i trim_on0 trim_on1 trim_on2 out_i out_i pga_sk

* Q path
xstage1_q vdd vss inp_q vcm ib_s1_q leg_on0 leg_on1 leg_on2 trim_on0 trim_on1 trim_on2 s1_out_q s1_out_q pga_stage1
xsk_q vdd vss s1_out_q ib_sk_q trim_on0 trim_on1 trim_on2 out_q out_q pga_sk

* wire loads, about 0.1 fF/um
Cw_leg_on0 leg_on0 vss 60f $ 600 um, to the leg switches of both paths' stage 1
Cw_leg_on1 leg_on1 vss 60f
Cw_leg_on2 leg_on2 vss 60f
Cw_trim_on0 trim_on0 vss 100f $ 1000 um, to the trim switches of both paths' stage 1 and pga_sk
Cw_trim_on1 trim_on1 vss 100f
Cw_trim_on2 trim_on2 vss 100f
.ends pga_iq
