knitpga level detector trip points

* supply and reference
vdd vdd 0 {vdd}
iref vdd ibias dc 1u

* thresholds from the divider taps
xbias vdd 0 ibias ib_s1 ib_sk ib_vcm ib_s1_q ib_sk_q pga_bias
xvcm vdd 0 ib_vcm vcm vcm trip_lo low_lo low_hi trip_hi pga_vcm

* 1 MHz clock, falling at every whole microsecond
vclk clk_source 0 pulse(0 {vdd} 0.5u 200p 200p 499.8n 1u)
rclk clk_source clk 100

* one ramp for each threshold, 50 mV in 100 clock periods (0.5 mV a sample)
vin_th in_th_source 0 pwl(0 {32/72*vdd-0.025} 2u {32/72*vdd-0.025} 102u {32/72*vdd+0.025})
vin_tl in_tl_source 0 pwl(0 {20/72*vdd-0.025} 2u {20/72*vdd-0.025} 102u {20/72*vdd+0.025})
vin_lh in_lh_source 0 pwl(0 {27/72*vdd-0.025} 2u {27/72*vdd-0.025} 102u {27/72*vdd+0.025})
vin_ll in_ll_source 0 pwl(0 {25/72*vdd-0.025} 2u {25/72*vdd-0.025} 102u {25/72*vdd+0.025})
rin_th in_th_source in_th 100
rin_tl in_tl_source in_tl 100
rin_lh in_lh_source in_lh 100
rin_ll in_ll_source in_ll 100
cin_th in_th 0 2p
cin_tl in_tl 0 2p
cin_lh in_lh 0 2p
cin_ll in_ll 0 2p

* one detector for each ramp, all on the same taps
xdet_th vdd 0 clk in_th trip_hi trip_lo low_hi low_lo th_above_trip th_below_trip th_above_low th_below_low pga_det
xdet_tl vdd 0 clk in_tl trip_hi trip_lo low_hi low_lo tl_above_trip tl_below_trip tl_above_low tl_below_low pga_det
xdet_lh vdd 0 clk in_lh trip_hi trip_lo low_hi low_lo lh_above_trip lh_below_trip lh_above_low lh_below_low pga_det
xdet_ll vdd 0 clk in_ll trip_hi trip_lo low_hi low_lo ll_above_trip ll_below_trip ll_above_low ll_below_low pga_det

* KLU runs this transient in about half the time of the default solver
.options klu

.control
set num_threads=1
save v(vdd) v(vcm) v(in_th) v(in_tl) v(in_lh) v(in_ll) v(th_above_trip) v(tl_below_trip) v(lh_above_low) v(ll_below_low)
op

* check the operating point
* The latches hold whatever state the operating point gives them, so their outputs need only sit at a rail.
let vcm_error = v(vcm) - 0.361 * v(vdd)
let rail_th = min(abs(v(th_above_trip)), abs(v(vdd) - v(th_above_trip)))
let rail_tl = min(abs(v(tl_below_trip)), abs(v(vdd) - v(tl_below_trip)))
let rail_lh = min(abs(v(lh_above_low)), abs(v(vdd) - v(lh_above_low)))
let rail_ll = min(abs(v(ll_below_low)), abs(v(vdd) - v(ll_below_low)))
let rail_error = max(max(rail_th, rail_tl), max(rail_lh, rail_ll))
echo "op: vcm $&v(vcm) V, outputs $&v(th_above_trip) $&v(tl_below_trip) $&v(lh_above_low) $&v(ll_below_low) V"
if abs(vcm_error) > 0.03 | rail_error > 0.05
  echo "operating point wrong, run void"
  quit 1
end
let half = v(vdd) / 2
set supply = "$&v(vdd)"
set half = "$&half"

* Steps stay at 25 ns or less, because at 50 ns the SR latches flipped within one step.
tran 25n 102u

* check the first decisions
* Each ramp starts 25 mV below its threshold, so after the first decisions every above output
* must be low and every below output high.
meas tran start_th find v(th_above_trip) at=1.6e-6
meas tran start_tl find v(tl_below_trip) at=1.6e-6
meas tran start_lh find v(lh_above_low) at=1.6e-6
meas tran start_ll find v(ll_below_low) at=1.6e-6
let start_error = max(max(start_th, $supply - start_tl), max(start_lh, $supply - start_ll))
if start_error > 0.05
  echo "first decisions wrong, run void"
  quit 1
end

* trip points
* The trip point is the ramp at the falling clock edge whose decision first changes an output.
meas tran change_th when v(th_above_trip)=$half cross=1 td=1.6e-6
meas tran change_tl when v(tl_below_trip)=$half cross=1 td=1.6e-6
meas tran change_lh when v(lh_above_low)=$half cross=1 td=1.6e-6
meas tran change_ll when v(ll_below_low)=$half cross=1 td=1.6e-6
let edge_th = floor(change_th / 1e-6) * 1e-6 + 0.1e-9
let edge_tl = floor(change_tl / 1e-6) * 1e-6 + 0.1e-9
let edge_lh = floor(change_lh / 1e-6) * 1e-6 + 0.1e-9
let edge_ll = floor(change_ll / 1e-6) * 1e-6 + 0.1e-9
meas tran trip_th find v(in_th) at=edge_th
meas tran trip_tl find v(in_tl) at=edge_tl
meas tran trip_lh find v(in_lh) at=edge_lh
meas tran trip_ll find v(in_ll) at=edge_ll

* errors against the ideal taps of this vdd
let trip_hi_error_mv = (trip_th - 32/72 * $supply) * 1e3
let trip_lo_error_mv = (trip_tl - 20/72 * $supply) * 1e3
let low_hi_error_mv = (trip_lh - 27/72 * $supply) * 1e3
let low_lo_error_mv = (trip_ll - 25/72 * $supply) * 1e3
echo "trip point trip_hi $&trip_th V"
echo "trip point trip_lo $&trip_tl V"
echo "trip point low_hi $&trip_lh V"
echo "trip point low_lo $&trip_ll V"
echo "trip_hi_error_mv = $&trip_hi_error_mv"
echo "trip_lo_error_mv = $&trip_lo_error_mv"
echo "low_hi_error_mv = $&low_hi_error_mv"
echo "low_lo_error_mv = $&low_lo_error_mv"
.endc
.end
