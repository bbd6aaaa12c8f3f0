* pga_bias
.subckt pga_bias vdd vss ibias ib_s1 ib_sk ib_vcm ib_s1_q ib_sk_q

* reference diode
XM0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong inversion for matching, Vov near 0.2 V

* mirror outputs, one instance each
* The Q path's outputs stay open in pga_top, where they rest at vss and draw nothing.
XM1 ib_s1 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 ib_sk ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 ib_vcm ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 ib_s1_q ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 ib_sk_q ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* routing to the amplifiers
Cw_ibias ibias vss 10f
Cw_ib_s1 ib_s1 vss 20f
Cw_ib_sk ib_sk vss 20f
Cw_ib_vcm ib_vcm vss 20f
Cw_ib_s1_q ib_s1_q vss 20f
Cw_ib_sk_q ib_sk_q vss 20f
.ends pga_bias
