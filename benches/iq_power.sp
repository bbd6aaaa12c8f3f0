knitpga I and Q supply power, clock running
.include cells/pga_iq.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd ibias dc 1u

* sources and loads
vsrc_i src_i 0 dc {0.361*vdd}
rsrc_i src_i inp_i 10k
vsrc_q src_q 0 dc {0.361*vdd}
rsrc_q src_q inp_q 10k
cload_i out_i 0 2p
cload_q out_q 0 2p

* reset released at 2 us, 1 MHz clock, 18 dB
vrst rst_source 0 pwl(0 0 2u 0 2.002u {vdd})
rrst rst_source rst_n 100
vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_source clk 100
vgain0 gain0_source 0 dc {vdd}
rgain0 gain0_source gain0 100
vgain1 gain1_source 0 dc {vdd}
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
let out_i_error = v(out_i) - v(vcm)
let out_q_error = v(out_q) - v(vcm)
let legs_high = v(xdut.leg_on0) + v(xdut.leg_on1) + v(xdut.leg_on2)
echo "op: supply $&supply_ua uA, vcm $&v(vcm) V, out_i $&v(out_i) V, out_q $&v(out_q) V, legs $&legs_high V"
if supply_ua < 50 | supply_ua > 150 | abs(vcm_error) > 0.03 | abs(out_i_error) > 0.05 | abs(out_q_error) > 0.05 | legs_high > 0.1
  echo "operating point wrong, run void"
  quit 1
end

* average over ten clock cycles
tran 2n 20u 0 10n
meas tran supply_current avg i(vdd) from=10u to=20u
let power_uw = -supply_current * v(vdd)[0] * 1e6
echo "power_uw = $&power_uw"
.endc
.end
