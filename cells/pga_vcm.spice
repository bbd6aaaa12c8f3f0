* pga_vcm
.subckt pga_vcm vdd vss ib out fb trip_lo low_lo low_hi trip_hi

* divider
* 72 half units of one size in series, counted from vss: vcm at 26 of 72 (0.361 vdd), and
* the gain-control loop's thresholds at 20, 25, 27 and 32 (vcm -/+ vtrip and vcm -/+ vlow,
* vtrip = 6/72 vdd = 0.75 of the 8/72 vdd full scale, vlow = 1/72 vdd = 1/8 of it), so they
* follow vcm and the full scale with the supply. 1.66 Mohm in all, 1.08 uA at 1.8 V.
* l=25 is half of the former 36 units' length, so the total stays.
XRd72 vdd d71 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd71 d71 d70 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd70 d70 d69 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd69 d69 d68 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd68 d68 d67 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd67 d67 d66 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd66 d66 d65 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd65 d65 d64 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd64 d64 d63 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd63 d63 d62 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd62 d62 d61 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd61 d61 d60 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd60 d60 d59 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd59 d59 d58 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd58 d58 d57 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd57 d57 d56 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd56 d56 d55 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd55 d55 d54 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd54 d54 d53 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd53 d53 d52 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd52 d52 d51 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd51 d51 d50 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd50 d50 d49 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd49 d49 d48 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd48 d48 d47 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd47 d47 d46 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd46 d46 d45 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd45 d45 d44 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd44 d44 d43 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd43 d43 d42 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd42 d42 d41 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd41 d41 d40 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd40 d40 d39 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd39 d39 d38 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd38 d38 d37 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd37 d37 d36 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd36 d36 d35 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd35 d35 d34 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd34 d34 d33 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd33 d33 trip_hi vss sky130_fd_pr__res_high_po_0p35 l=25
XRd32 trip_hi d31 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd31 d31 d30 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd30 d30 d29 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd29 d29 d28 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd28 d28 low_hi vss sky130_fd_pr__res_high_po_0p35 l=25
XRd27 low_hi tap vss sky130_fd_pr__res_high_po_0p35 l=25
XRd26 tap low_lo vss sky130_fd_pr__res_high_po_0p35 l=25
XRd25 low_lo d24 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd24 d24 d23 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd23 d23 d22 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd22 d22 d21 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd21 d21 trip_lo vss sky130_fd_pr__res_high_po_0p35 l=25
XRd20 trip_lo d19 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd19 d19 d18 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd18 d18 d17 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd17 d17 d16 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd16 d16 d15 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd15 d15 d14 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd14 d14 d13 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd13 d13 d12 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd12 d12 d11 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd11 d11 d10 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd10 d10 d9 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd9 d9 d8 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd8 d8 d7 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd7 d7 d6 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd6 d6 d5 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd5 d5 d4 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd4 d4 d3 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd3 d3 d2 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd2 d2 d1 vss sky130_fd_pr__res_high_po_0p35 l=25
XRd1 d1 vss vss sky130_fd_pr__res_high_po_0p35 l=25

* divider filter
* Rf is 36 straight units in series, as much as one l=2700 bar once each unit's 194.8 ohm of
* terminals is counted, so the time constant stays near 110 us.
XRf1 tap f1 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf2 f1 f2 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf3 f2 f3 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf4 f3 f4 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf5 f4 f5 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf6 f5 f6 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf7 f6 f7 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf8 f7 f8 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf9 f8 f9 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf10 f9 f10 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf11 f10 f11 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf12 f11 f12 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf13 f12 f13 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf14 f13 f14 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf15 f14 f15 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf16 f15 f16 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf17 f16 f17 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf18 f17 f18 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf19 f18 f19 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf20 f19 f20 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf21 f20 f21 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf22 f21 f22 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf23 f22 f23 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf24 f23 f24 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf25 f24 f25 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf26 f25 f26 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf27 f26 f27 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf28 f27 f28 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf29 f28 f29 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf30 f29 f30 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf31 f30 f31 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf32 f31 f32 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf33 f32 f33 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf34 f33 f34 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf35 f34 f35 vss sky130_fd_pr__res_high_po_0p35 l=74.79
XRf36 f35 filt vss sky130_fd_pr__res_high_po_0p35 l=74.79
* Cf is 18 MIM units of 1.777 pF (2 fF/um2 and 0.19 fF/um of edge), 32.0 pF in all
XCf1 filt vss sky130_fd_pr__cap_mim_m3_1 w=29.62 l=29.62
XCf2 filt vss sky130_fd_pr__cap_mim_m3_1 w=29.62 l=29.62
XCf3 filt vss sky130_fd_pr__cap_mim_m3_1 w=29.62 l=29.62
XCf4 filt vss sky130_fd_pr__cap_mim_m3_1 w=29.62 l=29.62
XCf5 filt vss sky130_fd_pr__cap_mim_m3_1 w=29.62 l=29.62
XCf6 filt vss sky130_fd_pr__cap_mim_m3_1 w=29.62 l=29.62
XCf7 filt vss sky130_fd_pr__cap_mim_m3_1 w=29.62 l=29.62
XCf8 filt vss sky130_fd_pr__cap_mim_m3_1 w=29.62 l=29.62
XCf9 filt vss sky130_fd_pr__cap_mim_m3_1 w=29.62 l=29.62
XCf10 filt vss sky130_fd_pr__cap_mim_m3_1 w=29.62 l=29.62
XCf11 filt vss sky130_fd_pr__cap_mim_m3_1 w=29.62 l=29.62
XCf12 filt vss sky130_fd_pr__cap_mim_m3_1 w=29.62 l=29.62
XCf13 filt vss sky130_fd_pr__cap_mim_m3_1 w=29.62 l=29.62
XCf14 filt vss sky130_fd_pr__cap_mim_m3_1 w=29.62 l=29.62
XCf15 filt vss sky130_fd_pr__cap_mim_m3_1 w=29.62 l=29.62
XCf16 filt vss sky130_fd_pr__cap_mim_m3_1 w=29.62 l=29.62
XCf17 filt vss sky130_fd_pr__cap_mim_m3_1 w=29.62 l=29.62
XCf18 filt vss sky130_fd_pr__cap_mim_m3_1 w=29.62 l=29.62

* follower
Xbuffer vdd vss filt fb out ib ota_vcm

* decoupling
* 12 MIM units of 1.667 pF, 20.0 pF in all, unity gain near 64 kHz
XCd1 out vss sky130_fd_pr__cap_mim_m3_1 w=28.68 l=28.68
XCd2 out vss sky130_fd_pr__cap_mim_m3_1 w=28.68 l=28.68
XCd3 out vss sky130_fd_pr__cap_mim_m3_1 w=28.68 l=28.68
XCd4 out vss sky130_fd_pr__cap_mim_m3_1 w=28.68 l=28.68
XCd5 out vss sky130_fd_pr__cap_mim_m3_1 w=28.68 l=28.68
XCd6 out vss sky130_fd_pr__cap_mim_m3_1 w=28.68 l=28.68
XCd7 out vss sky130_fd_pr__cap_mim_m3_1 w=28.68 l=28.68
XCd8 out vss sky130_fd_pr__cap_mim_m3_1 w=28.68 l=28.68
XCd9 out vss sky130_fd_pr__cap_mim_m3_1 w=28.68 l=28.68
XCd10 out vss sky130_fd_pr__cap_mim_m3_1 w=28.68 l=28.68
XCd11 out vss sky130_fd_pr__cap_mim_m3_1 w=28.68 l=28.68
XCd12 out vss sky130_fd_pr__cap_mim_m3_1 w=28.68 l=28.68
.ends pga_vcm
