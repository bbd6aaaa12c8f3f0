* pga_det
.subckt pga_det vdd vss clk in trip_hi trip_lo low_hi low_lo above_trip below_trip above_low below_low

* clock buffer
* clkb precharges the set and reset nodes and clkd holds the latches in reset, both while clk is high
XMclk1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclk1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclk2p clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMclk2n clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* above_trip: in against trip_hi

* tail current
* Four long devices in series pass about 140 nA at tt (about 100 to 300 nA over the corners). The tail
* never switches, so the pair's channel charge stays put at the clock edges and the threshold
* sees almost no kickback.
XMat_l1 at_l1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMat_l2 at_l2 vss at_l1 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMat_l3 at_l3 vss at_l2 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMat_l4 at_tail vss at_l3 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* input pair and cascodes
XMat_in at_xin in at_tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; 320 um2 a device, 0.86 mV at 1 sigma for the pair from the kit's 10.89 mV um; l=4 keeps the channel charge small
XMat_ref at_xref trip_hi at_tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMat_cin at_pin vss at_xin vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; keeps the pair's drains off the reset switches
XMat_cref at_pref vss at_xref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* regenerative latch and reset
XMat_nin at_pin at_pref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; its mismatch reaches the input divided by about 7
XMat_nref at_pref at_pin vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMat_rin at_pin clkd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMat_rref at_pref clkd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set and reset nodes, precharged high
* The latch nodes drive only these gates, whose drains start high in every cycle, so the
* comparator keeps no memory of the last decision.
XMat_pcin at_sin clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMat_pcref at_sref clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMat_din at_sin at_pin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMat_dref at_sref at_pref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMat_kin at_sin at_sref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMat_kref at_sref at_sin vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SR latch, set when in is above the threshold
XMat_hp at_hi at_lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMat_hn at_hi at_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMat_lp at_lo at_hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMat_ln at_lo at_hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMat_set at_hi at_sref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMat_clr at_lo at_sin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output
XMat_op above_trip at_lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMat_on above_trip at_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* below_trip: in against trip_lo

* tail current
XMbt_l1 bt_l1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMbt_l2 bt_l2 vss bt_l1 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMbt_l3 bt_l3 vss bt_l2 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMbt_l4 bt_tail vss bt_l3 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* input pair and cascodes
XMbt_in bt_xin in bt_tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMbt_ref bt_xref trip_lo bt_tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMbt_cin bt_pin vss bt_xin vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbt_cref bt_pref vss bt_xref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* regenerative latch and reset
XMbt_nin bt_pin bt_pref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMbt_nref bt_pref bt_pin vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMbt_rin bt_pin clkd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbt_rref bt_pref clkd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set and reset nodes, precharged high
XMbt_pcin bt_sin clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbt_pcref bt_sref clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbt_din bt_sin bt_pin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbt_dref bt_sref bt_pref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbt_kin bt_sin bt_sref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbt_kref bt_sref bt_sin vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SR latch, set when in is above the threshold
XMbt_hp bt_hi bt_lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbt_hn bt_hi bt_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbt_lp bt_lo bt_hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbt_ln bt_lo bt_hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbt_set bt_hi bt_sref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbt_clr bt_lo bt_sin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output
XMbt_op below_trip bt_hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbt_on below_trip bt_hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* above_low: in against low_hi

* tail current
XMal_l1 al_l1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMal_l2 al_l2 vss al_l1 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMal_l3 al_l3 vss al_l2 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMal_l4 al_tail vss al_l3 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* input pair and cascodes
XMal_in al_xin in al_tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMal_ref al_xref low_hi al_tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMal_cin al_pin vss al_xin vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMal_cref al_pref vss al_xref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* regenerative latch and reset
XMal_nin al_pin al_pref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMal_nref al_pref al_pin vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMal_rin al_pin clkd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMal_rref al_pref clkd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set and reset nodes, precharged high
XMal_pcin al_sin clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMal_pcref al_sref clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMal_din al_sin al_pin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMal_dref al_sref al_pref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMal_kin al_sin al_sref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMal_kref al_sref al_sin vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SR latch, set when in is above the threshold
XMal_hp al_hi al_lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMal_hn al_hi al_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMal_lp al_lo al_hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMal_ln al_lo al_hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMal_set al_hi al_sref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMal_clr al_lo al_sin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output
XMal_op above_low al_lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMal_on above_low al_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* below_low: in against low_lo

* tail current
XMbl_l1 bl_l1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMbl_l2 bl_l2 vss bl_l1 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMbl_l3 bl_l3 vss bl_l2 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMbl_l4 bl_tail vss bl_l3 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* input pair and cascodes
XMbl_in bl_xin in bl_tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMbl_ref bl_xref low_lo bl_tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMbl_cin bl_pin vss bl_xin vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbl_cref bl_pref vss bl_xref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* regenerative latch and reset
XMbl_nin bl_pin bl_pref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMbl_nref bl_pref bl_pin vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMbl_rin bl_pin clkd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbl_rref bl_pref clkd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set and reset nodes, precharged high
XMbl_pcin bl_sin clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbl_pcref bl_sref clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbl_din bl_sin bl_pin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbl_dref bl_sref bl_pref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbl_kin bl_sin bl_sref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbl_kref bl_sref bl_sin vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SR latch, set when in is above the threshold
XMbl_hp bl_hi bl_lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbl_hn bl_hi bl_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbl_lp bl_lo bl_hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbl_ln bl_lo bl_hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbl_set bl_hi bl_sref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbl_clr bl_lo bl_sin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output
XMbl_op below_low bl_hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbl_on below_low bl_hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trip_hi decoupling
* 17 MIM units of 1.823 pF (2 fF/um2 and 0.19 fF/um of edge), 31.0 pF on each threshold. A tap's
* own resistance is hundreds of kohm, so this capacitance alone holds the threshold while the
* comparators decide. The worst move is at fast_hot, where a comparator whose input sits far above
* its threshold lifts its tail after the decision.
XCat1 trip_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCat2 trip_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCat3 trip_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCat4 trip_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCat5 trip_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCat6 trip_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCat7 trip_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCat8 trip_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCat9 trip_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCat10 trip_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCat11 trip_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCat12 trip_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCat13 trip_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCat14 trip_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCat15 trip_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCat16 trip_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCat17 trip_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* trip_lo decoupling
XCbt1 trip_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbt2 trip_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbt3 trip_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbt4 trip_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbt5 trip_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbt6 trip_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbt7 trip_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbt8 trip_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbt9 trip_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbt10 trip_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbt11 trip_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbt12 trip_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbt13 trip_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbt14 trip_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbt15 trip_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbt16 trip_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbt17 trip_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* low_hi decoupling
XCal1 low_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCal2 low_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCal3 low_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCal4 low_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCal5 low_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCal6 low_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCal7 low_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCal8 low_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCal9 low_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCal10 low_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCal11 low_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCal12 low_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCal13 low_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCal14 low_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCal15 low_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCal16 low_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCal17 low_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* low_lo decoupling
XCbl1 low_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbl2 low_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbl3 low_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbl4 low_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbl5 low_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbl6 low_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbl7 low_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbl8 low_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbl9 low_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbl10 low_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbl11 low_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbl12 low_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbl13 low_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbl14 low_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbl15 low_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbl16 low_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbl17 low_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire loads, about 0.1 fF/um
Cw_in in vss 20f $ 200 um, to the four input devices
Cw_clk clk vss 5f
Cw_clkb clkb vss 15f $ 150 um, to the precharge devices
Cw_clkd clkd vss 15f $ 150 um, to the reset switches
Cw_trip_hi trip_hi vss 10f
Cw_trip_lo trip_lo vss 10f
Cw_low_hi low_hi vss 10f
Cw_low_lo low_lo vss 10f
Cw_above_trip above_trip vss 30f $ 300 um, to gain_ctrl
Cw_below_trip below_trip vss 30f $ 300 um, to gain_ctrl
Cw_above_low above_low vss 30f $ 300 um, to gain_ctrl
Cw_below_low below_low vss 30f $ 300 um, to gain_ctrl
Cw_at_pin at_pin vss 1f
Cw_at_pref at_pref vss 1f
Cw_at_tail at_tail vss 2f
Cw_at_sin at_sin vss 1f
Cw_at_sref at_sref vss 1f
Cw_at_hi at_hi vss 1f
Cw_at_lo at_lo vss 1f
Cw_bt_pin bt_pin vss 1f
Cw_bt_pref bt_pref vss 1f
Cw_bt_tail bt_tail vss 2f
Cw_bt_sin bt_sin vss 1f
Cw_bt_sref bt_sref vss 1f
Cw_bt_hi bt_hi vss 1f
Cw_bt_lo bt_lo vss 1f
Cw_al_pin al_pin vss 1f
Cw_al_pref al_pref vss 1f
Cw_al_tail al_tail vss 2f
Cw_al_sin al_sin vss 1f
Cw_al_sref al_sref vss 1f
Cw_al_hi al_hi vss 1f
Cw_al_lo al_lo vss 1f
Cw_bl_pin bl_pin vss 1f
Cw_bl_pref bl_pref vss 1f
Cw_bl_tail bl_tail vss 2f
Cw_bl_sin bl_sin vss 1f
Cw_bl_sref bl_sref vss 1f
Cw_bl_hi bl_hi vss 1f
Cw_bl_lo bl_lo vss 1f
.ends pga_det
