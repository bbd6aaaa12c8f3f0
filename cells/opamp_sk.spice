* opamp_sk
.subckt opamp_sk vdd vss inp inn out ib

* bias diode and sources
* The two paths' op-amps must draw currents that match within about 1 % at 1 sigma, so all
* three run in strong inversion (gm/Id near 8 at tt) at one length, with areas from the
* kit's 5.86 mV um of PMOS threshold mismatch. The diode's 1.36 V of Vsg at slow_cold
* leaves ib 0.26 V above vss, where the bias mirror's output needs 0.14 V.
XMPB ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 3.1 uA. With the input at vcm + 0.2 V at slow_cold it keeps 0.21 V of Vsd against its
* 0.18 V of Vdsat, and the follower's error moves by under 0.1 mV there.
XMP5 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=20.3 l=12 ad=5.887 as=5.887 pd=41.18 ps=41.18
* 10.7 uA for the output stage
XMP7 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=69.5 l=12 ad=20.155 as=20.155 pd=139.58 ps=139.58

* input pair
* lvt for headroom, weak inversion, area for offset. The n-well is tied to the tail, so
* the gate-bulk capacitance follows the input and no supply ripple reaches the 400 kohm node n2.
XMP1 x1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP2 x2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* mirror load
* large area for flicker noise and offset
XMN3 x1 x1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN4 x2 x1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* second stage
* 7 times the mirror W/L at 7 times its current. Its gate capacitance and Rz make a pole
* near the crossover, so it is short (l=1.5, 32 um2 of gate against 56 at l=2), which
* lifts the margin at fast_hot from 59 to 67 deg.
XMN6 out x2 vss vss sky130_fd_pr__nfet_01v8 w=21 l=1.5 ad=6.09 as=6.09 pd=42.58 ps=42.58

* Miller compensation
* 41 kohm puts the zero near the crossover, where it cancels the output pole
XRZ x2 cz vss sky130_fd_pr__res_high_po_0p35 l=40
* 0.46 pF, bottom plate on the low-impedance output
XCC cz out sky130_fd_pr__cap_mim_m3_1 w=15 l=15

.ends opamp_sk
