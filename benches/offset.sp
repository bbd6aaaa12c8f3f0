knitpga output offset against vcm
.include cells/pga_top.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd ibias dc 1u

* source and load
vsrc src 0 dc {0.361*vdd} ac 1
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
op

* check the operating point
let vcm_error = v(vcm) - 0.361 * v(vdd)
let supply_ua = -i(vdd) * 1e6
let out_error = v(out) - v(vcm)
let legs_high = v(xdut.leg_on0) + v(xdut.leg_on1) + v(xdut.leg_on2)
echo "op: supply $&supply_ua uA, vcm $&v(vcm) V, out $&v(out) V, legs $&legs_high V"
if supply_ua < 25 | supply_ua > 80 | abs(vcm_error) > 0.03 | abs(out_error) > 0.2 | legs_high > 0.1
  echo "operating point wrong, run void"
  quit 1
end

let offset_mv = out_error * 1e3
echo "offset_mv = $&offset_mv"
.endc
.end
