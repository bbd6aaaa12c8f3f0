* pga_bias
.subckt pga_bias vdd vss ibias ib_s1 ib_sk ib_vcm ib_s1_q ib_sk_q

* reference diode
* Long units keep the I and Q paths' currents together, because mirror
* mismatch in strong inversion falls with l. Two outputs read 0.73 % apart at
* 1 sigma (64 um2 each, the kit's 3.4 mV um for nfet_01v8).
XM0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror outputs, one instance each
* Each stage-1 output is two units (2 uA) for opamp_s1's diode. The Q path's
* outputs stay open in pga_top, where they rest at vss and draw nothing.
XM1A ib_s1 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1B ib_s1 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 ib_sk ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 ib_vcm ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4A ib_s1_q ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4B ib_s1_q ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 ib_sk_q ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* routing to the amplifiers
Cw_ibias ibias vss 20f
Cw_ib_s1 ib_s1 vss 20f
Cw_ib_sk ib_sk vss 20f
Cw_ib_vcm ib_vcm vss 20f
Cw_ib_s1_q ib_s1_q vss 20f
Cw_ib_sk_q ib_sk_q vss 20f
.ends pga_bias
