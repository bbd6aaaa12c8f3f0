knitpga THD of a 250 kHz tone at 400 mVpp against the trim code

* trim code, swept by signoff sim --at trim=...
.param trim=3

* supply and reference
vdd vdd 0 {vdd}
iref vdd ibias dc 1u

* source and load
vsrc src 0 dc {0.361*vdd} ac 1 sin({0.361*vdd} 1m 250k)
rsrc src inp 10k
cload out 0 2p

* leg pins driven directly, 18 dB
vleg0 leg_on0 0 dc 0
vleg1 leg_on1 0 dc 0
vleg2 leg_on2 0 dc 0

* trim pins driven directly from the bits of the code
vtrim0 trim_on0 0 dc {vdd*(trim-2*floor(trim/2))}
vtrim1 trim_on1 0 dc {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2 trim_on2 0 dc {vdd*floor(trim/4)}

* blocks as in pga_top
xbias vdd 0 ibias ib_s1 ib_sk ib_vcm ib_s1_q ib_sk_q pga_bias
xvcm vdd 0 ib_vcm vcm vcm trip_lo low_lo low_hi trip_hi pga_vcm
xstage1 vdd 0 inp vcm ib_s1 leg_on0 leg_on1 leg_on2 trim_on0 trim_on1 trim_on2 s1_out s1_out pga_stage1
xsk vdd 0 s1_out ib_sk trim_on0 trim_on1 trim_on2 out out pga_sk

.control
set num_threads=1
op
set source_dc = "$&v(src)"

* check the operating point
let vcm_error = v(vcm) - 0.361 * v(vdd)
let supply_ua = -i(vdd) * 1e6
let out_error = v(out) - v(vcm)
let code = v(trim_on0) + 2 * v(trim_on1) + 4 * v(trim_on2)
let code = code / v(vdd)
echo "op: supply $&supply_ua uA, vcm $&v(vcm) V, out $&v(out) V, trim code $&code"
if supply_ua < 25 | supply_ua > 80 | abs(vcm_error) > 0.03 | abs(out_error) > 0.05
  echo "operating point wrong, run void"
  quit 1
end

* set the tone for 400 mVpp out
ac lin 1 250k 250k
let tone = 0.2 / mag(v(out))
echo "tone at the source: $&tone V peak"
alter @vsrc[sin] = [ $source_dc $&tone 250k ]

* let the high-pass settle, keep the last ten periods
save out
tran 10n 120u 78u 10n
wrdata out_wave.txt v(out)
.endc
.end
