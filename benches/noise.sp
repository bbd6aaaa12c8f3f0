knitpga input-referred noise at 18 dB
.include cells/pga_top.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd ibias dc 1u

* source and load
vsrc src 0 dc {0.361*vdd} ac 1
rsrc src inp 10k noisy=0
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

* The noise analysis solves the operating point again. At fast_low it needs more than the
* default 100 iterations, and without them falls back on a transient operating point that
* leaves the chain wrong, so allow 500. With gain_ctrl's extracted cells that second solve
* also fails its gmin and source stepping at fast_hot and fast_low unless gmin is raised
* to 1e-10 S, which is 10 Gohm beside each junction and moves nothing at these impedances.
.option itl1=500 gmin=1e-10

.control
set num_threads=1
op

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

* the 10 kohm source is noiseless
noise v(out) vsrc dec 50 5k 2meg
setplot noise1
wrdata input_noise.txt inoise_spectrum
.endc
.end
