# knitpga

knitpga is the baseband channel filter and programmable-gain amplifier of one I or Q path of a Bluetooth Low Energy back-channel (wake-up) receiver on SKY130. It is a third-order Butterworth low-pass at 470 kHz with an 18 kHz high-pass, and its gain is 0, 6, 12 or 18 dB. A three-bit corner trim moves the low-pass corner to correct for the resistor and capacitor spread. It runs from 1.62 to 1.98 V over -40 to 85 C and draws 77.6 uW at typical (power bench of the sign-off run below, with the three drawn blocks extracted). pga_iq, the I and Q paths with their shared bias, common mode and logic, draws 144.3 uW (iq_power bench of the same run).

The user guide, with the pins, gain and trim codes, results, plots and the reasons for each design choice, is [doc/datasheet.md](doc/datasheet.md).

The chain has two op-amp stages. The first is an inverting amplifier whose input branch (Rin in series with Cin) sets the high-pass and whose feedback (Rf in parallel with Cf) sets both the gain and the real pole. A unity-gain Sallen-Key stage with a Q of 1 adds the complex pole pair at the same frequency. The gain legs switch matched Rf and Cf units together at the summing node, and every code's real pole sits at the pair, so the response keeps its shape. The trim scales every low-pass capacitor (each Cf leg, C1 and C2) by 0.70 + 0.10 t for code t, so the poles move together and only the corner moves. Reset selects trim code 3, the default capacitance.

```
 inp --(10 kohm source)--> pga_stage1 ------------------> pga_sk ----------------> out (2 pF)
                           Cin + Rin, opamp_s1,            R1, R2, C1, C2 with
                           Rf || Cf legs with trim units,  trim units, opamp_sk
                           vcm RC                          as follower
                              ^ leg_on[2:0]  ^ trim_on[2:0]  ^      ^ vcm
 gain[1:0], trim[2:0],        |              |               |      |
 clk, rst_n ------------> gain_ctrl ---------+---------------+      |
 vdd --> pga_vcm: divider, RC filter, ota_vcm ----------------------+--> vcm
 ibias (1 uA) --> pga_bias --> 2 uA to opamp_s1, 1 uA to opamp_sk and ota_vcm
```

## Results

Every figure below comes from `signoff run signoff/knitpga.toml` in one run of `.ci/run` from a fresh clone, with the three blocks that carry the signal and its reference drawn and extracted with capacitance only: pga_stage1 (with opamp_s1), pga_sk (with opamp_sk) and pga_vcm (with ota_vcm). pga_bias is simulated from its schematic (transistors with junction areas), and gain_ctrl as the kit's standard cells extracted from their layouts. Gain is measured from the source EMF at the 18 dB code and the reset trim code 3. Every row runs on pga_top, the one-path chain, except the two function rows, which run the whole pga_iq.

| row | limit | tt | slow_cold | fast_hot | fast_low | status |
| --- | --- | --- | --- | --- | --- | --- |
| gain at 100 kHz (dB) | 17 to 19 | 17.99 | 18.08 | 17.86 | 17.85 | met |
| lower -3 dB corner (kHz) | 12 to 26 | 17.8 | 15.1 | 21.7 | 21.6 | met |
| upper -3 dB corner (kHz) | 350 to 620 | 461 | 388 | 564 | 561 | met |
| attenuation at 2 MHz (dB) | 25 or more | 38.6 | 43.3 | 33.1 | 33.2 | met |
| input noise, 18 to 470 kHz, from .noise (uV rms) | 100 or less | 52.9 | 48.0 | 56.2 | 56.5 | met |
| THD, 50 kHz at 400 mVpp out (dB) | -40 or less | -73.2 | -74.5 | -68.6 | -65.0 | met |
| power (uW) | 180 or less (100 stretch) | 77.6 |  |  |  | met |
| gain error over the four codes, whole pga_iq in transient, worst of both paths (dB) | 1 or less | 0.08 | 0.07 | 0.20 | 0.21 | met |
| stage 1 phase margin, lowest of four gain codes and trim codes 0, 3 and 7 (deg) | 50 or more | 86.4 | 92.5 | 76.9 | 77.8 | met |
| Sallen-Key phase margin, lowest of trim codes 0, 3 and 7 (deg) | 50 or more | 70.0 | 70.6 | 64.9 | 65.1 | met |
| vcm buffer phase margin (deg) | 50 or more | 95.7 | 95.0 | 96.7 | 96.9 | met |
| stage 1 phase margin, lowest of 30 mismatch samples (deg) | 50 or more | 85.7 | | | | met |
| Sallen-Key phase margin, lowest of 30 mismatch samples (deg) | 50 or more | 68.2 | | | | met |
| vcm buffer phase margin, lowest of 30 mismatch samples (deg) | 50 or more | 95.4 | | | | met |
| output offset against vcm, mean and 3 sigma of 30 samples (mV) | 15 or less (stretch) | -10.7 to +7.8 | | | | met |
| model gain at 100 kHz against the transistors, worst of four codes (dB) | 0.5 or less | 0.056 | 0.036 | 0.069 | 0.070 | met |
| logic bench failures, reset test unknowns | 0 | 0, 0 | | | | met |
| flow setup and hold slack (ns), route violations | 0 or more, 0 | 976.06 and 0.108, 0 | | | | met |

The mismatch rows run at tt only, and so do the logic and flow rows, which have no transistor corner. The model row compares the real-number model, with its parameters fitted to the transistors at that corner by the same bench, against the transistors' own 100 kHz gain. signoff/knitpga.toml ends SIGNOFF OPEN, because its I/Q phase mismatch row at 470 kHz (below) is unmet and listed in signoff/pending. signoff/pga_stage1.toml, signoff/pga_sk.toml and signoff/pga_vcm.toml each end SIGNOFF PASS (Drawn blocks, below). Every planted fault is caught. `signoff/pending`, which CI prints, also lists the untrimmed upper corner at three crossings that are not corners of the specification. In one run of `.ci/run` from a fresh clone on 8 cores with the machine otherwise idle, the knitpga sign-off took 1322 s with its five faults, pga_stage1's 55 s, pga_sk's 22 s and pga_vcm's 48 s, and the whole job 25 min 32 s. A second run from a fresh clone, after the documents and the layout scripts' shared procs, took 26 min 54 s with the same figures. The function bench is the longest. In that run it took 821 s at tt for both paths of pga_iq, with the other benches running beside it, and the thd bench 525 s. The drawn blocks' own benches take 3 s (sk_loop) and 2 s (vcm_loop) a corner.

The extracted and schematic figures of the chain are set side by side in the datasheet (Extracted and schematic figures) and in doc/extraction_record.md, from `make extraction-record`, which runs the ac, noise, thd, power and stability benches at the four corners twice, once with `--schematic` (1916 s with three cores while other records shared the machine). The capacitors of stage 1 and of pga_sk were sized on the extracted blocks, whose wiring adds to every low-pass time constant, so the schematic alone peaks by about 1 dB near 300 kHz at tt and reads the upper corner at 547 kHz against 461 kHz extracted. Both -3 dB corners are taken from the peak, so on the schematic alone they miss their limits at fast_hot and fast_low (683 and 681 kHz, 30.1 and 30.0 kHz), which is why the rows are judged on the extraction. Its stage-1 margin reads 10 to 16 deg higher, because the drawn block adds capacitance at the summing node and the output. Noise and power move by 2 % or less, and THD by 2 dB or less.

With every code's real pole at the pair, the upper corner hardly moves with the gain code. `make codes` records it with the three blocks extracted:

| gain code | tt (kHz) | slow_cold (kHz) | fast_hot (kHz) | fast_low (kHz) |
| --- | --- | --- | --- | --- |
| 3 (18 dB) | 461 | 388 | 564 | 561 |
| 2 (12 dB) | 459 | 385 | 563 | 562 |
| 1 (6 dB) | 458 | 383 | 563 | 562 |
| 0 (0 dB) | 461 | 385 | 569 | 568 |

![Frequency response at 18 dB](doc/response.png)

## I and Q channels

pga_iq (cells/pga_iq.spice) is knitpga as a receiver instantiates it: an I path and a Q path, each a pga_stage1 followed by a pga_sk, with one pga_bias, one pga_vcm and one gain_ctrl between them. Both paths take the same leg_on and trim_on, so their gains and corners move together, and their match rests on the matching of their resistor and capacitor units and of their op-amps' bias currents. pga_bias has a separate output device for each amplifier, and each op-amp's bias diode and tail are long devices in strong inversion, so the current of one path's op-amps matches the other's within about 1.2 % at 1 sigma (scratch mismatch decks, doc/design_notes.md).

```
 inp_i --(10 kohm)--> pga_stage1 --> pga_sk --> out_i (2 pF)
 inp_q --(10 kohm)--> pga_stage1 --> pga_sk --> out_q (2 pF)
                          ^ leg_on[2:0], trim_on[2:0], vcm and bias, shared
 gain[1:0], trim[2:0], clk, rst_n --> gain_ctrl
 vdd --> pga_vcm --> vcm
 ibias (1 uA) --> pga_bias --> opamp_s1 and opamp_sk of each path, ota_vcm
```

These rows are the project's own, in signoff/knitpga.toml, from the same sign-off run with the three drawn blocks extracted in both paths. The iq_ac bench drives both inputs through 10 kohm, loads both outputs with 2 pF, and feeds the supply through 2 ohm and 2 nH, about 2 mm of bond wire with its pad and the shared rail. The mismatch figures are I minus Q.

| row | limit | tt | slow_cold | fast_hot | fast_low | status |
| --- | --- | --- | --- | --- | --- | --- |
| gain at 100 kHz, each path (dB) | 17 to 19 | 17.99 | 18.08 | 17.86 | 17.85 | met |
| lower -3 dB corner, each path (kHz) | 12 to 26 | 17.8 | 15.1 | 21.7 | 21.6 | met |
| upper -3 dB corner, each path (kHz) | 350 to 620 | 461 | 388 | 564 | 561 | met |
| attenuation at 2 MHz, each path (dB) | 25 or more | 38.6 | 43.3 | 33.1 | 33.2 | met |
| crosstalk at 100 kHz, out_q against out_i and the other way, worse of the two (dB) | -60 or less | -125.9 | -128.6 | -118.8 | -118.5 | met |
| phase of out_q against out_i, function bench, farthest from 90 over the four codes (deg) | 88 to 92 | 90.02 | 90.04 | 90.01 | 90.01 | met |
| I/Q gain mismatch at 100 kHz, mean and 3 sigma of 30 samples (dB) | 0.1 or less | -0.045 to +0.042 | | | | met |
| I/Q phase mismatch at 100 kHz, mean and 3 sigma of 30 samples (deg) | 0.5 or less | -0.15 to +0.15 | | | | met |
| I/Q gain mismatch at 470 kHz, mean and 3 sigma of 30 samples (dB) | 0.1 or less | -0.073 to +0.070 | | | | met |
| I/Q phase mismatch at 470 kHz, mean and 3 sigma of 30 samples (deg) | 0.5 or less | -1.11 to +1.12 | | | | missed, pending |
| power of pga_iq, clock running, reference included (uW) | 180 or less (155 stretch) | 144.3 | | | | met |

Each path reads exactly as pga_top does at every corner, because the two paths are the same netlist and share their bias and common mode. The I/Q phase mismatch at 470 kHz misses its target after four recorded attempts (1.54, 1.56, 1.03 and 1.12 deg at 3 sigma, signoff/pending). The resistor and capacitor units alone give 0.207 deg at 1 sigma there, most of it from the 400 kohm bars of pga_sk and the small Cf and C2 units, so the target needs larger units at the same values. The transistors give the rest, about 0.25 deg, more than the op-amps' bias currents alone account for. The gain mismatch rows are met since stage 1's Rin was drawn as four units, two strings of two in parallel, which halves the mismatch of the one resistor that set most of it (doc/design_notes.md, Rin in four units).

## Level detector

pga_det (cells/pga_det.spice) is the level detector of the gain-control loop, one for each path. It holds four clocked comparators, each comparing the path's output with one of pga_vcm's threshold taps (vcm plus or minus vtrip at 32 and 20 of 72, vcm plus or minus vlow at 27 and 25 of 72), each with an SR latch behind it whose output sits at a rail. The comparators decide on the falling edge of clk and hold their outputs to the next one, so the logic can read them on the rising edge with no synchroniser. The thresholds follow the supply:

| threshold | divider tap | 1.62 V | 1.8 V | 1.98 V |
| --- | --- | --- | --- | --- |
| vcm + vtrip (trip_hi) | 32 of 72 | 0.720 | 0.800 | 0.880 |
| vcm + vlow (low_hi) | 27 of 72 | 0.608 | 0.675 | 0.743 |
| vcm - vlow (low_lo) | 25 of 72 | 0.563 | 0.625 | 0.688 |
| vcm - vtrip (trip_lo) | 20 of 72 | 0.450 | 0.500 | 0.550 |

Each input pair is pfet_01v8_lvt of w=80 l=4 (320 um2 a device, 0.86 mV of offset at 1 sigma for the pair), because at ss, 1.62 V, -40 C an NMOS pair at the lowest threshold cannot decide within half a period. The pair runs from a tail of four long PMOS in series that never switches, with cascodes between the pair and a regenerative latch that is held in reset while clk is high. A StrongARM latch with a clocked tail was tried first and left out, because its switching tail drew the pair's channel charge at every edge, which doubled the offset and moved a threshold behind 20 pF by 2 mV (doc/design_notes.md, pga_det). Each threshold is decoupled by 17 MIM units of 30 by 30 um (31 pF) inside pga_det, because a tap's own resistance is hundreds of kohm.

The det bench (benches/det.sp) feeds pga_vcm's taps, with pga_vcm extracted, into four pga_det on their schematic and ramps each input by 0.5 mV a clock period over 25 mV either side of its threshold. A trip point is the ramp's level at the falling edge whose decision first changes the output, and its error is taken against the tap's ideal fraction of the bench's own vdd. These rows are the project's own (signoff/knitpga.toml):

| row | limit | tt | slow_cold | fast_hot | fast_low |
| --- | --- | --- | --- | --- | --- |
| trip point of the trip_hi comparator against 32/72 vdd (mV) | -5 to 5 | 0.0 | 0.0 | -0.5 | 0.0 |
| trip point of the trip_lo comparator against 20/72 vdd (mV) | -5 to 5 | 0.0 | 0.0 | -0.5 | 0.0 |
| trip point of the low_hi comparator against 27/72 vdd (mV) | -5 to 5 | 0.0 | 0.0 | -0.5 | 0.0 |
| trip point of the low_lo comparator against 25/72 vdd (mV) | -5 to 5 | 0.0 | 0.0 | -0.5 | 0.0 |
| trip_hi, mean and 3 sigma of 30 mismatch samples (mV) | -5 to 5 | -2.96 to +3.16 | | | |
| trip_lo, mean and 3 sigma of 30 mismatch samples (mV) | -5 to 5 | -4.12 to +3.95 | | | |
| low_hi, mean and 3 sigma of 30 mismatch samples (mV) | -5 to 5 | -4.22 to +3.31 | | | |
| low_lo, mean and 3 sigma of 30 mismatch samples (mV) | -5 to 5 | -4.31 to +3.27 | | | |

Every row is met. The trip points at the corners sit on the ramp's 0.5 mV steps. The mismatch samples include the divider's own mismatch, about 0.7 mV at 1 sigma, and three of the four sit within 0.7 mV of the limit. These figures come from `signoff sim signoff/knitpga.toml det` on a fresh clone, at the four corners with four cores (200 s in all, about 3 min a corner beside the other runs) and with 30 samples at tt with four cores (976 s, 58.5 core-minutes). The CI times given under Results were measured before the det bench was added, which adds about that much work to each run.

An output changes 102 to 309 ns after the falling edge of clk (fast_hot to slow_cold, inputs within 0.5 mV of a threshold, det bench), well inside the half period before the rising edge on which the loop is to read it. Each comparator draws a steady tail current of about 140 nA, so one pga_det takes about 0.8 uA at tt and 1.5 uA at fast_hot (scratch deck), more than the 0.3 uA of switching current budgeted for it. In a scratch deck with two pga_det on pga_vcm's taps as in pga_iq, the thresholds at the falling edges sat within 0.4 mV of their ideal taps and moved by at most 0.82 mV in the 300 ns after an edge (fast_hot).

pga_det is not yet placed in pga_iq, and the gain-control loop in gain_ctrl, the agc bench and the I/Q model of the loop are not built (doc/design_notes.md, Gain-control loop, first netlist). Two findings hold the detector back. Its four input pairs load a path's output with 1.8 to 2.5 pF, about as much as the 2 pF load again, which took the Sallen-Key margin from 64.9 to 55.6 deg at fast_low in a scratch copy of the stability bench, and with both detectors in pga_iq the function bench ran past its 30-minute time-out at tt (doc/design_notes.md, pga_det).

## Drawn blocks

Three blocks are drawn in Magic from the kit's device generators, each by two Tcl scripts in layout/ (the op-amp, then the block around it), which `make layout` runs into build/layout. Each script writes the block's GDS and, with `lef write -hide`, its LEF (CLASS BLOCK, the port labels as pins, the rest as one obstruction). Each block has a configuration of its own, which checks DRC in the kit's KLayout deck and in Magic's full rules, LVS in netgen, the LEF, and the block's loop margin extracted at its real load. All three end SIGNOFF PASS.

| block | scripts | size (um) | area (um2) | LVS devices | extracted wiring (fF) | planted fault, caught by |
| --- | --- | --- | --- | --- | --- | --- |
| pga_stage1 | layout/opamp_s1.tcl, layout/pga_stage1.tcl | 260 x 294 | 76336 | 133 | 4509 | cf_via_missing, LVS |
| pga_sk | layout/opamp_sk.tcl, layout/pga_sk.tcl | 148 x 177 | 26124 | 53 | 901 | sk_pair_unit_swapped, LVS |
| pga_vcm | layout/ota_vcm.tcl, layout/pga_vcm.tcl | 270 x 233 | 62806 | 152 | 2849 | low_lo_on_low_hi, LVS |

The loop margins of the extracted blocks at their real loads, from the same CI run (stage 1 lowest of four gain codes and trim codes 0, 3 and 7, the Sallen-Key stage lowest of trim codes 0, 3 and 7):

| bench | row | limit | tt | slow_cold | fast_hot | fast_low |
| --- | --- | --- | --- | --- | --- | --- |
| stage1_loop, pga_stage1 with pga_sk, pga_vcm, pga_bias and the 10 kohm source | pm_stage1_drawn (deg) | 50 or more | 86.5 | 92.6 | 77.0 | 77.9 |
| sk_loop, pga_sk fed by stage 1 and loading out with 2 pF | pm_sk_drawn (deg) | 50 or more | 70.0 | 70.6 | 64.9 | 65.1 |
| vcm_loop, pga_vcm driving the stage-1 vcm filters of both paths | pm_vcm_drawn (deg) | 50 or more | 102.2 | 100.7 | 104.3 | 104.6 |

pga_stage1 holds Cin and the vcm filter as arrays of 29.4 um MIM units, and the 22 Rf units of the four legs in one interleaved row with dummies at both ends. Rin is four units, two strings of two in parallel, in a row of its own in the order A B B A. The Cf array holds eight columns in the leg order 3 2 3 1 0 3 2 3, each with its fixed Cf unit and its three trim units, inside a ring of dummies. opamp_s1's input pair is common-centroid in two rows with dummies, in an n-well of its own tied to the tail, and its bias mirror is one row of fourteen w=4 l=6 fingers.

pga_sk holds R1 and R2 as four straight 99.9 um units each, interleaved A B B A A B B A between two dummies, and C1's four fixed units, C2 and all their trim units in one 7 by 6 MIM array inside a ring of dummies, with the trim switches beside it. opamp_sk's input pair is common-centroid with dummies in an n-well tied to its tail, and its load mirror is drawn side by side.

pga_vcm holds the divider as 72 units in one row between two dummies, ordered so that every group of units below a tap has its centroid at the row's centre, which keeps the tap ratios under a linear gradient. vcm is the tap at 26 of 72 and the four threshold taps for the gain-control loop (trip_lo, low_lo, low_hi and trip_hi at 20, 25, 27 and 32 of 72) are ports, unloaded in pga_iq until pga_det is placed there (Level detector, above). At tt they read 0.500, 0.625, 0.675 and 0.800 V against vcm at 0.650 V. The 3 Mohm filter resistor is 36 straight units, and the 32 pF filter and 20 pF decoupling capacitors are 18 and 12 MIM units in one 8 by 5 array whose end columns are dummies.

`make layout-plot` draws one picture of each block with KLayout.

![pga_stage1 layout](doc/layout_pga_stage1.png)

![pga_sk layout](doc/layout_pga_sk.png)

![pga_vcm layout](doc/layout_pga_vcm.png)

## Corner trim

trim[2:0] selects 0.70 + 0.10 t of the default capacitance of every low-pass capacitor, so code 0 raises the corner and code 7 lowers it. Each trim unit is a MIM capacitor in series with a switch: an NMOS at the summing-node side of each Cf leg, an NMOS to vss for C2, and a transmission gate for C1, whose units see the whole output swing. gain_ctrl samples the trim pins with the gain pins through the same synchroniser and agreement rule, so a new trim code reaches the switches on the fourth clock edge, and reset selects code 3. The op-amps' and the drawn wiring's part of each time constant does not scale, so one step moves the corner by 6 to 12 %, and the picked code brings it within 6 % of 470 kHz. The `trim` bench (signoff/knitpga.toml, no locked row) runs the blocks at 18 dB at all eight codes, picks the code whose upper corner is nearest 470 kHz, and prints the ac figures there. Every locked row is measured at the reset code 3.

The corner at each code at tt, from the trim bench at tt (three blocks extracted, `make interferer`, which runs it first at each corner):

| trim code | 0 | 1 | 2 | 3 (reset) | 4 | 5 | 6 | 7 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| capacitance factor | 0.70 | 0.80 | 0.90 | 1.00 | 1.10 | 1.20 | 1.30 | 1.40 |
| upper -3 dB corner at tt (kHz) | 620.6 | 554.6 | 500.9 | 460.7 | 422.6 | 391.9 | 367.0 | 344.9 |

The code that the trim bench picks, and the upper corner there and at the reset code (three blocks extracted, `make interferer` and `make cross`):

| corner | tt | slow_cold | fast_hot | fast_low | fast_cold | cross_slow | cross_fast | cross_fast_low | slow_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| picked code | 3 | 1 | 5 | 5 | 6 | 7 | 0 | 0 | 0 |
| upper corner there (kHz) | 460.7 | 470.6 | 480.9 | 479.4 | 482.0 | 484.5 | 465.9 | 464.1 | 495.2 |
| upper corner at code 3 (kHz) | 460.7 | 387.7 | 563.5 | 561.3 | 602.4 | 641.1 | 340.6 | 339.6 | 362.9 |

On a chip, measure the upper corner once in production at code 3 and take the code that the steps of the first table bring nearest 470 kHz, or read the code from the second table when the process corner and the temperature are known.

## Corner records

Five make targets record cases that are not rows of the specification. They run the chain with the three drawn blocks extracted and write the tables quoted here, failures included.

`make cross` (doc/cross_record.md, 1303 s with two cores a corner while other records shared the machine) runs the ac, stability, function and trim benches, with no mismatch samples, at five crossings of the specification's ranges that are not its corners. The verdicts are those that `signoff sim` prints against the specification's rows and against the trimmed rows of records/records.toml (RC is the resistor and capacitor corner):

| row | limit | cross_slow (ss, 1.62 V, -40 C, res and cap low) | cross_fast (ff, 1.98 V, 85 C, res and cap high) | cross_fast_low (ff, 1.62 V, 85 C, res and cap high) | fast_cold (ff, 1.62 V, -40 C, res and cap low) | slow_hot (ss, 1.62 V, 85 C, res and cap high) |
| --- | --- | --- | --- | --- | --- | --- |
| upper -3 dB corner at the reset trim code (kHz) | at least 350, at most 620 | 641.3, missed | 340.7, missed | 339.7, missed | 602.4, met | 363.0, met |
| trim code nearest 470 kHz | 0 to 7 | 7 | 0 | 0 | 6 | 0 |
| upper -3 dB corner at the trim code nearest 470 kHz (kHz) | at least 350, at most 620 | 484.5, met | 465.9, met | 464.1, met | 482.0, met | 495.2, met |
| lower -3 dB corner (kHz) | at least 12, at most 26 | 24.47, met | 13.36, met | 13.31, met | 22.95, met | 14.25, met |
| lower -3 dB corner at the trimmed code (kHz) | at least 12, at most 26 | 25.61, met | 13.34, met | 13.29, met | 24.10, met | 14.23, met |
| gain at 100 kHz (dB) | at least 17, at most 19 | 17.75, met | 18.16, met | 18.14, met | 17.80, met | 18.12, met |
| gain at 100 kHz at the trimmed code (dB) | at least 17, at most 19 | 17.80, met | 18.12, met | 18.10, met | 17.86, met | 18.09, met |
| attenuation at 2 MHz (dB) | at least 25 | 29.35, met | 47.36, met | 47.52, met | 31.07, met | 45.49, met |
| attenuation at 2 MHz at the trimmed code (dB) | at least 25 | 36.80, met | 37.82, met | 38.03, met | 36.72, met | 36.05, met |
| stage 1 phase margin, lowest of four codes (deg) | at least 50 | 80.25, met | 90.98, met | 92.09, met | 83.13, met | 88.42, met |
| Sallen-Key phase margin (deg) | at least 50 | 66.21, met | 71.50, met | 71.92, met | 66.31, met | 72.09, met |
| vcm buffer phase margin (deg) | at least 50 | 96.69, met | 95.03, met | 95.17, met | 96.15, met | 95.64, met |
| gain error over the four codes, whole circuit in transient (dB) | at most 1 | 0.3131, met | 0.1391, met | 0.1206, met | 0.2598, met | 0.1053, met |

Untrimmed, the upper corner misses at the three crossings that pair the resistor and capacitor spread against process and temperature, where the RC product is 0.735 and 1.31 times nominal (worked from the kit's corner values, not simulated). At the code that the trim bench picks, every row holds at every crossing. signoff/pending lists the untrimmed miss.

`make interferer` drives the 18 dB code from the 10 kohm source with a 100 kHz wanted tone and a 2 MHz tone 17 dB larger, and sweeps the wanted level from 200 to 1000 mVpp. It runs each corner at the reset trim code 3 and at the code that the trim bench picks there. The full scale with an adjacent-channel interferer is the largest wanted output at which the wanted tone's gain moves by 1 dB or less against the same run without the interferer. For the current design, with the three blocks extracted, the sweep ran to the end in 32 min (one core a corner, with other records beside it), but its record script stopped before writing, because the bench's settling check voided the run at 700 mVpp at slow_cold and the picked code 1 (the output still moved by 0.078 dB over the last four periods), and the script refuses a voided run that may lie under a case's 1 dB point. doc/interferer_record.md therefore still holds the record of an earlier design, before the Sallen-Key and bias changes and before pga_sk and pga_vcm were drawn, and the table below is read from the sweep's own run logs (each run's post.log under build/interferer of that `make interferer` run):

| corner | full scale at code 3 (mVpp) | stage 1 at 400 mVpp, code 3, lowest above vss (mV) | picked code | full scale there (mVpp) | stage 1 at 400 mVpp there, lowest above vss (mV) |
| --- | --- | --- | --- | --- | --- |
| tt | 600 | 90 | 3 | 600 | 90 |
| slow_cold | 700 | 78 | 1 | 600 or more, the 700 mVpp run voided (800 mVpp reads -1.86 dB) | 22 |
| fast_hot | 600 | 85 | 5 | 600 | 128 |
| fast_low | 400 | 17 | 5 | 500 | 30 |
| fast_cold (ff, 1.62 V, -40 C, res and cap low, not a corner of the specification) | 400 | 4 | 6 | 500 | 11 |

With every code's real pole at the pair, the 18 dB real pole sits higher than in the first design, so stage 1 passes more of the interferer. At the reset code the full scale with the interferer is 400 mVpp at fast_low and fast_cold, where stage 1 comes within 17 and 4 mV of vss at 400 mVpp and the wanted tone's THD rises to -37.4 and -38.4 dB. The code that the trim bench picks there lowers the pole again and gives 500 mVpp. At slow_cold the picked code 1 raises the pole, and its full scale is at least 600 mVpp. Runs past the 1 dB point at fast_cold (800 to 1000 mVpp at code 3, 1000 mVpp at code 6) were voided by the same settling check.

`make thd-trim` (doc/thd_trim_record.md) runs a 250 kHz tone at 400 mVpp at out at the 18 dB code, at slow_cold and cross_slow and trim codes 3 and 7, where the C1 trim switches are weakest. The THD reads -58.3 and -62.9 dB at slow_cold and -58.0 and -58.3 dB at cross_slow, at codes 3 and 7 (106 s).

`make psrr` (doc/psrr_record.md, 185 s with one core while other records shared the machine) puts a ripple on vdd, with the 1 uA reference drawn from vdd, and records the rejection to out - vcm at the 18 dB code and trim code 3 at the four corners:

| corner | process, supply, temperature | 1 kHz | 10 kHz | 18 kHz | 100 kHz | 470 kHz | 1000 kHz | 2000 kHz | lowest in the band (dB at kHz) | 30 dB aim |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | tt, 1.8 V, 27 C | 20.4 | 21.5 | 27.0 | 50.9 | 37.5 | 41.0 | 47.5 | 27.0 at 18.0 | missed |
| slow_cold | ss, 1.62 V, -40 C, res and cap high | 19.4 | 22.8 | 28.8 | 51.0 | 33.5 | 39.6 | 46.7 | 28.8 at 18.0 | missed |
| fast_hot | ff, 1.98 V, 85 C, res and cap low | 21.6 | 20.2 | 25.0 | 48.4 | 36.5 | 37.7 | 44.3 | 25.0 at 18.0 | missed |
| fast_low | ff, 1.62 V, 85 C, res and cap low | 21.3 | 19.8 | 24.7 | 51.1 | 33.4 | 35.9 | 43.3 | 24.7 at 18.0 | missed |

At 470 kHz the rejection is 33.4 to 37.5 dB with pga_sk drawn, where the first trimmed design read 15.4 dB at tt, because opamp_sk's input pair now has an n-well of its own tied to its tail and no longer couples the ripple into the 400 kohm node n2. At the low end of the band it falls short of the 30 dB aimed at, 24.7 to 28.8 dB at 18 kHz. A scratch copy of the deck with each block on its own supply puts that path in pga_vcm's divider: vcm is 0.361 vdd by design, its 110 us filter leaves the ripple at 18 kHz, and stage 1 lifts what reaches its + input by its noise gain of 9. More rejection there needs more filtering of vcm, which is not built (doc/design_notes.md).

![Supply rejection](doc/psrr.png)

`make stability-mismatch` (doc/stability_mismatch_record.md, 692 s with two cores while other records shared the machine) runs the stability bench's 30 mismatch samples at slow_cold and at fast_hot, where the specification's mismatch rows do not look. The lowest Sallen-Key sample is 68.6 deg at slow_cold and 63.4 deg at fast_hot, the lowest stage-1 sample 92.3 and 76.2 deg, and the lowest vcm-buffer sample 94.7 and 96.4 deg.

## Model and logic

model/pga_model.sv is a real-number SystemVerilog model of the chain for the chip's top-level simulations under Verilator. It has the pins of pga_top (real inp, out and vcm) and runs the real gain_ctrl RTL, whose leg and trim enables select the gain and the corner. The high-pass, the real pole of each gain code and the Sallen-Key pair run as bilinear sections at a 10 ns step, with a seeded input-referred noise source, the output offset and stage 1's clip levels. Each pole is a fixed time plus a part proportional to the trim factor. With no parameter file it is the ideal design. The `model` bench simulates the blocks at the corner (ac at each gain code at trim codes 0, 3 and 7, .noise, a transient for offset and clip levels), fits the parameters with scipy, runs the model with a 100 kHz tone and prints its gain error against the transistors. It also prints the model's upper corner and 2 MHz attenuation against the transistors' at trim codes 0 and 7 (tt, sign-off run: 640.8 against 620.6 kHz and 30.1 against 29.5 dB at code 0, 345.6 against 344.9 kHz and 46.2 against 46.3 dB at code 7). At code 0 the model's corner now reads 3.3 % above the transistors' at tt, where it read 0.2 % before pga_sk was drawn. The cause was not looked into. The model row, at the reset code, reads 0.036 to 0.070 dB. `make model-record` runs a GFSK-like baseband with a 2 MHz interferer 17 dB above it through the fitted model at each corner (doc/model_record.md).

The model has one path. In a chip-level run, pga_iq is two instances of pga_model, one for out_i and one for out_q, with the same gain, trim, clk and rst_n pins and the same parameter file. Each instance runs its own copy of gain_ctrl, which is the same logic and, fed the same pins, loads the same codes on the same edge, so the two paths switch together as on the chip. Take vcm from either instance and give each its own `+pga_seed`, so the noise of the two paths is uncorrelated. Two instances with one parameter file have no I/Q mismatch, so add the mismatch from the iq_ac figures below where a receiver simulation needs it.

The `logic` bench runs tb/logic_tb.sv under Verilator around the model. It makes skewed gain-pin and trim-pin changes on a running 1 MHz clock and checks that each code reaches the legs and trim switches on the fourth clock edge, never passes through a third code, and sets the model's output gain within 0.5 dB. Its reset tests, tb/reset_tb.sv and tb/reset_release_tb.sv in Icarus, count the outputs of gain_ctrl that stay unknown with the pins unknown and rst_n asserted, and check that leg_on and trim_on hold their reset values for four edges after rst_n is released, on the RTL and on the mapped cells. In the circuit runs, gain_ctrl is the Yosys netlist on sky130_fd_sc_hd cells that `make rtl` extracts from the kit's layouts with Magic (scripts/extract_cells.tcl), with their junction areas and node capacitance, because the kit's SPICE netlists of the cells carry only w and l. scripts/netlist_spice.py writes the netlist and stops when an extracted cell's ports or transistors differ from the kit's netlist. The `flow` bench runs scripts/flow.sh, which takes gain_ctrl through the OpenROAD flow for sky130hd with a 1 MHz clock, timed at the kit's ss (1.60 V, -40 C) and ff (1.95 V, 100 C) Liberty corners with a 5 % derate. The kit has no Liberty at 1.98 V, so the fast corner is 30 mV short of the supply range.

## Planted faults

Each fault is a patch in tests/faults/ that `signoff run` applies to a copy of the project. It must turn a passing row into a failing one.

| fault | configuration | what it does | caught by |
| --- | --- | --- | --- |
| cf_via_missing | pga_stage1 | leaves out the via of one leg-3 Cf unit in the layout | LVS |
| cf31_on_leg0 | knitpga | wires the first fixed Cf unit of leg 3 to the summing node, in the schematic and the layout alike | upper -3 dB corner, as the 18 dB real pole moves far down (327 kHz at slow_cold) |
| sk_miller_missing | knitpga | leaves out the Miller capacitor of opamp_sk, in the schematic and the layout alike | Sallen-Key phase margin |
| sk_pair_unit_swapped | pga_sk | draws one unit of opamp_sk's lower input-pair row as the other device (B A B B in place of B A A B) | LVS (30 against 40 um) |
| low_lo_on_low_hi | pga_vcm | puts the low_lo port label on the low_hi tap's track | LVS (two ports shorted) |
| leg_on_no_reset | knitpga | leaves the leg_on register of gain_ctrl without its reset | reset test |
| trim_bits_reversed | knitpga | reverses the order of the trim_on bits in gain_ctrl, so reset selects code 6 | upper -3 dB corner at slow_cold |
| iq_trim_crossed | knitpga | crosses trim_on0 and trim_on2 on the Q path's stage 1 and Sallen-Key stage in pga_iq, so the Q path sits at code 6 while the I path sits at code 3 | the Q path's upper corner of iq_ac at slow_cold |

## Running it

You need the SKY130 PDK under `PDK_ROOT`, ngspice, Magic, netgen, KLayout, Yosys with read_slang, Icarus Verilog 12 or later, Verilator 5.046 or later with a C++ compiler (`make test` and `make signoff` stop with the version needed when an older one comes first on PATH), OpenROAD with its flow scripts under `FLOW_HOME` (default /opt/orfs/flow), Python 3 with its venv module, and `signoff`, the sign-off command that judges the design against `signoff/knitpga.limits.toml` and the limits of the three drawn blocks, `signoff/pga_stage1.limits.toml`, `signoff/pga_sk.limits.toml` and `signoff/pga_vcm.limits.toml`. The last line that `signoff` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine, these two commands do all the set-up, the first running the tests and the second the sign-off:

```
make test
make signoff
```

Both make a virtual environment in build/venv from requirements.txt and put it first on PATH, so the bench scripts that `signoff` starts use it too. `make signoff` draws the layout and builds the logic first, then runs every configuration in signoff/. `.ci/run` runs the same two commands. While you design, run one bench at one corner with `make sim BENCH=ac CORNER=tt` (benches: ac, noise, thd, power, stability, offset, function, iq_ac, iq_power, det, model, trim, psrr, logic, flow), which builds the logic, the layout and the venv first, and add `SIM_FLAGS=--schematic` to leave the layout out (further options of `signoff sim` go in SIM_FLAGS too). `make plots` runs the codes, noise, thd and function benches at tt and redraws the datasheet's plots, and `make codes` prints the upper corner at each gain code and corner. `make cross`, `make interferer` and `make thd-trim` write the corner records above, `make psrr` and `make stability-mismatch` write the supply-rejection and mismatch-margin records, and `make extraction-record` sets the extracted and schematic figures side by side. Each drawn block's own bench runs with `signoff sim signoff/pga_sk.toml sk_loop --corner tt` (or pga_stage1 and stage1_loop, pga_vcm and vcm_loop), and `signoff run signoff/BLOCK.toml --only drc,lvs,pex,lef` checks a block's layout alone in under a minute. `make flow` takes gain_ctrl through the OpenROAD flow alone into build/flow (116 s in one run), and `make model-record` fits the model at each corner and records a GFSK-like baseband with a 2 MHz interferer through it (565 s in one run that shared the machine with other records, doc/model_record.md).

## Pins

| pin | direction | function |
| --- | --- | --- |
| vdd, vss | supply | 1.62 to 1.98 V |
| inp | input | mixer output, AC coupled by Cin, any DC level |
| out | output | filtered signal about vcm, 400 mVpp full scale, drives 2 pF |
| vcm | output | common mode, 0.361 vdd |
| ibias | input | 1 uA reference current, sourced into the pin |
| gain1, gain0 | input | static gain code, synchronised to clk |
| trim2, trim1, trim0 | input | static corner trim code, synchronised to clk, 0.70 + 0.10 t of the default capacitance |
| clk | input | 1 MHz receiver symbol clock |
| rst_n | input | asynchronous reset, active low, selects 18 dB and trim code 3 |

pga_iq has the same pins with two signal paths: inp_i and inp_q in place of inp, and out_i and out_q, each driving 2 pF, in place of out.

| gain code | gain | legs on |
| --- | --- | --- |
| 3 | 18 dB | none |
| 2 | 12 dB | 1 |
| 1 | 6 dB | 1 and 2 |
| 0 | 0 dB | 1, 2 and 3 |

A new gain or trim code reaches the switches on the fourth rising clock edge after the pins change. Drive clk with edges well inside the 1.5 ns largest transition of the standard cells' Liberty, as a clock buffer gives, because gain_ctrl's synchroniser flops race at fast_hot with 2 ns edges (doc/design_notes.md, Logic as simulated). The function bench drives it with 200 ps edges through 100 ohm. gain_ctrl loads both codes only when two successive synchronised samples of all five pins agree, so pins that change a few nanoseconds apart never select a third code.

## Design

| block | file | contents |
| --- | --- | --- |
| pga_bias | cells/pga_bias.spice | NMOS mirror from the 1 uA reference, w=4 l=16 units for matching, one output per amplifier of both paths (2 uA to each opamp_s1) |
| ota_vcm | cells/ota_vcm.spice, layout/ota_vcm.tcl | folded-cascode OTA, lvt PMOS input in an n-well tied to its tail |
| pga_vcm | cells/pga_vcm.spice, layout/pga_vcm.tcl | divider of 72 half units (1.66 Mohm) with vcm at 26 of 72 and the gain-control thresholds at 20, 25, 27 and 32 of 72 as ports, 3 Mohm filter in 36 units and 32 pF in 18 MIM units, ota_vcm as follower, 20 pF decoupling in 12 MIM units |
| opamp_s1 | cells/opamp_s1.spice, layout/opamp_s1.tcl | two-stage Miller, lvt PMOS pair in weak inversion, bias mirror of w=4 l=6 units in strong inversion, nulling resistor |
| pga_stage1 | cells/pga_stage1.spice, layout/pga_stage1.tcl | Cin of 24 MIM units (42 pF), Rin 200 kohm in four units (two strings of two in parallel), four Rf and Cf legs of 210 kohm units, leg 0's Cf smaller than the other legs' units, trim units and switches, vcm filter of 1 Mohm in five units and 21 pF in twelve |
| opamp_sk | cells/opamp_sk.spice, layout/opamp_sk.tcl | two-stage Miller, lvt PMOS pair in an n-well tied to its tail, lvt NMOS mirror and second stage, l=12 bias mirror for matching, nulling resistor |
| pga_sk | cells/pga_sk.spice, layout/pga_sk.tcl | R1 = R2 = 400 kohm, each four straight units in one interleaved row, C1 of four units and C2, each with trim units in one MIM array, C1's switched by transmission gates |
| gain_ctrl | rtl/gain_ctrl.sv | synchroniser on gain and trim, agreement check, thermometer decode, registered leg and trim enables |
| pga_top | cells/pga_top.spice | the chain |
| pga_iq | cells/pga_iq.spice | I and Q paths (pga_stage1 and pga_sk each) with one pga_bias, pga_vcm and gain_ctrl |
| pga_det | cells/pga_det.spice | level detector for the gain-control loop, four clocked comparators with lvt PMOS pairs and SR latches on pga_vcm's threshold taps, 20 pF of MIM on each threshold; not yet placed in pga_iq |

Every resistor is res_high_po and every capacitor is cap_mim_m3_1. res_high_po gives 200 kohm to 3 Mohm in a small area with a temperature coefficient of only +0.5e-3/K, and cap_mim_m3_1 is linear and matches well, so the filter's shape depends on unit ratios. The op-amps run their input pairs in weak inversion, where gm per unit current is highest, which holds the power near 81 uW.

The real pole of stage 1 and the Sallen-Key pair are placed at the same frequency at every gain code, which gives the third-order Butterworth response. The op-amps' finite bandwidth and the drawn Rf strings' own capacitance add to the real pole, most at 18 dB, so leg 0's Cf unit is smaller than the other legs' units and the capacitors were sized on the extracted block. The slow_cold and fast_hot upper corners (388 and 564 kHz) sit in log about 467 kHz, near the middle of the 350 to 620 kHz window. The fixed units of C1 and C2 were resized on pga_sk's extraction, whose wiring had lowered the pair by 9 % and its Q from 0.99 to 0.94, and the chain's response up to 600 kHz is now within 0.04 dB of the design before pga_sk was drawn (doc/design_notes.md). The drawn blocks add some roll-off above the band, 0.5 dB more attenuation at 2 MHz, and the model bench's fit, which weights the magnitude up to 3 MHz, takes it into the pole placement: at tt and the reset code it reads the pair at 466.7 kHz with a Q of 1.053 and the real poles 9 to 13 % below it, where the same fit read 459.8 kHz, a Q of 1.008 and every real pole within 3.1 % of the pair before.

The benches feed the input from a 10 kohm source, load the output with 2 pF and take the 1 uA reference from vdd. Each bench checks its own operating point (supply current, vcm against 0.361 vdd, the output against vcm, the leg enables at a rail) and voids its run when one is wrong.

## Repository

| folder | contents |
| --- | --- |
| cells/ | one SPICE subcircuit per block |
| layout/ | Magic Tcl scripts that draw the op-amps and the three drawn blocks, and draw.tcl with the drawing procs they share |
| rtl/ | gain_ctrl and its Yosys script |
| model/ | real-number SystemVerilog model of the chain, and its file-driven testbench |
| tb/ | Icarus testbenches for gain_ctrl (skew, reset) and the Verilator bench around the model |
| flow/ | OpenROAD flow configuration and constraints for gain_ctrl |
| benches/ | ngspice decks and their post scripts |
| measure/ | Python measurements and the model's fit (numpy, scipy), tested in tests/ |
| scripts/ | standard-cell SPICE writer for the mapped logic, the flow script, record tables, the datasheet's plots |
| signoff/ | configurations, the locked limits, pending items |
| records/ | configuration of the corner records, with the pairings that are not corners of the specification |
| doc/ | design review table, design notes, record tables, plots |
| tests/ | pytest cases for the measurements, the model's fit and Icarus runs of gain_ctrl, own inputs in tests/cases/, planted faults in tests/faults/ |

The design review of the plan is in doc/design_review.rst, and the failures met while designing are in doc/design_notes.md.
