knitpga wanted tone under a 2 MHz interferer at 18 dB

* wanted level at out in mVpp and trim code, swept by signoff sim --at level=... --at trim=...
.param level=400
.param trim=3

* supply and reference
vdd vdd 0 {vdd}
iref vdd ibias dc 1u

* source and load
* The tones are set for the nominal gain of 8 and rescaled once the 100 kHz
* gain is measured. The interferer stays 17 dB above the wanted tone at the source.
vsrc src tone dc {0.361*vdd} ac 1 sin({0.361*vdd} {level/16000} 100k)
vint tone 0 dc 0 sin(0 {level/16000*pow(10, 17/20)} 2meg)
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
save vdd#branch vdd vcm out src trim_on0 trim_on1 trim_on2
op
set source_dc = "$&v(src)"

* check the operating point
let vcm_error = v(vcm) - 0.361 * v(vdd)
let supply_ua = -i(vdd) * 1e6
let out_error = v(out) - v(vcm)
let code = (v(trim_on0) + 2 * v(trim_on1) + 4 * v(trim_on2)) / v(vdd)
echo "op: supply $&supply_ua uA, vcm $&v(vcm) V, out $&v(out) V, trim code $&code"
if supply_ua < 25 | supply_ua > 80 | abs(vcm_error) > 0.03 | abs(out_error) > 0.05
  echo "operating point wrong, run void"
  quit 1
end

* rescale both tones by the measured gain
ac lin 1 100k 100k
let scale = 8 / mag(v(out))
let wanted = @vsrc[sin]
let unwanted = @vint[sin]
let tone = wanted[1] * scale
let interferer = unwanted[1] * scale
echo "wanted tone $&tone V, interferer $&interferer V peak at the source"
alter @vsrc[sin] = [ $source_dc $&tone 100k ]
delete all
save out s1_out

* run without the interferer, then with it
* The post script measures 120 to 160 us and checks it against 80 to 120 us.
alter @vint[sin] = [ 0 0 2meg ]
tran 20n 160u 0 20n
wrdata clean_wave.txt v(out) v(s1_out)
destroy
alter @vint[sin] = [ 0 $&interferer 2meg ]
tran 20n 160u 0 20n
wrdata loaded_wave.txt v(out) v(s1_out)
.endc
.end
