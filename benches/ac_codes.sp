knitpga upper corner at each gain code

* supply and reference
vdd vdd 0 {vdd}
iref vdd ibias dc 1u

* source
vsrc src 0 dc {0.361*vdd} ac 1
rsrc src inp 10k

* leg pins driven directly, 18 dB first
vleg0 leg_on0 0 dc 0
vleg1 leg_on1 0 dc 0
vleg2 leg_on2 0 dc 0

* trim pins driven directly, code 3
vtrim0 trim_on0 0 dc {vdd}
vtrim1 trim_on1 0 dc {vdd}
vtrim2 trim_on2 0 dc 0

* blocks as in pga_top
xbias vdd 0 ibias ib_s1 ib_sk ib_vcm ib_s1_q ib_sk_q pga_bias
xvcm vdd 0 ib_vcm vcm vcm trip_lo low_lo low_hi trip_hi pga_vcm
xstage1 vdd 0 inp vcm ib_s1 leg_on0 leg_on1 leg_on2 trim_on0 trim_on1 trim_on2 s1_out s1_out pga_stage1
xsk vdd 0 s1_out ib_sk trim_on0 trim_on1 trim_on2 out out pga_sk
cload out 0 2p

.control
set num_threads=1
op

* check the operating point
let vcm_error = v(vcm) - 0.361 * v(vdd)
let supply_ua = -i(vdd) * 1e6
let out_error = v(out) - v(vcm)
echo "op: supply $&supply_ua uA, vcm $&v(vcm) V, out $&v(out) V"
if supply_ua < 25 | supply_ua > 80 | abs(vcm_error) > 0.03 | abs(out_error) > 0.05
  echo "operating point wrong, run void"
  quit 1
end
set supply = "$&v(vdd)"

* codes 3, 2, 1, 0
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
  ac dec 50 1k 10meg
  * The braces keep ngspice from reading $legs.txt as one variable name.
  wrdata ac_{$legs}.txt v(out)
  meas ac gain_peak max vdb(out) from=5k to=1meg
  let relative = vdb(out) - gain_peak
  meas ac f_high when relative=-3 fall=last
  let f_high_khz = f_high / 1e3
  echo "upper corner with $legs legs on: $&f_high_khz kHz"
end
.endc
.end
