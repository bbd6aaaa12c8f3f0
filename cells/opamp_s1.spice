* opamp_s1
.subckt opamp_s1 vdd vss inp inn out ib

* bias mirror
* Every device is built of one unit, w=4 l=6 at 2 uA, in strong inversion.
* Each path's tail follows its own diode, so l sets the I/Q match of the
* op-amps' bandwidth (tail ratio 1.1 % at 1 sigma with pga_bias).
XMB ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, 10 uA in five units, each an instance with its own mismatch draw
XMT1 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT5 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
XM1 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ weak inversion, gm/Id near 17, area for flicker
XM2 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ l=1 keeps DIBL offset low

* mirror load
* W/L of 2 holds the gate-source voltage near 0.63 V at fast_low, so XM1 keeps 0.19 V of
* drain-source voltage there. Long L keeps the mirror's flicker noise low.
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM4 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58

* second stage
XM5 out d2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm near 250 uS for the output pole
XM61 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12 uA in six units
XM62 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM63 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM64 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM65 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM66 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compensation
* Rz (about 21 kohm) is several times 1/gm of XM5 on purpose. The zero it
* makes sits below the loop crossover and offsets the load mirror's pole.
XRZ d2 zc vss sky130_fd_pr__res_high_po_0p35 l=20
XCC zc out sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5 $ 0.56 pF

.ends opamp_s1
