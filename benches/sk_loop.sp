knitpga Sallen-Key loop stability, drawn block at its real load
.include cells/pga_bias.spice
.include cells/ota_vcm.spice
.include cells/pga_vcm.spice
.include cells/opamp_s1.spice
.include cells/pga_stage1.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd ibias dc 1u

* source
vsrc src 0 dc {0.361*vdd}
rsrc src inp 10k

* leg pins driven directly, 18 dB
vleg0 leg_on0 0 dc 0
vleg1 leg_on1 0 dc 0
vleg2 leg_on2 0 dc 0

* trim pins driven directly, code 3
vtrim0 trim_on0 0 dc {vdd}
vtrim1 trim_on1 0 dc {vdd}
vtrim2 trim_on2 0 dc 0

* the Sallen-Key stage fed by stage 1, its own loop cut by the probe
xbias vdd 0 ibias ib_s1 ib_sk ib_vcm ib_s1_q ib_sk_q pga_bias
xvcm vdd 0 ib_vcm vcm vcm trip_lo low_lo low_hi trip_hi pga_vcm
xstage1 vdd 0 inp vcm ib_s1 leg_on0 leg_on1 leg_on2 trim_on0 trim_on1 trim_on2 s1_out s1_out pga_stage1
xsk vdd 0 s1_out ib_sk trim_on0 trim_on1 trim_on2 out sk_return pga_sk
cload out 0 2p

* probe: a series source toward the feedback, a current into the output
vprobe_sk sk_return out dc 0 ac 0
iprobe_sk 0 out dc 0 ac 0

.control
set num_threads=1
op

* check the operating point
let vcm_error = v(vcm) - 0.361 * v(vdd)
let supply_ua = -i(vdd) * 1e6
let s1_error = v(s1_out) - v(vcm)
let sk_error = v(out) - v(vcm)
echo "op: supply $&supply_ua uA, vcm $&v(vcm) V, stage 1 $&v(s1_out) V, out $&v(out) V"
if supply_ua < 25 | supply_ua > 80 | abs(vcm_error) > 0.03 | abs(s1_error) > 0.05 | abs(sk_error) > 0.05
  echo "operating point wrong, run void"
  quit 1
end
set supply = "$&v(vdd)"

* trim codes 0, 3 and 7
* The trim units move both Sallen-Key poles, so the loop is opened at both ends
* of the trim and at the reset code.
foreach trim 0 3 7
  alter vtrim0 dc = 0
  alter vtrim1 dc = 0
  alter vtrim2 dc = 0
  if $trim > 0
    alter vtrim0 dc = $supply
    alter vtrim1 dc = $supply
  end
  if $trim > 3
    alter vtrim2 dc = $supply
  end
  alter @vprobe_sk[acmag] = 1
  ac dec 20 10 1g
  wrdata loop_sk_trim{$trim}_v.txt v(out) v(sk_return)
  alter @vprobe_sk[acmag] = 0
  alter @iprobe_sk[acmag] = 1
  ac dec 20 10 1g
  wrdata loop_sk_trim{$trim}_i.txt i(vprobe_sk)
  alter @iprobe_sk[acmag] = 0
end
.endc
.end
