* opamp_sk
.subckt opamp_sk vdd vss inp inn out ib

* bias diode and sources
* The two paths' op-amps must draw currents that match within about 1 % at 1 sigma, so all
* three run in strong inversion (gm/Id near 8 at tt) at one length, with areas from the
* kit's 5.86 mV um of PMOS threshold mismatch. The diode's 1.34 V of Vsg at slow_cold
* leaves ib 0.28 V above vss, where the bias mirror's output needs 0.14 V. Each device is
* named finger by finger as drawn, because the kit's models bin the 3, 10.15 and 17.38 um
* fingers apart, and the sources give about 11 % less than their width ratios.
XMPBA ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPBB ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 2.8 uA, 2.7 uA at slow_cold, where it keeps 0.22 V of Vsd with the input at vcm + 0.2 V
XMP5A tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=10.15 l=12 ad=2.9435 as=2.9435 pd=20.88 ps=20.88
XMP5B tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=10.15 l=12 ad=2.9435 as=2.9435 pd=20.88 ps=20.88
* 9.4 uA for the output stage. Fingers of 17.38 um, because 17.375 puts the drawn gate
* pads off the grid.
XMP7A out ib vdd vdd sky130_fd_pr__pfet_01v8 w=17.38 l=12 ad=5.0402 as=5.0402 pd=35.34 ps=35.34
XMP7B out ib vdd vdd sky130_fd_pr__pfet_01v8 w=17.38 l=12 ad=5.0402 as=5.0402 pd=35.34 ps=35.34
XMP7C out ib vdd vdd sky130_fd_pr__pfet_01v8 w=17.38 l=12 ad=5.0402 as=5.0402 pd=35.34 ps=35.34
XMP7D out ib vdd vdd sky130_fd_pr__pfet_01v8 w=17.38 l=12 ad=5.0402 as=5.0402 pd=35.34 ps=35.34

* input pair
* lvt for headroom, weak inversion, area for offset. The n-well is tied to the tail, so
* the gate-bulk capacitance follows the input and no supply ripple reaches the 400 kohm node n2.
XMP1 x1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP2 x2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* mirror load
* The pair's well on its tail takes away its body effect, so its Vsg is only 0.22 V at
* fast_low. An lvt mirror at W/L 6 holds x1 near 0.39 V there, and the pair keeps 0.21 V
* of Vsd with the input at vcm - 0.2 V. Near triode its gate capacitance would swing with
* the signal at the 400 kohm node and raise THD. Large area for flicker noise and offset.
XMN3 x1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN4 x2 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* second stage
* W/L 10.5 times the mirror's at l=1 puts x2 at x1 for 7 times the mirror's current, so both
* halves of the pair keep their room. The short L keeps the gate capacitance that Rz sees
* small enough for 64 deg of margin at fast_hot.
XMN6 out x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=63 l=1 ad=18.27 as=18.27 pd=126.58 ps=126.58

* Miller compensation
* 41 kohm puts the zero near the crossover, where it cancels the output pole
XRZ x2 cz vss sky130_fd_pr__res_high_po_0p35 l=40
* 0.46 pF, bottom plate on the low-impedance output
XCC cz out sky130_fd_pr__cap_mim_m3_1 w=15 l=15

.ends opamp_sk
