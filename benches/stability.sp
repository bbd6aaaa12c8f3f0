knitpga loop stability of the three amplifiers

* supply and reference
vdd vdd 0 {vdd}
iref vdd ibias dc 1u

* source
vsrc src 0 dc {0.361*vdd}
rsrc src inp 10k

* leg pins driven directly, 18 dB first
vleg0 leg_on0 0 dc 0
vleg1 leg_on1 0 dc 0
vleg2 leg_on2 0 dc 0

* trim pins driven directly, code 3
vtrim0 trim_on0 0 dc {vdd}
vtrim1 trim_on1 0 dc {vdd}
vtrim2 trim_on2 0 dc 0

* blocks as in pga_top, each loop cut by a probe
xbias vdd 0 ibias ib_s1 ib_sk ib_vcm ib_s1_q ib_sk_q pga_bias
xvcm vdd 0 ib_vcm vcm_drive vcm trip_lo low_lo low_hi trip_hi pga_vcm
xstage1 vdd 0 inp vcm ib_s1 leg_on0 leg_on1 leg_on2 trim_on0 trim_on1 trim_on2 s1_drive s1_return pga_stage1
xsk vdd 0 s1_drive ib_sk trim_on0 trim_on1 trim_on2 out sk_return pga_sk
cload out 0 2p

* probes: a series source toward the load, a current into the driver
vprobe_vcm vcm vcm_drive dc 0 ac 0
iprobe_vcm 0 vcm_drive dc 0 ac 0
vprobe_s1 s1_return s1_drive dc 0 ac 0
iprobe_s1 0 s1_drive dc 0 ac 0
vprobe_sk sk_return out dc 0 ac 0
iprobe_sk 0 out dc 0 ac 0

.control
set num_threads=1
op

* check the operating point
let vcm_error = v(vcm) - 0.361 * v(vdd)
let supply_ua = -i(vdd) * 1e6
let s1_error = v(s1_drive) - v(vcm)
let sk_error = v(out) - v(vcm)
echo "op: supply $&supply_ua uA, vcm $&v(vcm) V, stage 1 $&v(s1_drive) V, out $&v(out) V"
if supply_ua < 25 | supply_ua > 80 | abs(vcm_error) > 0.03 | abs(s1_error) > 0.05 | abs(sk_error) > 0.05
  echo "operating point wrong, run void"
  quit 1
end
set supply = "$&v(vdd)"

* vcm follower
alter @vprobe_vcm[acmag] = 1
ac dec 20 10 1g
wrdata loop_vcm_v.txt v(vcm_drive) v(vcm)
alter @vprobe_vcm[acmag] = 0
alter @iprobe_vcm[acmag] = 1
ac dec 20 10 1g
wrdata loop_vcm_i.txt i(vprobe_vcm)
alter @iprobe_vcm[acmag] = 0

* Sallen-Key follower and stage 1 at trim codes 0, 3 and 7
* The trim units load stage 1's summing node and move the Sallen-Key poles, so each
* loop is opened at both ends of the trim and at the reset code.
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

  * stage 1 at codes 3, 2, 1, 0
  alter vleg0 dc = 0
  alter vleg1 dc = 0
  alter vleg2 dc = 0
  foreach legs 0 1 2 3
    if $legs > 0
      alter vleg0 dc = $supply
    end
    if $legs > 1
      alter vleg1 dc = $supply
    end
    if $legs > 2
      alter vleg2 dc = $supply
    end
    alter @vprobe_s1[acmag] = 1
    ac dec 20 10 1g
    wrdata loop_s1_trim{$trim}_legs{$legs}_v.txt v(s1_drive) v(s1_return)
    alter @vprobe_s1[acmag] = 0
    alter @iprobe_s1[acmag] = 1
    ac dec 20 10 1g
    wrdata loop_s1_trim{$trim}_legs{$legs}_i.txt i(vprobe_s1)
    alter @iprobe_s1[acmag] = 0
  end
end
.endc
.end
