knitpga I and Q gain codes stepped through the logic
.include cells/pga_iq.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd ibias dc 1u

* quadrature sources and loads
* Q starts three quarters of a period late, a cosine from then on, so that it leaves its mean
* without a step as I does. A cosine from time zero left a high-pass transient that moved the
* 18 dB code's phase by 0.5 deg.
vsrc_i src_i 0 dc {0.361*vdd} sin({0.361*vdd} 20m 100k)
vsrc_q src_q 0 dc {0.361*vdd} sin({0.361*vdd} 20m 100k 7.5u)
rsrc_i src_i inp_i 10k
rsrc_q src_q inp_q 10k
cload_i out_i 0 2p
cload_q out_q 0 2p

* reset released at 2 us, 1 MHz clock
* The clock edges are 200 ps, inside the 1.5 ns largest transition of the kit's Liberty. With
* 2 ns edges the synchroniser's last flop caught the sync flop's new output at fast_hot.
vrst rst_source 0 pwl(0 0 2u 0 2.002u {vdd})
rrst rst_source rst_n 100
vclk clk_source 0 pulse(0 {vdd} 0.5u 200p 200p 499.8n 1u)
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

xdut vdd 0 inp_i inp_q out_i out_q vcm ibias gain0 gain1 trim0 trim1 trim2 clk rst_n pga_iq

.control
set num_threads=1
op

* check the operating point
let vcm_error = v(vcm) - 0.361 * v(vdd)
let supply_ua = -i(vdd) * 1e6
let out_error_i = v(out_i) - v(vcm)
let out_error_q = v(out_q) - v(vcm)
let legs_high = v(xdut.leg_on0) + v(xdut.leg_on1) + v(xdut.leg_on2)
echo "op: supply $&supply_ua uA, vcm $&v(vcm) V, out_i $&v(out_i) V, out_q $&v(out_q) V, legs $&legs_high V"
if supply_ua < 50 | supply_ua > 160 | abs(vcm_error) > 0.03 | abs(out_error_i) > 0.05 | abs(out_error_q) > 0.05 | legs_high > 0.1
  echo "operating point wrong, run void"
  quit 1
end

* run the codes
save v(src_i) v(src_q) v(out_i) v(out_q) v(clk) v(vdd) v(xdut.leg_on0) v(xdut.leg_on1) v(xdut.leg_on2) v(xdut.trim_on0) v(xdut.trim_on1) v(xdut.trim_on2)
tran 10n 240u 0 50n
wrdata function_wave.txt v(src_i) v(src_q) v(out_i) v(out_q)
wrdata function_enables.txt v(clk) v(vdd) v(xdut.leg_on0) v(xdut.leg_on1) v(xdut.leg_on2) v(xdut.trim_on0) v(xdut.trim_on1) v(xdut.trim_on2)
.endc
.end
