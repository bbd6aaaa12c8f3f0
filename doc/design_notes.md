# Design notes

Each entry is a failure met while designing knitpga, with its cause and the fix. Figures up to the layout of pga_stage1 come from the schematic, and later ones say whether stage 1 was extracted. Those of the block sections were read from block-level tuning decks run with `signoff sim` while each block was designed, with ideal sources and loads around the block; those decks are not kept in the project. Figures that name a bench or a make target come from that bench of the project, at tt unless a corner is named.

## opamp_s1

**Tail current short of its mirror ratio.** The first tail gave 4.65 uA instead of 6 uA. The threshold of pfet_01v8 depends on device width, and a single wide output device sat next to a narrow diode. The mirror outputs are now built of fingers as wide as the diode.

**Schematic and layout currents apart.** Once drawn, the extracted op-amp ran its tail at 9.93 uA and its second stage at 12.0 uA, against 9.07 and 10.95 uA in the schematic. The schematic wrote the mirror outputs as one device with nf=10 and nf=12, which ngspice models with less current than ten separate w=4 devices, while the layout extracts as separate fingers. The schematic now writes them as m=10 and m=12 copies of the w=4 diode, which LVS matches with the drawn fingers. The chain's upper corner moved by under 0.1 % on the schematic.

**Offset and low gain.** The first cut had 19 mV of offset and a first-stage gain of only 15, because of DIBL in an l=0.5 lvt pair (gds of 5.7 uS). At l=1 the pair's gds fell to 1.8 uS, the offset to 3 to 9 mV and the DC gain rose to 73 dB.

**Transconductance efficiency.** The lvt PMOS reaches a gm/Id of only 17 to 19 however wide it is made, not the 25 assumed in the plan. The tail was raised to 10 uA to reach a gm near 85 uS, so stage 1 draws 23 uA instead of 18 uA.

**Flicker noise from the load mirror.** The load mirror, not the input pair, set most of the flicker noise. Going from w=4 l=4 to w=4 l=8 cut the 10 kHz input noise from 83 to 51 nV/rtHz. The mirror pole then fell near the crossover and the 0 dB margin dropped to 61 deg. A nulling resistor of 21 kohm, several times 1/gm of the second stage, places a left-half-plane zero below the crossover and restored the margin.

**Input pair out of saturation at fast_low.** At fast process, 1.62 V and 85 C the load mirror (w=4 l=8, W/L of 0.5) needed 0.797 V of gate-source voltage for its 5 uA. The input pair's drain then sat within 25 mV of its source, under the 110 mV it needs, stage 1's output rested 84 mV under vcm, and every bench voided its run. The mirror is now w=12 l=6. With a W/L of 2 its gate-source voltage is 0.63 V, and XM1 keeps 0.19 V of drain-source voltage at fast_low (0.41 V at tt). The mirror's flicker noise rises with the shorter L, but the chain's input noise moved only from 54.9 to 56.4 uV at fast_hot. The stage-1 margin fell by about 2 deg at every corner, and the mirror's better balance took the systematic offset out of the output (mismatch run at tt, 3 sigma from -9.8 to +9.0 mV, against -11.7 to +3.2 mV before). These figures come from the schematic, with the project's noise, stability, ac and offset benches and a scratch operating-point deck run through `signoff sim`, which is not kept.

## pga_stage1

**Resistor body capacitance.** The res_high_po model carries capacitance from the body to the substrate, which shunts the feedback at high frequency. The Cf unit had to be 0.195 pF instead of about 0.18 pF. Because the long legs carry more of that capacitance than the short ones, the stage's own pole rose about 11 % from the 18 dB code to the 0 dB code at tt in the block's tuning runs (15 % at fast_hot), more than the few percent that the plan expected. In the whole chain this becomes 4 % at tt and 6 % at fast_hot (`make codes`), which stays inside the window at every code.

## ota_vcm and pga_bias

**Mirror output squeezed by a regular PMOS diode.** With a pfet_01v8 diode in the amplifier, the ib pin sat at 0.56 V at tt and 0.29 V at slow_cold, which pushes the NMOS output of pga_bias toward triode. ota_vcm uses lvt for its diode and sources, which keeps its ib pin between 0.72 and 1.38 V. opamp_sk keeps a regular diode, and its ib pin rests at 0.39 V at slow_cold, which is still above the 0.1 V that the pga_bias output needs.

**Sink flicker noise.** The NMOS mirror sinks of ota_vcm set its flicker noise at w=1 l=8 (139 nV/rtHz at 20 kHz on vcm). At w=2 l=16 it is 110 nV/rtHz.

**No long nfet_01v8 model.** The kit has no nfet_01v8 bin beyond l=20, and ngspice reports "could not find a valid modelname". Two l=14 devices in series stand in for the longer device.

## opamp_sk and pga_sk

**Op-amp noise.** With a 2/1 NMOS mirror, the stage's output noise was 170 uV rms, mostly mirror flicker. A 4/2 mirror with a 28/2 second stage brought it to 139 uV, and a 41 kohm nulling resistor gave back the 10 deg of margin that this cost.

**Offset spread.** With the mismatch run at tt, the output offset had a sigma of 4.6 mV, of which 4.7 mV came from the Sallen-Key op-amp (stage 1 gave 1.1 mV). The input pair went from w=20 l=0.5 to w=40 l=1 and the load mirror from w=4 l=2 to w=6 l=3, which halved the spread. A first try with an 8/4 mirror and an l=4 second stage put the mirror pole at the crossover and dropped the loop phase margin to 37 deg.

**Upper corner pulled low.** The larger input pair added capacitance at the op-amp's + input, and the chain's upper corner fell to 358 kHz at slow_cold. The capacitor unit went from 13.6 um to 12.6 um square, which put slow_cold and fast_hot at 386 and 563 kHz, centred in log about 466 kHz.

**Q below 1.** Resistor body capacitance and the wire load on the middle node pull Q to about 0.975. C1 stays exactly four units of C2 to keep the ratio set by unit matching, so no knob is left for this. The peak is 1.1 dB instead of 1.25 dB.

## Benches

**Standard cells read twice.** Every deck run printed ten "redefinition of .subckt sky130_fd_sc_hd__..." warnings. signoff already supplies the kit's cells under the logic netlist, and the configuration included the kit's standard-cell SPICE a second time. The include was dropped.

**Gain codes not applied in the stability bench.** The first run gave the same margin at all four codes. An `alter` whose value was written as `$&v(vdd)` after an ac run read the vector from the ac plot and set nothing. The supply value is now taken into a `set` variable right after the operating point.

**Operating-point check too loose.** With ibias left open, vcm sat at 0.630 V (20 mV low) and the output 15 mV from vcm, both inside the first tolerances, so the check passed and the run went on to a meaningless ac analysis. Every bench now also checks the supply current (25 to 80 uA). Run again with ibias open, the ac bench at tt prints `op: supply 0.986413 uA, vcm 0.630449 V` and `operating point wrong, run void`, ngspice exits with code 1, and every row of the bench reads "not measured".

**Operating-point check too tight for mismatch.** Holding vcm to 10 mV of 0.361 vdd voided sample 21 of the mismatch run at tt (vcm 10.5 mV low), because the offset of ota_vcm and the divider's mismatch give vcm a sigma of 4.3 mV. The vcm tolerance is back at 30 mV, and the supply-current check catches a missing bias.

**Vectors lost between analyses.** A vector made with `let` after the operating point is gone from the current plot once an ac run starts, so the THD bench lost its source level. Values that later analyses need are kept in `set` variables.

## Set-up

**Python packages refused on a fresh machine.** `python3 -m pip install -r requirements.txt` stops with "externally-managed-environment" where the system Python is first on PATH. The Makefile now makes a virtual environment in build/venv from requirements.txt and puts it first on PATH, so the bench post scripts that signoff starts use it too. `make test` ran from a fresh copy with /usr/bin/python3 first on PATH and an empty HOME, and passed.

## Layout of pga_stage1

**Devices drawn at the origin.** The kit's generators paint their device at the cell origin whatever the box says. Each device is now drawn at the origin and moved into place, in opamp_s1 through a scratch cell that is placed and flattened, in pga_stage1 by a move.

**Half the vcm-filter capacitors erased.** Moving a device east and then north passed it over a device already placed, and Magic's move erased the overlap (288 capm.4 and 16 m4.1 errors). Devices now move north first, while still near the empty origin, and then east.

**Via enclosure.** The first opamp_s1 had 104 via.5a errors in Magic's rules. A 0.26 x 0.6 um via1 on a 0.23 um guard-ring side made two cuts with 0.065 um of metal1 round them, and a via1 on a 0.23 um gate bar stuck out of the bar. Ring vias are now 0.26 x 0.4 um (one cut), and gate vias get a 0.32 x 0.26 um metal1 patch.

**Small metal1 and local-interconnect notches.** The leg switches' unused gate pad was under the metal1 minimum area (m1.6), and their guard tap left a 0.02 um notch in local interconnect (li.3). The script widens the pad and overlaps the tap with the ring.

**Cell boundary taken from the last device.** Every generator call wrote its own outline into the cell's FIXED_BBOX property, so the GDS boundary was a 1.6 x 5.6 um box at the origin. The script sets FIXED_BBOX to the block's extent before saving.

**Filter corner pulled low by the drawn capacitors.** With the schematic's Cf unit of 9.7 um, the extracted chain's upper corner fell 4 % (tt 442 kHz, slow_cold 372 kHz, fast_hot 542 kHz, from `signoff sim signoff/knitpga.toml ac` with stage 1 extracted). Magic adds the metal4 that covers each MIM unit's bottom plate, about 0.084 fF/um2, so a 9.7 um unit extracts 4.6 % larger than the device, and the sum and fb wiring adds its own capacitance. The Cf unit is now 9.3 um, trimmed on the extracted block, which puts slow_cold and fast_hot at 384 and 559 kHz, centred in log about 463 kHz. The same overlap makes Cin 4.4 % larger, which moves the lower corner down by 5 to 6 % (13.9 kHz at slow_cold, against 14.6 kHz on the schematic). That stays inside the 12 to 26 kHz window, so Cin was left as it is.

**Stage-1 margin lower once drawn.** With stage 1 extracted, the stage-1 loop's phase margin is 7 to 11 deg lower than on the schematic at every corner (fast_hot 81.7 against 89.3 deg, `signoff run signoff/knitpga.toml` against `signoff sim ... --schematic`). The drawn op-amp carries 360 fF of wiring on its own nets, 71 fF of it on the output, which lowers the output pole. It still leaves more than 30 deg over the 50 deg limit, so nothing was changed.

## Model, logic and flow

**One real pole for every code.** With a single stage-1 pole fitted to all four codes, the model's 100 kHz gain was up to 0.22 dB off the transistors'. Stage 1's own bandwidth lowers the pole as the noise gain rises, so the fitted pole at tt runs from 445 kHz at 0 dB to 381 kHz at 18 dB (`make model-record`). The model now takes one pole for each code, and the error is about 0.05 dB at every corner.

**Phase past the band.** Above a few hundred kHz the op-amps add a delay that a third-order chain cannot follow. The fit therefore weights the phase only up to 300 kHz, and the magnitude up to 3 MHz, which keeps the 2 MHz attenuation that the interferer record depends on.

**Reset edge at time zero.** A reset test whose rst_n simply starts low never triggers gain_ctrl's `negedge rst_n`, so leg_on read unknown until the first clock edge even on the correct RTL. tb/reset_tb.sv asserts rst_n with an edge at 1 ns.

**Hold slack on the reset release.** The flow's tightest path is the removal check of rst_n at the fast corner, 0.099 ns after the flow added hold buffers on rst_n and the gain pins (`make flow`). gain_ctrl has no reset synchroniser, so the release of rst_n must come from the clk domain.

## Crossings

**gain_ctrl toggling at fast_cold.** The function bench at ff, 1.62 V, -40 C (`make cross`) measured 4.02 dB of gain error, because leg_on0 toggled on clock edges with gain_ctrl's inputs held at code 3. gain_ctrl was then simulated on the kit's standard-cell netlists. The standalone gain_ctrl deck at that corner showed the same toggling with trapezoidal steps of up to 50 ns, and none with steps of up to 20 ns, with reltol of 1e-4, or with gear integration at 50 ns. The function deck was moved to gear integration, which kept its run time (213 s at tt) and gave 0.31 dB at fast_cold. The deck has since returned to the default trapezoidal integration, with gain_ctrl on cells extracted from the kit's layout and 200 ps clock edges (Logic as simulated). gain_ctrl alone on the extracted cells holds every enable at fast_cold with trapezoidal steps of up to 50 ns, with 2 ns and with 200 ps clock edges.

## Pole placement and corner trim

**Poles out of place on the schematic.** With the first sizes of the trim units, the fit of the four codes' responses (measure/model_fit.py on the codes bench at tt, schematic) put the Sallen-Key pair at 527.9 kHz with a Q of 0.922, and the real pole at 0 dB 6.7 % under it. The units of legs 1 to 3 were too large against leg 0's, and C1 = 4 C2 left out the resistor body, wiring and op-amp input capacitance at the Sallen-Key nodes. Each code's time constant was fitted as (Rf/n)(C0 + (n - 1) Cu) plus a fixed part, the units were sized from that, and C1/C2 was raised to 4.7.

**Q drifting with the trim code.** Q then moved from 0.944 at trim code 0 to 1.034 at code 7 (schematic, tt), because about 78 fF at the Sallen-Key node n2 does not scale with the trim. C2's trim units are now sized as fractions of C2 together with that parasitic, and its fixed unit is that much smaller. Q reads 0.996 to 1.004 over the trim.

**C1 trim switches too weak at the top of the swing.** An NMOS alone reads about 180 kohm um at 0.785 V at ss, 1.62 V, -40 C. The first transmission gates (NMOS 0.5, 1 and 2 um, lvt PMOS 2, 4 and 8 um) still reached 0.136 of their units' reactance at 2 MHz near 0.71 V, where both devices are weak. Widened to NMOS 1, 1.5 and 3 um and PMOS 4, 6 and 12 um, the worst is 0.069 at slow_cold and 0.052 at cross_slow (DC sweep of the switch).

**Noise bench on a transient operating point.** The noise bench read 7959 uV at fast_low. The .noise analysis solves its operating point again, ran out of its 100 iterations and fell back to a transient operating point without an error. The deck now sets itl1=500, and fast_low reads 56.5 uV on the schematic.

**gain_ctrl dropping a stored 1 at fast_hot.** With the trim added, the function bench read 9.19 dB of gain error at fast_hot. The slave latch of leg_on0's dfrtp dropped its 1 at each falling clock edge, so the gain flipped every cycle with the flop's input held. The kit's SPICE netlists of the standard cells carry only w and l, with no junction areas and no node capacitance, so a flop's latch nodes hold almost no charge, and the bench's clock edges of 2 ns leave them to lose it. gain_ctrl alone on the kit's netlists at fast_hot, with gear at the default tolerance and 2 ns clock edges, still drops leg_on0's 1 at every falling edge. The cells are now extracted from the kit's layout with their junction areas and capacitance (Logic as simulated), and on them gain_ctrl keeps every stored 1 in the same deck. The earlier fix was a tolerance change only. The function deck integrated with gear at a relative tolerance of 5e-4, which hid the lost bit and made the run take 560 s against about 210 s. That option is gone, and the deck runs at ngspice's default integration and tolerance.

**Real poles pulled down by the drawn Rf strings.** On the extracted block, the sizes chosen on the schematic put the real pole at 366 kHz at 18 dB and 409 kHz at 0 dB, against a pair at 477 kHz (tt). Leaving the wiring capacitance out of the extracted netlist brought them back to 475 kHz, and leaving out only the capacitance of the Rf strings' jumper nodes brought the 18 dB pole to 433 kHz, so most of the shift is the drawn Rf strings' own capacitance, about 100 ns at 18 dB and 55 ns at 0 dB. Leg 0's units were scaled to 0.685 and the units of legs 1 to 3 to 0.865 of their capacitance, and the Sallen-Key capacitors to 1.05, found on a copy of the extracted netlist and then drawn. The fit then reads every real pole within 2.7 % of the pair at tt.

**Trim unit cut off once shrunk.** With leg 0's bit-0 unit at 2.14 um, LVS found its top plate on a net of its own. The via4 painted on the middle of each top plate replaced the middle of Magic's MIM contact, and the ring left around it was too narrow for any via3 cut, so the GDS had no via3 on that plate. The via4 now sits just above each unit with a metal4 tab to the plate, and the contact stays whole at any unit size.

**Wide metal4 too close at large units.** Tried with 11 um Cf units, the fb metal4 tab came 0.37 um from the next dummy's top plate, against 0.4 um for metal4 wider than 3 um. The strap's position is now taken from the pitch, and the trim-switch block from the array's right edge.

**The Cf fault no longer caught.** Leg 0's fixed Cf moved into leg 1 used to raise the 18 dB corner past 620 kHz. Once the Rf strings' capacitance carries a large part of the 18 dB time constant, the same slip gives only 615 kHz at fast_hot. The planted fault is now the opposite slip, leg 3's first Cf unit wired into leg 0, which lowers the corner to 327 kHz at slow_cold (stage 1 extracted, `signoff sim` on a patched copy).

**Full scale with the interferer lower after the pole placement.** Raising the 18 dB real pole to the pair let stage 1 pass more of the 2 MHz tone. `make interferer` at the reset code now gives 400 mVpp at fast_low and fast_cold, where the first design gave 500 mVpp, and 600 mVpp at tt, where it gave 700. The code that the trim bench picks brings fast_low and fast_cold to 500 mVpp. This is stated in the README and datasheet, and nothing was changed for it.

**Interferer runs voided deep in clipping.** The first record of the trimmed design stopped because five runs at fast_cold, at 700 to 1000 mVpp, failed the interferer bench's settling check (the output moved by 0.06 to 0.14 dB over the last four periods). Each lies past its case's 1 dB point, so none bears on the full scale. scripts/record_interferer.py now keeps such a run as voided and lists it, and still stops on a voided run at or under a case's 1 dB point or at 400 mVpp. `make interferer` run again from the start then wrote the record, with the same figures.

## Logic and set-up with the trim

**The design commands needed the kit's path.** `make sim` in a shell without PDK_ROOT made Magic look for the kit under $HOME, so the layout step wrote no GDS. The Makefile now exports PDK_ROOT.

**Trim inputs taken for outputs.** A set_input_delay on `trim*` in flow/constraint.sdc would also have matched the trim_on outputs. It names `trim[*]`.

## Logic as simulated

**Standard cells without capacitance.** The kit's SPICE netlists of sky130_fd_sc_hd carry only w and l, so gain_ctrl's flops had no junction or node capacitance in any circuit run. `make rtl` now extracts each cell that Yosys maps gain_ctrl to from the kit's layout with Magic (scripts/extract_cells.tcl, into build/rtl/cells), and scripts/netlist_spice.py writes build/rtl/gain_ctrl.spice with the extracted subcircuits under the prefix ext_, so every bench simulates them in place of the kit's copies. The writer stops when a cell's extracted ports, or the model, width and length of its transistors, differ from the kit's netlist. All 11 cells match, and the extraction adds 14.8 fF to a dfrtp_1 and 15.1 fF to a dfstp_1.

**Hold race on slow clock edges.** gain_ctrl alone was simulated at fast_hot and fast_cold on both netlists, with the gain code stepped 3, 2, 1, 0 every 15 us, a 200 fF load on each enable, and every enable read before each clock edge by measure/enables.py (714 samples). The deck was a scratch deck run through `signoff sim`, and is not kept. The results, with 2 ns clock edges as the function bench had and with 200 ps edges, at the default tolerance:

| cells | integration | clock edges | corner | wrong samples | what went wrong |
| --- | --- | --- | --- | --- | --- |
| kit | gear | 2 ns | fast_hot | 69 | leg_on0 lost its 1 at every falling edge |
| kit | gear | 200 ps | fast_hot | 0 | |
| kit | trapezoidal | 200 ps | fast_hot | 0 | |
| extracted | gear | 2 ns | fast_hot | 2 | gain0's last flop caught the new output of its sync flop, so code 0 reached leg_on2 one edge early |
| extracted | gear, trtol 1 | 2 ns | fast_hot | 2 | the same |
| extracted | trapezoidal, trtol 1 | 2 ns | fast_hot | 2 | the same |
| extracted | trapezoidal | 2 ns | fast_hot | 20 | every flop fell to 0 at the falling edge at 34.0 us, so gain 0 and trim 0 were loaded for three cycles |
| extracted | gear | 200 ps | fast_hot | 0 | |
| extracted | trapezoidal | 200 ps | fast_hot | 0 | |
| extracted | gear | 2 ns | fast_cold | 0 | |
| extracted | trapezoidal | 2 ns | fast_cold | 0 | |
| extracted | trapezoidal | 200 ps | fast_cold | 0 | |

The extracted cells keep leg_on0's 1, but with 2 ns edges the sync flop's output changed while the clock was at 0.7 V and the next flop's master was still open at 1.4 V. A flop's master and slave both conduct for a moment on a slow edge, and 2 ns from rail to rail lies beyond the 1.5 ns largest transition of the kit's Liberty, for which the flow's hold check holds. The function bench now drives clk with 200 ps edges through its 100 ohm source. Note that clk of gain_ctrl must therefore come from a driver with edges well inside the Liberty range, as a clock tree gives.

**Function bench on both paths.** The function bench runs pga_iq with a 100 kHz sine into inp_i and a cosine into inp_q, 20 mV each through its own 10 kohm, both outputs loaded with 2 pF. Its post script reads every enable a 20 ns before each clock edge and voids the run on any wrong level, and prints the worst gain error of both paths and the I/Q phase of each code. A cosine starting at time zero left a high-pass start transient in the Q path that decays with about 9 us and read 90.52 deg at the 18 dB code over the last four periods at tt. Q now starts 7.5 us late from its mean, which reads 90.23 deg over the last four periods, and the phase is taken over each code's last period, where the same run reads 90.02 deg (tt, schematic with gain_ctrl on extracted cells).

The function bench on pga_iq, with stage 1 extracted, the other analog blocks as schematics and gain_ctrl on the extracted cells, at the default integration and tolerance (`signoff sim signoff/knitpga.toml function --corner NAME --samples 0 -j 1` at the corners, `signoff sim records/records.toml function ...` at the crossings). Every run held all 2874 enable samples at their levels. At tt and fast_hot the post script was run again on the run's own waveforms, because its first call found no scipy on PATH. The wall time is one core of a shared machine, with up to six simulations running:

| corner | gain error, worst of both paths (dB) | Q against I at codes 3, 2, 1, 0 (deg) | iq_phase_deg | wall time (s) |
| --- | --- | --- | --- | --- |
| tt | 0.0733 | 90.023, 89.999, 90.000, 89.999 | 90.023 | 1009 |
| slow_cold | 0.0775 | 90.038, 89.999, 89.999, 89.999 | 90.038 | 818 |
| fast_hot | 0.2019 | 90.013, 90.002, 90.001, 90.001 | 90.013 | 979 |
| fast_low | 0.2078 | 90.011, 90.000, 89.999, 90.000 | 90.011 | 858 |
| cross_slow | 0.3078 | 90.006, 89.999, 89.999, 89.999 | 90.006 | 848 |
| cross_fast | 0.1454 | 90.051, 90.001, 90.001, 90.000 | 90.051 | 796 |
| cross_fast_low | 0.1241 | 90.050, 90.000, 89.999, 89.999 | 90.050 | 861 |
| fast_cold | 0.2551 | 90.007, 90.000, 90.000, 90.000 | 90.007 | 965 |
| slow_hot | 0.1117 | 90.044, 90.000, 90.001, 90.000 | 90.044 | 645 |

At tt the deck took 539 s in `time make sim BENCH=function CORNER=tt`, against 519 s in the same command before, when it ran pga_top alone with gear at a relative tolerance of 5e-4 on the kit's netlists and read 0.0733 dB. Both paths now take about the time that one path took at the tighter tolerance. With no mismatch between the paths, the I/Q phase lies within 0.06 deg of 90 deg at every corner, and the gain errors at the crossings match the one-path figures of doc/cross_record.md within 0.001 dB.

## I and Q paths

**Bias currents of the two paths apart.** The I/Q phase at 470 kHz moves by 0.070 deg for each 1 % of current taken from the Q path's opamp_s1 diode, and by 0.086 deg for each 1 % taken from its opamp_sk diode (iq_ac at tt, stage 1 extracted, on a scratch copy with a small current source beside each diode). The first bias read 6.96 % at 1 sigma for the ratio of the two opamp_s1 tails (a scratch operating-point deck of pga_iq at tt on the schematic, `signoff sim ... --schematic --samples 30`, not kept). Each opamp_s1 mirror unit was w=4 l=2 at 1 uA, with a gm/Id near 16, the schematic's ten tail units were one m=10 device with a single mismatch draw, and each pga_bias output was w=2 l=8. For a given current, the current mismatch of a mirror in strong inversion falls as 1/l, so every opamp_s1 mirror unit is now w=4 l=6 at 2 uA (gm/Id 6.4), with XMB one unit, the tail five separate units and the second stage six. pga_bias gives opamp_s1 two of its units (2 uA), and the diode and each output unit are w=4 l=16. The same scratch deck then read 1.13 % for the tail ratio and 0.73 % between two pga_bias outputs. The drawn mirror row is now fourteen fingers of l=6, with a dummy at each end, inside the cell's old outline, and `signoff run signoff/pga_stage1.toml` ends SIGNOFF PASS. At slow_cold the longer units leave XMT 0.39 V of source-drain voltage against a saturation voltage of 0.23 V, and XMB's gate rests 0.22 V above vss. pga_top draws about 1 uA more (80.1 uW at tt in the power bench, stage 1 extracted).

**I/Q phase at 470 kHz over its target.** The mismatch run of iq_ac at tt (stage 1 extracted, 30 samples, `signoff sim signoff/knitpga.toml iq_ac --corner tt --samples 30 -j 2`) reads the phase difference at 470 kHz at 0.509 deg at 1 sigma with the first bias (1.54 deg at 3 sigma about the mean) and 0.491 deg with the new one (1.56 deg), against 0.5 deg at 3 sigma. The new bias lowered the 100 kHz phase difference from 0.099 to 0.061 deg at 1 sigma and the 470 kHz gain difference from 0.042 to 0.031 dB (3 sigma 0.129 and 0.104 dB against 0.1 dB). The same run with the transistors' mismatch switched off in a scratch copy of the deck reads 0.207 deg at 1 sigma from the passive units alone. Most of it comes from R1 and R2 of pga_sk, because at the pair's frequency the phase moves by 1.15 deg for each 1 % of the pair's time constant and each 400 kohm bar matches to 0.17 % (the kit's 2.06 % um for res_high_po at w=0.35). Of the 0.45 deg that the transistors give, opamp_s1's tail accounts for about 0.08 deg, and opamp_sk's bias, whose tail ratio reads 3.83 % at 1 sigma in the scratch deck, for about 0.33 deg. With opamp_sk's bias sized for matching as well (Sallen-Key op-amp, below), the same run reads 0.324 deg at 1 sigma at 470 kHz (1.03 deg at 3 sigma about the mean) and 0.107 dB for the gain difference there, while the 100 kHz rows read 0.18 deg and 0.067 dB. That leaves about 0.25 deg at 1 sigma from the transistors, more than the op-amps' tails account for, and 0.207 deg from the passive units, which alone exceed the target at 3 sigma. Meeting the rows needs larger resistor and capacitor units at the same values in pga_sk and in stage 1's Cf legs, which changes the drawn stage 1 and the Sallen-Key sizing, so after these three attempts iq_phase_mismatch_470k and iq_gain_mismatch_470k stay unmet and are listed in signoff/pending.

**I path figures lost in the iq_ac deck.** The first iq_ac deck measured the I path, then ran the Q path's .ac and printed both at the end. Each .ac makes a new plot, so the I path's measures were gone and every run was voided. The deck now prints the I path's figures before the second run, and takes the I/Q ratio from the first plot by name.

## Sallen-Key op-amp, supply rejection and margin

The figures in this section come from the chain with stage 1 extracted and every other block from its schematic, through `signoff sim signoff/knitpga.toml BENCH --corner CORNER` (the benches named), unless a scratch deck is named. Scratch decks were run through ngspice on the netlists that `signoff sim` wrote and are not kept.

**Supply ripple through the input pair's well.** With opamp_sk's input pair on vdd as its bulk, a ripple on vdd reached out - vcm at -15.4 dB at 470 kHz at tt (psrr bench on a copy of the previous design, -15.3 to -16.6 dB at the other corners). A scratch copy of the psrr deck that feeds each block from its own supply gave -14.7 dB from the Sallen-Key block's supply alone, because the weak-inversion pair's gate-bulk capacitance ties the 400 kohm node n2 to vdd. The pair now has its bulk on its tail, as in opamp_s1 and ota_vcm, and the Sallen-Key block's own path now reads 44.6 dB of rejection at 470 kHz, where the chain reads 36.7 dB.

**Corner and Q moved by the well tie.** With the well on the tail, the pair's gate-bulk capacitance follows n2 and leaves C2, and the upper corner rose from 461.1 to 500.7 kHz at tt with 0.3 dB more peaking (ac bench, XC2 unchanged). XC2 went from 10.31 to 11.58 um (56 fF more). With the final op-amp the ac bench reads 461.0, 384.0, 571.1 and 569.0 kHz at tt, slow_cold, fast_hot and fast_low, against 461, 385, 569 and 564 kHz before, and the model bench places the pair at 459.5 kHz with a Q of 1.006 and every real pole within 2.8 % of it at tt. On the way, an op-amp whose pair lost its drain room (below) made the fit read every real pole about 3.4 % low with stage 1 unchanged, so the placement is worth checking after any change to this op-amp.

**Input pair in triode at fast_low.** Without body effect the lvt pair's source-gate voltage at fast_low is 0.22 V instead of 0.37 V, so with the input at vcm - 0.2 V its drains kept only 60 to 75 mV against the 0.56 V gate-source voltage of the regular NMOS mirror. The Sallen-Key stage alone at fast_low, 400 mVpp at 50 kHz, read -37.9 dB of THD in a scratch deck, against -64.4 dB for the previous op-amp, and -58.5 dB at fast_hot, where the chain's thd bench read -59.1 dB. The distortion did not move with Cc or Rz, nor with the loop gain, which is the same 45 dB at 50 kHz in every variant, so it comes from the pair's gate capacitance changing near triode at the 400 kohm node, where the loop cannot correct it. The mirror and the second stage are now nfet_01v8_lvt, the mirror at w=12 l=2 and XMN6 at w=63 l=1, which holds both drains near 0.39 V at fast_low and gives the pair 0.21 V of room there. The thd bench reads -72.7, -74.4, -68.2 and -64.7 dB at tt, slow_cold, fast_hot and fast_low, against -67.6, -65.1, -67.0 and -64.2 dB before.

**Sallen-Key margin short of 60 deg.** pm_sk read 60.9, 58.5, 56.3 and 56.6 deg at tt, slow_cold, fast_hot and fast_low in the sign-off run of the previous design. A scratch deck that opens only the Sallen-Key loop at trim codes 0, 3 and 7 showed that the gate of the second stage (w=28 l=2) with Rz made a pole near the 7 to 11 MHz crossover: the bias resize below alone left 58.8 deg at fast_hot, and a second stage of the same W/L at l=1.5 gave 67 deg. A smaller regular mirror (w=3 l=1.5) reached 73 deg but raised the output offset's sigma to 3.99 mV (offset bench, 30 samples at tt), against 3.5 mV in the sign-off run of the previous design, so the mirror kept its area. With the lvt second stage the stability bench reads 68.7, 64.4, 64.4 and 64.5 deg, with the supply current at tt unchanged (43.4 uA in the stability deck, about 14.8 uA of it in each opamp_sk). At tt the 30 mismatch samples read 67.0 to 70.7 deg, and `make stability-mismatch` (574 s with -j 2) reads the lowest of 30 samples at 60.8 deg at slow_cold and 63.3 deg at fast_hot (doc/stability_mismatch_record.md). The offset bench reads -11.4 to +7.5 mV (mean and 3 sigma of 30 samples at tt), against -12.3 to +8.7 mV before. The noise bench reads 52.8, 47.8, 56.0 and 56.4 uV at the four corners, against 53.2, 48.4, 56.2 and 56.7 uV before.

**Bias currents apart between the paths.** The previous diode (w=4 l=2) and sources ran at a gm/Id of 14 at tt and 17 at slow_cold. A scratch deck with two opamp_sk followers fed 1 uA each from separate sources read their tail currents 5.06 % apart at 1 sigma and their output stages 4.23 % (30 samples at tt through `signoff sim --samples`, schematic). XMPB, XMP5 and XMP7 are now w=6, 20.3 and 69.5 at l=12, at a gm/Id near 8, and the same deck reads 1.22 % (tail) and 1.20 % (output stage) at tt and 1.40 and 1.38 % at slow_cold over 30 samples. The 30-sample sigma is itself uncertain by about 13 %, and 200 samples at tt read 0.96 and 0.89 %, close to the 0.89 and 0.81 % that the kit's 5.86 mV um gives for these areas. The diode now takes 1.36 V at slow_cold, which leaves ib_sk at 0.26 V against 0.39 V before, still above the 0.14 V of Vdsat of the pga_bias output. XMP5 keeps 0.21 V of Vsd against 0.18 V of Vdsat with the input at vcm + 0.2 V at slow_cold, and the follower's error moves by 0.004 mV from 0.735 to 0.785 V in a scratch DC sweep of the final op-amp.

**Supply rejection at the low end of the band.** `make psrr` reads its lowest rejection from 18 to 470 kHz at 18 kHz at every corner, 26.6, 28.3, 24.6 and 24.2 dB at tt, slow_cold, fast_hot and fast_low, short of the 30 dB aimed at, while 470 kHz reads 36.7, 40.1, 33.7 and 33.0 dB. A scratch copy of the psrr deck with each block on its own supply puts the divider of pga_vcm first at 18 kHz (26.4 dB, every other path above 59 dB there). vcm is 0.361 of vdd by design, its 110 us filter passes the ripple that is left at 18 kHz, and stage 1 raises the ripple at its + input by its noise gain of 9 against a source that does not follow vdd. Rejection at 18 kHz therefore needs more filtering of vcm, in pga_vcm or in stage 1's vcm filter, and neither was changed here. At 470 kHz stage 1 and gain_ctrl's supply set the figure (37.3 and 39.7 dB at tt).

**Miller fault against the new op-amp.** tests/faults/sk_miller_missing.patch was made again against the new opamp_sk. On a patched copy, `make sim BENCH=stability CORNER=tt` reads pm_sk at -8.6 deg, so the pm_sk row still catches it.

## Sign-off of the I and Q paths

**Noise read on a transient operating point again.** The first sign-off run with gain_ctrl on the extracted cells read 19332 uV of input noise at fast_hot and 9152 uV at fast_low, and the model row, whose fit takes the noise deck, read 1.33 and 0.68 dB there. The deck's own `op` converged with dynamic gmin stepping, but the second operating-point solve that .noise makes failed its gmin and source stepping and fell back on a transient operating point. Raising itl1 to 5000, gminsteps and srcsteps to 100, or noopiter did not help, while gmin of 1e-10 S or rshunt of 1 Gohm did (scratch copies of the deck at fast_hot, stage 1 extracted). The deck now sets gmin=1e-10, which reads 52.7, 47.7, 56.0 and 56.3 uV at the four corners in the next sign-off run, within 0.01 uV of the earlier tt and slow_cold figures.

**Interferer record stopped at slow_cold.** `make interferer` on the current design ran its whole sweep, but the bench's settling check voided the runs at 700 and 800 mVpp at slow_cold and the picked trim code 1, and the record script stops on a voided run that may lie under a case's 1 dB point, so doc/interferer_record.md was not rewritten. The README and the datasheet give the full scale read from that sweep's run logs, with 600 mVpp or more at slow_cold and code 1. A longer settling time for clipped runs in the interferer bench would let the record decide that case; it was not tried. With pga_sk and pga_vcm drawn, `make interferer` stopped in the same way, on the 700 mVpp run at slow_cold and code 1 alone (0.078 dB of drift over the last four periods, with 600 mVpp at -0.45 dB and 800 mVpp at -1.86 dB), and the README takes that design's figures from the sweep's run logs. A longer transient was not tried this time either.

## pga_sk drawn

pga_sk is drawn by layout/pga_sk.tcl around opamp_sk (layout/opamp_sk.tcl), 147.5 by 177.1 um. The figures here come from `signoff run signoff/pga_sk.toml` unless a scratch copy is named.

**Old cell reloaded by Magic.** A bare Magic run of a layout script in build/layout loads the .mag that an earlier run saved, and paints over it. The DRC of opamp_sk then showed errors of geometry that the script no longer drew. The Makefile rule removes the block's own files before drawing, and so must any run by hand.

**Bias row wells too close.** XMPB, XMP5 and XMP7 each came with their own n-well on vdd, 0.8 to 1 um apart, under the 1.27 um of nwell.2a. One n-well rectangle now joins the three.

**XMP7 fingers off the grid.** Four fingers of 17.375 um put the gate pads on half of the 5 nm grid, which left metal1 notches under 0.14 um. The fingers are 17.38 um, and the schematic's XMP7 is w=69.52 to match.

**Bottom plate vias near the next column.** The vias that take each row's bottom plates down to metal2 sat 0.72 um from the caps of the next column, under the 1.34 um of capm.11. They moved to keep 1.34 um on both sides.

**Switch vias against the guard ring.** On the 0.15 um switches, a strip's via steps 0.12 um outward to clear the other strip, which left 0.135 um to the guard ring's metal1. The step is 0.1 um.

**Bit 2 switch drawn at half width.** LVS read XTP1B2 as 6 um against 12 um in the schematic, because the layout's table held the per-finger width. The table now holds 12 um, drawn as two fingers of 6 um.

The drawn block passes DRC, LVS (53 devices and 9 ports) and the LEF check. With tests/faults/sk_miller_missing.patch applied to a scratch copy, LVS still matches and sk_loop reads -7.4 deg at tt. After C1 and C2 were resized on the extraction (below) and the guard rings tied in metal, sk_loop reads 69.95, 70.56, 64.90 and 65.05 deg at tt, slow_cold, fast_hot and fast_low, lowest at trim code 7 at every corner, with 900.9 fF of wiring.

**Guard rings on the substrate only.** The resistor row's guard ring, the nine NMOS rings of the trim switch bank and inverters, and the ring of opamp_sk's nulling resistor reached vss only through the substrate, which LVS accepts because Magic joins every p-tap through it. Each ring now has a metal path to vss. The extraction's device lines did not change, and fb gained 0.45 fF.

## pga_vcm drawn

The figures in this section come from `signoff run signoff/pga_vcm.toml` on the drawn block, extracted with capacitance only, unless a scratch deck is named.

**Metal1 enclosure of the drop vias.** ota_vcm's contact strips run straight down in metal1 to the metal2 buses below each row, with the gate contacts on top only. Magic's full rules first read 364 errors (via.4a and via.5a), because each 0.23 um drop ended flush with its 0.26 by 0.4 um via1 and was narrower than it. Each drop now ends in a metal1 pad of 0.26 by 0.5 um around its via, and ota_vcm reads no errors.

**Diode tie beside a single gate.** The cascode bias diode XMbt is a single finger, so the metal1 that ties its drain strip to the gate bar came 0.05 um from the bar's end (met1.2). The bar is now widened over the strip. A bus that started right of the guard ring's drop via left that via without metal2 enclosure (met2.5), and every bus now starts at the ring.

**No dummy between two nets.** A dummy finger is dropped by LVS only when its gate, source and drain are all on one net, so a dummy between two drain strips would count as a device. The PMOS mirror row is therefore six 1 um fingers (XMs1, XMd, XMd, XMt, XMt, XMs2) with the single-finger XMs1 and XMs2 at its ends, and XMb stands apart. The input pair's end dummies sit on tail on both sides.

**Rf a little higher than one long bar.** Rf is 36 units of l=74.79 in series, sized on the generator's 194.8 ohm of terminals a unit. The kit's model counts more for each unit's ends, so a scratch deck at tt reads 2.714 Mohm for the 36 units against 2.687 Mohm for one l=2700 bar, which puts the filter's time constant 1 % higher. It was left so, because the filter only has to be slow.

The drawn block passes DRC, LVS and the LEF check, and vcm_loop reads 102.2, 100.7, 104.3 and 104.6 deg at tt, slow_cold, fast_hot and fast_low, with 2848.6 fF of wiring. A scratch run of the same bench on the schematic read 102.6 deg at tt and 100.8 deg at slow_cold, so the extraction costs under 0.5 deg. The taps read 0.500, 0.625, 0.675 and 0.800 V at tt (trip_lo, low_lo, low_hi and trip_hi), against vcm at 0.650 V.

## Rin in four units

With pga_sk and pga_vcm drawn, the 30 samples of iq_ac at tt read the I/Q gain mismatch at 100 kHz at 0.110 dB at 3 sigma, over its 0.1 dB, where the design before read 0.067 dB. The same design read 0.107 and 0.094 dB at `--seed 2` and `--seed 3`. The extracted blocks add devices to the netlist, which changes the draw that each of stage 1's devices takes, and the three draws put the spread near 0.1 dB, so the earlier 0.067 dB was a lucky draw of the same design. One path's gain read 0.0217 dB at 1 sigma, and almost all of it came from Rin, one bar of 0.35 by 200 um that matches to about 0.25 % at 1 sigma (the kit's 2.06 % um for res_high_po), against 0.085 % for the eight Rf units of leg 0 together.

Rin is drawn as four units of the l=200 bar, in two strings of two that are placed in parallel (XRIN1 and XRIN2, XRIN3 and XRIN4). The network keeps the single bar's 200 kohm, end resistance included, and halves its mismatch, from about 0.25 % to 0.125 % at 1 sigma. The units take bars 1 to 4 of the Rin row in the order A B B A, between the row's two dummies, so both strings have their centroid in the middle of the row. The row now holds six bars and is centred 0.7 um lower than before, so it still clears the Rf row and the block keeps its extent.

A string of two straight bars has both its ends on one side. Each string therefore turns on the left, on metal2 jumpers, and both cin and sum reach the row on the right. sum leaves bars 1 and 2 on short metal1 runs to its existing hub track. cin still rises to the Cin bus at the left end of the row, because the metal4 tracks leave only that end clear, and it crosses the row on metal1 along the top guard ring before it drops onto bars 3 and 4.

No check failed during the change. DRC, LVS and the planted fault passed on the first run, and both fault patches still applied unchanged (cf_via_missing at an offset of 17 lines). Their hunk headers were rewritten later, when the layout scripts' shared drawing procs moved to layout/draw.tcl, which left every GDS and LEF identical (strmxor and diff).

The figures below come from `signoff run signoff/pga_stage1.toml`, `signoff extract signoff/pga_stage1.toml pga_stage1` (the sum of the capacitors that touch each net) and `signoff sim signoff/knitpga.toml ac stability --corner tt --samples 0`.

| Figure | One bar | Four units |
|---|---|---|
| Extent | 260 x 293.6 um | 260 x 293.6 um |
| Area | 76336 um2 | 76336 um2 |
| LVS | 130 devices, 13 ports | 133 devices, 13 ports |
| Wiring capacitance on sum | 79.34 fF | 79.36 fF |
| Wiring capacitance on cin | 1942.50 fF | 1969.57 fF |
| Wiring capacitance on fb | 237.64 fF | 237.69 fF |
| stage1_loop pm_deg at tt, slow_cold, fast_hot, fast_low | 86.63, 92.76, 77.10, 77.96 | 86.48, 92.60, 77.00, 77.86 |
| Chain gain_100k_db at tt | 17.998 | 17.988 |
| Chain f_low_khz and f_high_khz at tt | 17.846, 460.74 | 17.829, 460.81 |
| Chain pm_stage1, pm_sk, pm_vcm at tt | 86.52, 69.96, 95.72 deg | 86.38, 69.96, 95.72 deg |

The small shifts come from capacitance to vss, not from the resistance. Every unit carries the kit model's own body capacitance, about 14 fF at each end at tt, so cin and sum each gain one unit end, and the cin crossing adds 24 fF of wiring to vss. Against the 42 pF of Cin the added load on cin lowers the gain by 0.01 dB in every path alike. The added unit end on sum costs the stage's loop 0.1 to 0.16 deg.

With Rin in four units, the 30 samples of iq_ac at tt read the I/Q gain mismatch at 0.045 dB at 100 kHz and 0.073 dB at 470 kHz at 3 sigma, so both gain rows are met and iq_gain_mismatch_470k has left signoff/pending. The phase mismatch at 470 kHz reads 1.12 deg and stays there, because Rin sits outside the low-pass poles (`signoff sim signoff/knitpga.toml iq_ac --corner tt`, three blocks extracted).

## Chain with three blocks drawn

**Sallen-Key pair moved by the drawn wiring.** With pga_sk's extraction in the chain, the upper corner fell from 461 to 417 kHz at tt, from 384 to 351 kHz at slow_cold and from 571 to 511 kHz at fast_hot (`signoff sim signoff/knitpga.toml ac --corner tt,slow_cold,fast_hot,fast_low`), 1 kHz from the window's lower edge. A scratch deck of pga_sk alone at tt and trim code 3, driven from an ideal source into 2 pF, put the pair at 396 kHz with a Q of 0.94, against 433 kHz and 0.99 for the schematic with its estimated wire loads. The extraction adds 55 fF across C1 (n1 to fb), 46 fF from n1 to vss, 29 fF from n2 to vss and about 30 fF on the trim units' bottom plates, where the schematic had counted 15 fF at each of n1 and n2. Capacitance from n1 to vss lowers Q as well as the pair frequency. C1's four fixed units went from 11.8 to 11.45 um and C2's fixed unit from 11.58 to 10.07 um, sized in the scratch deck to 432.8 kHz and a Q of 0.989, and the chain's upper corner came back to 460.7, 387.7, 563.6 and 561.4 kHz at the four corners, centred in log about 467 kHz. The trim units were not changed. Because the wiring at n1 stays when the trim units switch out, Q now reads 0.92 at trim code 0 and 1.03 at code 7 in the scratch deck, against 0.97 and 1.01 before.

**Sallen-Key op-amp current lower as drawn.** The sign-off run with the three blocks extracted read the power at 77.6 uW at tt against 80.7 uW before (-3.8 %), and pga_iq at 144.3 against 150.2 uW. `signoff sim signoff/knitpga.toml power --corner tt --schematic` still read 80.6 uW. A scratch operating-point deck of pga_sk alone put the difference in opamp_sk's bias: 14.8 uA on the schematic and 13.3 uA on the extraction. The drawn diode, tail and output sources are fingers of 3, 10.15 and 17.38 um, which the kit's models take from other width bins than the schematic's single devices of 6, 20.3 and 69.5 um, so the sources give about 11 % less than their width ratios (tail 2.8 uA and output stage 9.4 uA at tt). The same deck with the schematic's three devices split into the drawn fingers read 13.3 uA too. The schematic now names those fingers, so it and the extraction agree, and nothing else was changed, because every row holds with the lower current (THD -65.0 dB or lower). The lower current also moved the Sallen-Key margin, which rose from 64.5 to 70.6 deg at slow_cold and from 68.7 to 70.0 deg at tt in the sign-off run, and stayed near 65 deg at fast_hot. sk_loop on the schematic at trim code 7 read 65.3, 70.0 and 66.1 deg at slow_cold, tt and fast_hot with the single devices and 72.1, 72.2 and 66.8 deg with the fingers, because the crossover falls from 11.8 to 9.5 MHz at slow_cold. The extraction takes about 2 deg of that back (`signoff sim signoff/pga_sk.toml sk_loop --schematic`).

**Model placement after the drawing.** The model bench's fit at tt and trim code 3 in the sign-off run now reads the pair at 466.7 kHz with a Q of 1.053 and the real poles 9.2 to 12.8 % below it, against 459.8 kHz, 1.008 and 3.1 % before pga_sk and pga_vcm were drawn. The chain's response did not move in the band. The ac bench at tt on the design before (a scratch worktree at that commit) and on the current design differ by 0.04 dB or less up to 600 kHz, and by 0.11 dB at 1 MHz and 0.50 dB at 2 MHz, where the drawn blocks roll off faster. The fit weights the magnitude up to 3 MHz, so it takes that roll-off into the placement. The model row reads 0.036 to 0.070 dB and stays met.

**Extraction record read the wrong summary.** The first `make extraction-record` ran both netlists to the end, and then its record script stopped, because a run over four corners prints one summary line a row (the worst corner and the range), not a line for each corner. scripts/record_extraction.py now reads each run's spec/values.csv, which holds every row at every corner, and stops on a missing, repeated or non-numeric value. The record was written from the same two runs.

## pga_det

Figures in this section come from the schematic of pga_det. Those that name a bench come from that bench run with `signoff sim`, and the others from scratch decks, run with ngspice or `signoff sim` while the block was designed and not kept. The scratch decks drove one comparator or the whole cell from ideal thresholds through 400 kohm, about a tap's own resistance, unless pga_vcm is named.

**Offset from the reset switches.** The first comparator had a clocked PMOS tail, as a StrongARM latch does, and a 196 um2 lvt pair. Its offset read 2.35 mV at 1 sigma over 30 samples at tt, twice what the pair's area gives. Each falling edge turned the pair on, and the pair's channel drew its charge partly from its drains, which fell to -0.4 V, so the reset switches conducted from vss during the first 40 ns of every decision and their mismatch became offset. A lvt PMOS cascode (w=2, l=0.5, gate on vss) between each pair drain and its latch node keeps that charge off the latch nodes, and the spread fell to 1.21 mV.

**Kickback from a clocked tail.** With the cascodes in place, the tail still switched, and the pair's channel charge still formed at every falling edge. The cascodes' sources swung to -1.5 V, and a threshold behind 20 pF moved by 2.0 mV peak to peak at fast_hot. The tail is now four long PMOS in series with their gates on vss, which pass a steady 100 to 300 nA, so nothing at the pair changes at the clock edges. At 20 pF the threshold then moved by under 1 mV peak to peak, and by 0.15 mV or less at the decision. The latches draw a static current, so pga_det takes about 0.8 uA at tt instead of switching current alone.

**Hysteresis from the SR latch.** The first SR latch was set and cleared by NMOS devices whose gates sat on the two latch nodes. With their sources on the opposite latch node, the device whose drain was low conducted from that latch node, and the trip point moved by 2 mV with the last decision at tt. With their sources on vss, the devices' gate capacitance still depended on their drains, which hold the last state, and the output dithered over 1 mV about the trip point on a slow ramp with an ideal threshold. The latch nodes now drive only the gates of two domino stages, whose outputs are precharged high while clk is high, so every decision starts from the same state. On the same ramp the comparator changed once, 0.09 mV from its threshold.

**Latch offset.** The regenerative latch's mismatch reaches the input divided by about 7, found by adding 10 mV in series with one latch gate. A lvt latch of w=1, l=1 gave 1.15 mV of input offset at 1 sigma, as much as the pair. The latch is now nfet_01v8, which has a third less mismatch for its area, at w=1.5 and l=1.5 (about 0.45 mV by the same factor), and the pair went from 196 to 320 um2 (0.86 mV). The det bench's 30 samples at tt, which also hold the divider's mismatch of about 0.7 mV at 1 sigma, read sigmas of 1.02 to 1.35 mV and put every trip point within -4.31 to +3.95 mV at 3 sigma about the mean (`signoff sim signoff/knitpga.toml det --corner tt --samples 30`).

**Kickback from comparators far from their threshold.** When a comparator's input sits well above its threshold, the threshold's device wins, stops conducting and leaves the whole tail current to the input device, so the tail climbs by the difference for the rest of the period and the threshold's device fills with channel charge. With the pair at w=18 and l=18, two pga_det on pga_vcm-like taps with their inputs at vcm held trip_lo 0.70 mV low at the decisions at tt. The channel charge grows with the square of l, so the pair is now w=80 and l=4, which gives 0.25 mV there. At fast_hot the same climb still moved trip_lo by 1.25 mV within 300 ns of the falling edge with 20 pF, and each threshold now has 31 pF (17 units), which brings it to 0.82 mV. An early reset of the latch nodes once either domino stage had fallen held every threshold within 0.2 mV, but its domino node stalled halfway when the latch nodes were reset, and pga_det drew 6 uA at fast_hot, so it was left out.

**Latches flipped by the time step.** The det bench with steps of up to 50 ns gave trip errors near -24 mV, because an SR latch flipped within one step with nothing driving it, and fell back at the next decision. With steps of 25 ns or less the bench gives the same trip points as with 10 ns steps. The SR latch nodes and the domino nodes also carry 1 fF of wiring each.

**Load on out.** The four input devices load out with 1.8 to 2.5 pF at vcm (ac in a scratch deck at tt, fast_hot and slow_cold, with clk held high or low), about as much as the 2 pF output load again. A scratch copy of the stability bench with one pga_det on out, clk held low, read the Sallen-Key margin at 59.7, 62.1, 56.2 and 55.6 deg at tt, slow_cold, fast_hot and fast_low, against 70.0, 70.6, 64.9 and 65.1 deg without it. With both pga_det in pga_iq, iq_ac at tt read 17.990 dB, 17.90 and 462.81 kHz, 38.21 dB at 2 MHz and -124.6 dB of crosstalk, against 17.988 dB, 17.83 and 460.81 kHz, 38.56 dB and -125.9 dB for a scratch copy of pga_iq without them.

**Function bench slower.** With both pga_det in pga_iq, the function bench took 29 min 56 s at tt on one core, with other runs sharing the machine, where the README gives 821 s. The clock edges and decisions of eight comparators hold the time step down through the whole transient.

## Gain-control loop, first netlist

**Enables at a wrong level at two corners.** A first gain_ctrl with the loop (windows of four clock periods, agc_en and agc_hold in the pins' synchroniser) mapped to 100 cells with 37 flops, against 37 cells with 21 flops for the pins alone. In the function bench of a full `signoff run`, with its flag inputs held low, agc_en low and the later gain codes held for 30 us each in a shortened copy of the bench, tt passed with the figures of the old logic, but the enable check voided slow_cold and fast_hot: at slow_cold trim_on2 read high for about 2 us after the gain pins changed at 60.2 and 120.2 us, and at fast_hot leg_on2 rose two edges early after the change at 120.2 us. The pins' code is never meant to reach trim_on2, so this is a race inside the mapped cells, of the kind met before with slow clock edges (Logic as simulated), and its cause was not found. That gain_ctrl was not taken into the design, and the loop stays unbuilt until the mapped netlist passes the function bench at every corner.

**Transients twice as long.** The same gain_ctrl doubled the transistors that every transient of pga_top and pga_iq simulates (1554 against 789), and the function bench at tt took 1443 s on one core against 638 s, with the power bench at 262 against 109 s. Every bench that runs the logic in transient slows by about as much.
