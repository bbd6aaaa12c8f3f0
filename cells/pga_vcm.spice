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
XRf tap filt vss sky130_fd_pr__res_high_po_0p35 l=2700 ; 3 Mohm with 32 pF, about 110 us
XCf1 filt vss sky130_fd_pr__cap_mim_m3_1 w=50 l=80
XCf2 filt vss sky130_fd_pr__cap_mim_m3_1 w=50 l=80
XCf3 filt vss sky130_fd_pr__cap_mim_m3_1 w=50 l=80
XCf4 filt vss sky130_fd_pr__cap_mim_m3_1 w=50 l=80

* follower
Xbuffer vdd vss filt fb out ib ota_vcm

* decoupling
XCd1 out vss sky130_fd_pr__cap_mim_m3_1 w=50 l=100 ; 20 pF in all, unity gain near 64 kHz
XCd2 out vss sky130_fd_pr__cap_mim_m3_1 w=50 l=100

* wire loads
Cw_tap tap vss 15f
Cw_out out vss 20f
.ends pga_vcm
