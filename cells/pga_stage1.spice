* pga_stage1
.subckt pga_stage1 vdd vss inp vcm ib leg_on0 leg_on1 leg_on2 trim_on0 trim_on1 trim_on2 out fb

* input branch
* 24 units of 1.75 pF, bottom plates on the driven side
XCIN1 cin inp sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCIN2 cin inp sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCIN3 cin inp sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCIN4 cin inp sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCIN5 cin inp sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCIN6 cin inp sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCIN7 cin inp sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCIN8 cin inp sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCIN9 cin inp sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCIN10 cin inp sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCIN11 cin inp sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCIN12 cin inp sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCIN13 cin inp sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCIN14 cin inp sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCIN15 cin inp sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCIN16 cin inp sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCIN17 cin inp sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCIN18 cin inp sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCIN19 cin inp sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCIN20 cin inp sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCIN21 cin inp sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCIN22 cin inp sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCIN23 cin inp sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCIN24 cin inp sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
* Rin is four units, two strings of two in parallel, to halve the mismatch of a single
* bar at the same 200 kohm
XRIN1 cin rin1 vss sky130_fd_pr__res_high_po_0p35 l=200
XRIN2 rin1 sum vss sky130_fd_pr__res_high_po_0p35 l=200
XRIN3 cin rin2 vss sky130_fd_pr__res_high_po_0p35 l=200
XRIN4 rin2 sum vss sky130_fd_pr__res_high_po_0p35 l=200

* common-mode filter
* 1 Mohm in five units, 21 pF in twelve units
XRCM1 vcm cm1 vss sky130_fd_pr__res_high_po_0p35 l=200.8
XRCM2 cm1 cm2 vss sky130_fd_pr__res_high_po_0p35 l=200.8
XRCM3 cm2 cm3 vss sky130_fd_pr__res_high_po_0p35 l=200.8
XRCM4 cm3 cm4 vss sky130_fd_pr__res_high_po_0p35 l=200.8
XRCM5 cm4 pos vss sky130_fd_pr__res_high_po_0p35 l=200.8
XCCM1 pos vss sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCCM2 pos vss sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCCM3 pos vss sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCCM4 pos vss sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCCM5 pos vss sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCCM6 pos vss sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCCM7 pos vss sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCCM8 pos vss sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCCM9 pos vss sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCCM10 pos vss sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCCM11 pos vss sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCCM12 pos vss sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4

* amplifier
XAMP vdd vss pos sum out ib opamp_s1

* leg 0, always on
XRF01 sum f01 vss sky130_fd_pr__res_high_po_0p35 l=210.1 $ 210 kohm unit
XRF02 f01 f02 vss sky130_fd_pr__res_high_po_0p35 l=210.1
XRF03 f02 f03 vss sky130_fd_pr__res_high_po_0p35 l=210.1
XRF04 f03 f04 vss sky130_fd_pr__res_high_po_0p35 l=210.1
XRF05 f04 f05 vss sky130_fd_pr__res_high_po_0p35 l=210.1
XRF06 f05 f06 vss sky130_fd_pr__res_high_po_0p35 l=210.1
XRF07 f06 f07 vss sky130_fd_pr__res_high_po_0p35 l=210.1
XRF08 f07 fb vss sky130_fd_pr__res_high_po_0p35 l=210.1
* Leg 0's Cf is smaller than the other legs' units, because it alone carries the 18 dB
* code, where the op-amp's NG/wt and the drawn Rf string's own capacitance add the most
* delay. The units were sized on the extracted block, so every code's real pole sits at
* the Sallen-Key pair. Each Cf is 0.7 of its value fixed plus trim units of 0.1, 0.2
* and 0.4, switched on the summing-node side.
XCF0 sum fb sky130_fd_pr__cap_mim_m3_1 w=5.91 l=5.91
XCF0B0 t0b0 fb sky130_fd_pr__cap_mim_m3_1 w=2.14 l=2.14
XCF0B1 t0b1 fb sky130_fd_pr__cap_mim_m3_1 w=3.09 l=3.09
XCF0B2 t0b2 fb sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
XTS0B0 t0b0 trim_on0 sum vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTS0B1 t0b1 trim_on1 sum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTS0B2 t0b2 trim_on2 sum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* leg 1, Rf with Cf
XSW1 leg1 leg_on0 sum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRF11 leg1 f11 vss sky130_fd_pr__res_high_po_0p35 l=210.1
XRF12 f11 f12 vss sky130_fd_pr__res_high_po_0p35 l=210.1
XRF13 f12 f13 vss sky130_fd_pr__res_high_po_0p35 l=210.1
XRF14 f13 f14 vss sky130_fd_pr__res_high_po_0p35 l=210.1
XRF15 f14 f15 vss sky130_fd_pr__res_high_po_0p35 l=210.1
XRF16 f15 f16 vss sky130_fd_pr__res_high_po_0p35 l=210.1
XRF17 f16 f17 vss sky130_fd_pr__res_high_po_0p35 l=210.1
XRF18 f17 fb vss sky130_fd_pr__res_high_po_0p35 l=210.1
XCF1 leg1 fb sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XCF1B0 t1b0 fb sky130_fd_pr__cap_mim_m3_1 w=2.63 l=2.63
XCF1B1 t1b1 fb sky130_fd_pr__cap_mim_m3_1 w=3.78 l=3.78
XCF1B2 t1b2 fb sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
* trim switches sized with their units, so every unit has the same switch time constant
XTS1B0 t1b0 trim_on0 leg1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTS1B1 t1b1 trim_on1 leg1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTS1B2 t1b2 trim_on2 leg1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* leg 2, Rf/2 with 2 Cf
XSW2 leg2 leg_on1 sum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRF21 leg2 f21 vss sky130_fd_pr__res_high_po_0p35 l=210.1
XRF22 f21 f22 vss sky130_fd_pr__res_high_po_0p35 l=210.1
XRF23 f22 f23 vss sky130_fd_pr__res_high_po_0p35 l=210.1
XRF24 f23 fb vss sky130_fd_pr__res_high_po_0p35 l=210.1
XCF21 leg2 fb sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XCF22 leg2 fb sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XCF21B0 t2b0 fb sky130_fd_pr__cap_mim_m3_1 w=2.63 l=2.63
XCF22B0 t2b0 fb sky130_fd_pr__cap_mim_m3_1 w=2.63 l=2.63
XCF21B1 t2b1 fb sky130_fd_pr__cap_mim_m3_1 w=3.78 l=3.78
XCF22B1 t2b1 fb sky130_fd_pr__cap_mim_m3_1 w=3.78 l=3.78
XCF21B2 t2b2 fb sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
XCF22B2 t2b2 fb sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
XTS2B0 t2b0 trim_on0 leg2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTS2B1 t2b1 trim_on1 leg2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTS2B2 t2b2 trim_on2 leg2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* leg 3, Rf/4 with 4 Cf
XSW3 leg3 leg_on2 sum vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 1 kohm, against 11 kohm of 4 Cf at 20 MHz
XRF31 leg3 f31 vss sky130_fd_pr__res_high_po_0p35 l=210.1
XRF32 f31 fb vss sky130_fd_pr__res_high_po_0p35 l=210.1
XCF31 leg3 fb sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XCF32 leg3 fb sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XCF33 leg3 fb sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XCF34 leg3 fb sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XCF31B0 t3b0 fb sky130_fd_pr__cap_mim_m3_1 w=2.63 l=2.63
XCF32B0 t3b0 fb sky130_fd_pr__cap_mim_m3_1 w=2.63 l=2.63
XCF33B0 t3b0 fb sky130_fd_pr__cap_mim_m3_1 w=2.63 l=2.63
XCF34B0 t3b0 fb sky130_fd_pr__cap_mim_m3_1 w=2.63 l=2.63
XCF31B1 t3b1 fb sky130_fd_pr__cap_mim_m3_1 w=3.78 l=3.78
XCF32B1 t3b1 fb sky130_fd_pr__cap_mim_m3_1 w=3.78 l=3.78
XCF33B1 t3b1 fb sky130_fd_pr__cap_mim_m3_1 w=3.78 l=3.78
XCF34B1 t3b1 fb sky130_fd_pr__cap_mim_m3_1 w=3.78 l=3.78
XCF31B2 t3b2 fb sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
XCF32B2 t3b2 fb sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
XCF33B2 t3b2 fb sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
XCF34B2 t3b2 fb sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
XTS3B0 t3b0 trim_on0 leg3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTS3B1 t3b1 trim_on1 leg3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTS3B2 t3b2 trim_on2 leg3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends pga_stage1
