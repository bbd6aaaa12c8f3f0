knitpga vcm buffer loop stability, drawn block at its real load
.include cells/pga_bias.spice
.include cells/opamp_s1.spice
.include cells/pga_stage1.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd ibias dc 1u

* sources of both paths at the common mode
vsrc src 0 dc {0.361*vdd}
rsrc_i src inp_i 10k
rsrc_q src inp_q 10k

* leg pins driven directly, 18 dB
vleg0 leg_on0 0 dc 0
vleg1 leg_on1 0 dc 0
vleg2 leg_on2 0 dc 0

* trim pins driven directly, code 3
vtrim0 trim_on0 0 dc {vdd}
vtrim1 trim_on1 0 dc {vdd}
vtrim2 trim_on2 0 dc 0

* common mode generator and the stage-1 vcm filters of both paths
xbias vdd 0 ibias ib_s1_i ib_sk_i ib_vcm ib_s1_q ib_sk_q pga_bias
xvcm vdd 0 ib_vcm vcm_drive vcm trip_lo low_lo low_hi trip_hi pga_vcm
xstage1_i vdd 0 inp_i vcm ib_s1_i leg_on0 leg_on1 leg_on2 trim_on0 trim_on1 trim_on2 s1_out_i s1_out_i pga_stage1
xstage1_q vdd 0 inp_q vcm ib_s1_q leg_on0 leg_on1 leg_on2 trim_on0 trim_on1 trim_on2 s1_out_q s1_out_q pga_stage1

* probe: a series source toward the load, a current into the follower's output
vprobe_vcm vcm vcm_drive dc 0 ac 0
iprobe_vcm 0 vcm_drive dc 0 ac 0

.control
set num_threads=1
save vdd vcm vcm_drive s1_out_i s1_out_q trip_lo low_lo low_hi trip_hi vdd#branch vprobe_vcm#branch
op

* check the operating point
let vcm_error = v(vcm) - 0.361 * v(vdd)
let supply_ua = -i(vdd) * 1e6
let error_i = v(s1_out_i) - v(vcm)
let error_q = v(s1_out_q) - v(vcm)
echo "op: supply $&supply_ua uA, vcm $&v(vcm) V, stage 1 $&v(s1_out_i) V and $&v(s1_out_q) V"
echo "op: taps trip_lo $&v(trip_lo) V, low_lo $&v(low_lo) V, low_hi $&v(low_hi) V, trip_hi $&v(trip_hi) V"
if supply_ua < 20 | supply_ua > 80 | abs(vcm_error) > 0.03 | abs(error_i) > 0.05 | abs(error_q) > 0.05
  echo "operating point wrong, run void"
  quit 1
end

* open the loop at both ends of the probe
alter @vprobe_vcm[acmag] = 1
ac dec 20 10 1g
wrdata loop_vcm_v.txt v(vcm_drive) v(vcm)
alter @vprobe_vcm[acmag] = 0
alter @iprobe_vcm[acmag] = 1
ac dec 20 10 1g
wrdata loop_vcm_i.txt i(vprobe_vcm)
alter @iprobe_vcm[acmag] = 0
.endc
.end
