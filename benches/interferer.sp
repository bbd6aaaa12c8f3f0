knitpga wanted tone under a 2 MHz interferer at 18 dB
.include cells/pga_sk.spice
.include cells/pga_vcm.spice
.include cells/pga_top.spice

* wanted level at out in mVpp, swept by signoff sim --at level=...
.param level=400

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

* logic held in reset, 18 dB
vrst rst_n 0 dc 0
vclk clk 0 dc 0
vgain0 gain0 0 dc {vdd}
vgain1 gain1 0 dc {vdd}

* trim code 3, the reset code
vtrim0 trim0 0 dc {vdd}
vtrim1 trim1 0 dc {vdd}
vtrim2 trim2 0 dc 0

xdut vdd 0 inp out vcm ibias gain0 gain1 trim0 trim1 trim2 clk rst_n pga_top

.control
set num_threads=1
save vdd#branch vdd vcm out src xdut.leg_on0 xdut.leg_on1 xdut.leg_on2
op
set source_dc = "$&v(src)"

* check the operating point
let vcm_error = v(vcm) - 0.361 * v(vdd)
let supply_ua = -i(vdd) * 1e6
let out_error = v(out) - v(vcm)
let legs_high = v(xdut.leg_on0) + v(xdut.leg_on1) + v(xdut.leg_on2)
echo "op: supply $&supply_ua uA, vcm $&v(vcm) V, out $&v(out) V, legs $&legs_high V"
if supply_ua < 25 | supply_ua > 80 | abs(vcm_error) > 0.03 | abs(out_error) > 0.05 | legs_high > 0.1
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
save out xdut.stage1_out

* run without the interferer, then with it
* The post script measures 120 to 160 us and checks it against 80 to 120 us.
alter @vint[sin] = [ 0 0 2meg ]
tran 20n 160u 0 20n
wrdata clean_wave.txt v(out) v(xdut.stage1_out)
destroy
alter @vint[sin] = [ 0 $&interferer 2meg ]
tran 20n 160u 0 20n
wrdata loaded_wave.txt v(out) v(xdut.stage1_out)
.endc
.end
