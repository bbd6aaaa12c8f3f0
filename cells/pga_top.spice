* pga_top
.subckt pga_top vdd vss inp out vcm ibias gain0 gain1 trim0 trim1 trim2 clk rst_n

* bias and common mode
xbias vdd vss ibias ib_s1 ib_sk ib_vcm ib_s1_q ib_sk_q pga_bias
xvcm vdd vss ib_vcm vcm vcm trip_lo low_lo low_hi trip_hi pga_vcm

* gain legs and corner trim
xlogic vdd vss clk rst_n gain0 gain1 trim0 trim1 trim2 leg_on0 leg_on1 leg_on2 trim_on0 trim_on1 trim_on2 gain_ctrl

* filter chain
xstage1 vdd vss inp vcm ib_s1 leg_on0 leg_on1 leg_on2 trim_on0 trim_on1 trim_on2 stage1_out stage1_out pga_stage1
xsk vdd vss stage1_out ib_sk trim_on0 trim_on1 trim_on2 out out pga_sk

* wire loads, about 0.1 fF/um
Cw_leg_on0 leg_on0 vss 30f $ 300 um to stage 1's leg switches
Cw_leg_on1 leg_on1 vss 30f
Cw_leg_on2 leg_on2 vss 30f
Cw_trim_on0 trim_on0 vss 50f $ 500 um, past stage 1's trim switches on to pga_sk
Cw_trim_on1 trim_on1 vss 50f
Cw_trim_on2 trim_on2 vss 50f
.ends pga_top
