knitpga I and Q ac response at 18 dB
.include cells/pga_iq.spice

* supply through the package and the grid
* 2 nH is about 2 mm of bond wire, and 2 ohm covers the wire, the pad and the
* shared on-chip rail to both paths. Both paths draw through it, so it is part
* of the crosstalk path.
vsupply supply 0 {vdd}
rgrid supply supply_pad 2
lbond supply_pad vdd 2n
iref vdd ibias dc 1u

* sources and loads
vsrc_i src_i 0 dc {0.361*vdd} ac 1
rsrc_i src_i inp_i 10k
vsrc_q src_q 0 dc {0.361*vdd} ac 0
rsrc_q src_q inp_q 10k
cload_i out_i 0 2p
cload_q out_q 0 2p

* logic held in reset, 18 dB
vrst rst_n 0 dc 0
vclk clk 0 dc 0
vgain0 gain0 0 dc {vdd}
vgain1 gain1 0 dc {vdd}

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
let supply_ua = -i(vsupply) * 1e6
let out_i_error = v(out_i) - v(vcm)
let out_q_error = v(out_q) - v(vcm)
let legs_high = v(xdut.leg_on0) + v(xdut.leg_on1) + v(xdut.leg_on2)
echo "op: supply $&supply_ua uA, vcm $&v(vcm) V, out_i $&v(out_i) V, out_q $&v(out_q) V, legs $&legs_high V"
if supply_ua < 50 | supply_ua > 150 | abs(vcm_error) > 0.03 | abs(out_i_error) > 0.05 | abs(out_q_error) > 0.05 | legs_high > 0.1
  echo "operating point wrong, run void"
  quit 1
end

* inp_i driven alone
ac dec 50 1k 10meg
wrdata response_i.txt vdb(out_i) vdb(out_q)
meas ac gain_100k_i find vdb(out_i) at=100k
meas ac gain_2m_i find vdb(out_i) at=2meg
meas ac gain_peak_i max vdb(out_i) from=5k to=1meg
let relative_i = vdb(out_i) - gain_peak_i
meas ac f_low_i when relative_i=-3 rise=1
meas ac f_high_i when relative_i=-3 fall=last
let leak_iq = vdb(out_q) - vdb(out_i)
meas ac crosstalk_iq find leak_iq at=100k

* report the I path before the next run replaces its plot
let gain_100k_i_db = gain_100k_i
let f_low_i_khz = f_low_i / 1e3
let f_high_i_khz = f_high_i / 1e3
let atten_2m_i_db = gain_100k_i - gain_2m_i
let crosstalk_iq_db = crosstalk_iq
echo "gain_100k_i_db = $&gain_100k_i_db"
echo "f_low_i_khz = $&f_low_i_khz"
echo "f_high_i_khz = $&f_high_i_khz"
echo "atten_2m_i_db = $&atten_2m_i_db"
echo "crosstalk_iq_db = $&crosstalk_iq_db"
set crosstalk_iq_value = "$&crosstalk_iq_db"
set plot_i = $curplot

* inp_q driven alone
alter @vsrc_i[acmag] = 0
alter @vsrc_q[acmag] = 1
ac dec 50 1k 10meg
wrdata response_q.txt vdb(out_q) vdb(out_i)
meas ac gain_100k_q find vdb(out_q) at=100k
meas ac gain_2m_q find vdb(out_q) at=2meg
meas ac gain_peak_q max vdb(out_q) from=5k to=1meg
let relative_q = vdb(out_q) - gain_peak_q
meas ac f_low_q when relative_q=-3 rise=1
meas ac f_high_q when relative_q=-3 fall=last
let leak_qi = vdb(out_i) - vdb(out_q)
meas ac crosstalk_qi find leak_qi at=100k

* I against Q, each from its own run
let ratio = {$plot_i}.v(out_i) / v(out_q)
let gain_difference = db(ratio)
let phase_difference = ph(ratio) * 180 / pi
meas ac gain_mm_100k find gain_difference at=100k
meas ac gain_mm_470k find gain_difference at=470k
meas ac phase_mm_100k find phase_difference at=100k
meas ac phase_mm_470k find phase_difference at=470k

* report the Q path and the pair
let gain_100k_q_db = gain_100k_q
let f_low_q_khz = f_low_q / 1e3
let f_high_q_khz = f_high_q / 1e3
let atten_2m_q_db = gain_100k_q - gain_2m_q
let gain_mismatch_100k_db = gain_mm_100k
let gain_mismatch_470k_db = gain_mm_470k
let phase_mismatch_100k_deg = phase_mm_100k
let phase_mismatch_470k_deg = phase_mm_470k
let crosstalk_db = $crosstalk_iq_value
if crosstalk_qi > crosstalk_db
  let crosstalk_db = crosstalk_qi
end
echo "gain_100k_q_db = $&gain_100k_q_db"
echo "f_low_q_khz = $&f_low_q_khz"
echo "f_high_q_khz = $&f_high_q_khz"
echo "atten_2m_q_db = $&atten_2m_q_db"
echo "gain_mismatch_100k_db = $&gain_mismatch_100k_db"
echo "gain_mismatch_470k_db = $&gain_mismatch_470k_db"
echo "phase_mismatch_100k_deg = $&phase_mismatch_100k_deg"
echo "phase_mismatch_470k_deg = $&phase_mismatch_470k_deg"
echo "crosstalk_qi_db = $&crosstalk_qi"
echo "crosstalk_db = $&crosstalk_db"
.endc
.end
