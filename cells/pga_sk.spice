* pga_sk
.subckt pga_sk vdd vss in ib trim_on0 trim_on1 trim_on2 out fb

* filter resistors
* 400 kohm each, keeps C1 small. Each is four straight units in series, as drawn.
* A unit is 99.855 um, not 401 / 4, so that the three extra end resistances keep
* the total of one 401 um bar.
XR1A in r1a vss sky130_fd_pr__res_high_po_0p35 l=99.855
XR1B r1a r1b vss sky130_fd_pr__res_high_po_0p35 l=99.855
XR1C r1b r1c vss sky130_fd_pr__res_high_po_0p35 l=99.855
XR1D r1c n1 vss sky130_fd_pr__res_high_po_0p35 l=99.855
XR2A n1 r2a vss sky130_fd_pr__res_high_po_0p35 l=99.855
XR2B r2a r2b vss sky130_fd_pr__res_high_po_0p35 l=99.855
XR2C r2b r2c vss sky130_fd_pr__res_high_po_0p35 l=99.855
XR2D r2c n2 vss sky130_fd_pr__res_high_po_0p35 l=99.855

* ground capacitor
* The trim units are 0.1, 0.2 and 0.4 of C2 with the wiring, resistor body and op-amp
* input capacitance at n2 counted in, and the fixed unit is that much smaller, so the
* whole node scales with the trim and Q holds from code 0 to 7. The op-amp's input pair
* has its n-well on its tail, so its gate-bulk capacitance follows n2 and no longer counts.
* The fixed units of C2 and C1 were sized on the extraction, whose wiring adds about 30 fF
* at n2, 46 fF from n1 to vss and 55 fF across C1. Together they had lowered the pair from
* 433 to 396 kHz and its Q from 0.99 to 0.94 at tt.
XC2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=10.07 l=10.07
XC2B0 n2 c2b0 sky130_fd_pr__cap_mim_m3_1 w=4.48 l=4.48
XC2B1 n2 c2b1 sky130_fd_pr__cap_mim_m3_1 w=6.41 l=6.41
XC2B2 n2 c2b2 sky130_fd_pr__cap_mim_m3_1 w=9.12 l=9.12
XTC2B0 c2b0 trim_on0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTC2B1 c2b1 trim_on1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTC2B2 c2b2 trim_on2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* feedback capacitor
* four units, each with its trim units, bottom plates toward fb
XC1A n1 fb sky130_fd_pr__cap_mim_m3_1 w=11.45 l=11.45
XC1B n1 fb sky130_fd_pr__cap_mim_m3_1 w=11.45 l=11.45
XC1C n1 fb sky130_fd_pr__cap_mim_m3_1 w=11.45 l=11.45
XC1D n1 fb sky130_fd_pr__cap_mim_m3_1 w=11.45 l=11.45
XC1AB0 n1 c1b0 sky130_fd_pr__cap_mim_m3_1 w=4.37 l=4.37
XC1BB0 n1 c1b0 sky130_fd_pr__cap_mim_m3_1 w=4.37 l=4.37
XC1CB0 n1 c1b0 sky130_fd_pr__cap_mim_m3_1 w=4.37 l=4.37
XC1DB0 n1 c1b0 sky130_fd_pr__cap_mim_m3_1 w=4.37 l=4.37
XC1AB1 n1 c1b1 sky130_fd_pr__cap_mim_m3_1 w=6.23 l=6.23
XC1BB1 n1 c1b1 sky130_fd_pr__cap_mim_m3_1 w=6.23 l=6.23
XC1CB1 n1 c1b1 sky130_fd_pr__cap_mim_m3_1 w=6.23 l=6.23
XC1DB1 n1 c1b1 sky130_fd_pr__cap_mim_m3_1 w=6.23 l=6.23
XC1AB2 n1 c1b2 sky130_fd_pr__cap_mim_m3_1 w=8.88 l=8.88
XC1BB2 n1 c1b2 sky130_fd_pr__cap_mim_m3_1 w=8.88 l=8.88
XC1CB2 n1 c1b2 sky130_fd_pr__cap_mim_m3_1 w=8.88 l=8.88
XC1DB2 n1 c1b2 sky130_fd_pr__cap_mim_m3_1 w=8.88 l=8.88

* C1 trim switches
* These see the whole output swing, 0.385 to 0.785 V. An NMOS alone nears its threshold
* at the top (about 180 kohm um at ss, 1.62 V, -40 C), so each switch is a transmission
* gate whose lvt PMOS carries the top. A gate is weakest at 0.73 to 0.76 V, where it
* still reads under 0.07 of its units' reactance at 2 MHz. Bit 0 is wider than its share
* because the narrow devices read more resistance per width.
XTC1B0 c1b0 trim_on0 fb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTC1B1 c1b1 trim_on1 fb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTC1B2 c1b2 trim_on2 fb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTP1B0 c1b0 trim_off0 fb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP1B1 c1b1 trim_off1 fb vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTP1B2 c1b2 trim_off2 fb vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* trim complements
* minimum inverters, because the trim code is static
XIN0 trim_off0 trim_on0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP0 trim_off0 trim_on0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN1 trim_off1 trim_on1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1 trim_off1 trim_on1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2 trim_off2 trim_on2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2 trim_off2 trim_on2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* follower
XA vdd vss n2 fb out ib opamp_sk

.ends pga_sk
