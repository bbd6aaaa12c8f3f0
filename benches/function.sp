knitpga gain codes stepped through the logic
.include cells/pga_sk.spice
.include cells/pga_vcm.spice
.include cells/pga_top.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd ibias dc 1u

* source and load
vsrc src 0 dc {0.361*vdd} sin({0.361*vdd} 20m 100k)
rsrc src inp 10k
cload out 0 2p

* reset released at 2 us, 1 MHz clock
vrst rst_source 0 pwl(0 0 2u 0 2.002u {vdd})
rrst rst_source rst_n 100
vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_source clk 100

* codes 3, 2, 1, 0 for 60 us each, changed between clock edges
vgain0 gain0_source 0 pwl(0 {vdd} 60.2u {vdd} 60.202u 0 120.2u 0 120.202u {vdd} 180.2u {vdd} 180.202u 0)
rgain0 gain0_source gain0 100
vgain1 gain1_source 0 pwl(0 {vdd} 120.2u {vdd} 120.202u 0)
rgain1 gain1_source gain1 100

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
if supply_ua < 25 | supply_ua > 80 | abs(vcm_error) > 0.03 | abs(out_error) > 0.05 | legs_high > 0.1
  echo "operating point wrong, run void"
  quit 1
end

* Integrate with gear at a relative tolerance of 5e-4. With trapezoidal steps of 50 ns a dfrtp of
* gain_ctrl toggles with its input held at ff, 1.62 V and -40 C, and with gear at the default
* tolerance the slave of leg_on0's dfrtp drops a stored 1 at each falling clock edge at ff, 1.98 V
* and 85 C. Both hold at the tighter tolerance, which 1e-4 would give too, at several times the run time.
option method=gear reltol=5e-4
tran 10n 240u 0 50n
wrdata function_wave.txt v(src) v(out)
.endc
.end
