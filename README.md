# knitpga

knitpga is the baseband channel filter and programmable-gain amplifier of one I or Q path of a Bluetooth Low Energy back-channel (wake-up) receiver on SKY130. It is a third-order Butterworth low-pass at 470 kHz with an 18 kHz high-pass, and its gain is 0, 6, 12 or 18 dB. It runs from 1.62 to 1.98 V over -40 to 85 C and draws 78 uW at typical (43.4 uA with the 1 uA reference, in the power bench of the sign-off run below).

The user guide, with the pins, gain codes, results, plots and the reasons for each design choice, is [doc/datasheet.md](doc/datasheet.md).

The chain has two op-amp stages. The first is an inverting amplifier whose input branch (Rin in series with Cin) sets the high-pass and whose feedback (Rf in parallel with Cf) sets both the gain and the third pole. A unity-gain Sallen-Key stage with a Q of 1 adds the complex pole pair at the same frequency. The gain legs switch matched Rf and Cf units together at the summing node, so the real pole stays put at every gain code and the response keeps its shape.

```
 inp --(10 kohm source)--> pga_stage1 ------------------> pga_sk ----------------> out (2 pF)
                           Cin + Rin, opamp_s1,            R1, R2, C1, C2,
                           Rf || Cf legs, vcm RC           opamp_sk as follower
                              ^ leg_on[2:0]     ^ vcm
 gain[1:0], clk, rst_n --> gain_ctrl            |
 vdd --> pga_vcm: divider, RC filter, ota_vcm --+--> vcm
 ibias (1 uA) --> pga_bias --> 1 uA to opamp_s1, opamp_sk, ota_vcm
```

## Results

Every figure below comes from `signoff run signoff/knitpga.toml`, with stage 1 (pga_stage1, with opamp_s1 inside it) drawn and extracted with capacitance only. The other blocks are simulated from their schematics (transistors, junction areas and estimated wire loads), and gain_ctrl as the kit's standard-cell transistors. The figure in parentheses comes from the same benches with every block from its schematic (`signoff sim signoff/knitpga.toml ac noise thd power stability offset function --schematic`), so the shift that the layout causes is visible. Gain is measured from the source EMF at the 18 dB code.

| row | limit | tt | slow_cold | fast_hot | fast_low | status |
| --- | --- | --- | --- | --- | --- | --- |
| gain at 100 kHz (dB) | 17 to 19 | 17.86 (17.89) | 17.88 (17.93) | 17.78 (17.81) | 17.77 (17.80) | met |
| lower -3 dB corner (kHz) | 12 to 26 | 16.5 (17.5) | 13.9 (14.6) | 20.3 (21.6) | 20.2 (21.5) | met |
| upper -3 dB corner (kHz) | 350 to 620 | 456 (474) | 384 (397) | 559 (584) | 554 (579) | met |
| attenuation at 2 MHz (dB) | 25 or more | 37.1 (36.4) | 41.8 (41.2) | 31.6 (30.8) | 31.7 (30.9) | met |
| input noise, 18 to 470 kHz, from .noise (uV rms) | 100 or less | 52.9 (52.9) | 48.1 (47.9) | 56.1 (56.1) | 56.5 (56.4) | met |
| THD, 50 kHz at 400 mVpp out (dB) | -40 or less | -68.3 (-68.4) | -64.9 (-65.0) | -71.1 (-71.2) | -68.5 (-69.0) | met |
| power (uW) | 180 or less (100 stretch) | 78.3 (78.3) |  |  |  | met |
| gain error over the four codes, whole circuit in transient (dB) | 1 or less | 0.17 (0.16) | 0.13 (0.10) | 0.26 (0.26) | 0.27 (0.26) | met |
| stage 1 phase margin, lowest of four codes (deg) | 50 or more | 91.8 (100.4) | 99.8 (110.8) | 81.7 (89.3) | 82.4 (89.2) | met |
| Sallen-Key phase margin (deg) | 50 or more | 63.5 (63.5) | 60.1 (60.1) | 59.9 (59.9) | 60.2 (60.2) | met |
| vcm buffer phase margin (deg) | 50 or more | 96.0 (96.0) | 95.2 (95.2) | 97.0 (96.9) | 97.1 (97.1) | met |
| stage 1 phase margin, lowest of 30 mismatch samples (deg) | 50 or more | 90.0 (98.6) | | | | met |
| Sallen-Key phase margin, lowest of 30 mismatch samples (deg) | 50 or more | 61.2 (61.4) | | | | met |
| vcm buffer phase margin, lowest of 30 mismatch samples (deg) | 50 or more | 95.5 (95.5) | | | | met |
| output offset against vcm, mean and 3 sigma of 30 samples (mV) | 15 or less (stretch) | -10.3 to +8.5 (-9.8 to +9.0) | | | | met |
| model gain at 100 kHz against the transistors, worst of four codes (dB) | 0.5 or less | 0.046 | 0.032 | 0.051 | 0.051 | met |
| logic bench failures, reset test unknowns | 0 | 0, 0 | | | | met |
| flow setup and hold slack (ns), route violations | 0 or more, 0 | 977.35 and 0.099, 0 | | | | met |

The mismatch rows run at tt only, and so do the logic and flow rows, which have no transistor corner. The model row compares the real-number model, with its parameters fitted to the transistors at that corner by the same bench, against the transistors' own 100 kHz gain. Both configurations end SIGNOFF PASS, and every planted fault is caught. `signoff/pending`, which CI prints, lists only the upper corner's miss at the crossings, which are not corners of the specification (Corner records below). In one run of `.ci/run` from a fresh clone on 8 cores, the knitpga sign-off took 475 s with its three faults, pga_stage1's 67 s, and the whole job 10 min 45 s. Drawing stage 1 moved three rows by more than a few percent. The lower corner fell 5 to 6 %, because Magic counts the metal4 over each MIM unit's bottom plate, which makes Cin 4.4 % larger. The stage-1 margin fell 7 to 11 deg, from the drawn op-amp's own wiring. The upper corner reads 4 % higher on the schematic than extracted, because the Cf unit was trimmed on the extracted block to keep slow_cold and fast_hot centred in log about 466 kHz (doc/design_notes.md).

The rows are specified at the 18 dB code. At the lower codes the upper corner rises, because the long Rf legs carry more of the resistors' body capacitance than the short ones. `make codes` records it with stage 1 extracted:

| gain code | tt (kHz) | slow_cold (kHz) | fast_hot (kHz) | fast_low (kHz) |
| --- | --- | --- | --- | --- |
| 3 (18 dB) | 456 | 384 | 559 | 554 |
| 2 (12 dB) | 474 | 396 | 584 | 580 |
| 1 (6 dB) | 481 | 401 | 595 | 591 |
| 0 (0 dB) | 484 | 402 | 601 | 597 |

![Frequency response at 18 dB](doc/response.png)

## Drawn first stage

pga_stage1 is drawn in Magic from the kit's device generators by two Tcl scripts, layout/opamp_s1.tcl and layout/pga_stage1.tcl, which `make layout` runs into build/layout. The block is 260 by 273 um. The Cin and vcm-filter capacitors are arrays of 29.4 um MIM units, the 22 Rf units of the four legs lie in one interleaved row with dummies at both ends, and the eight Cf units sit in the middle row of an array of dummies. The op-amp's input pair is drawn common-centroid in two rows with dummies, in an n-well of its own tied to the tail.

`signoff run signoff/pga_stage1.toml` checks the block alone. It ends SIGNOFF PASS, with no DRC error in the kit's KLayout deck or in Magic's full rules, an LVS match in netgen, and the stage-1 loop margin of the extracted block at its real load (pga_sk, pga_bias, pga_vcm and the 10 kohm source), lowest of the four gain codes:

| corner | tt | slow_cold | fast_hot | fast_low |
| --- | --- | --- | --- | --- |
| stage 1 phase margin, extracted (deg) | 91.9 | 99.8 | 81.7 | 82.4 |

Its planted layout fault, a Cf unit of leg 3 left without its via, is caught by LVS. `make layout-plot` draws doc/layout.png with KLayout.

![pga_stage1 layout](doc/layout.png)

## Corner records

Two make targets record cases that are not rows of the specification. They run the whole chain with stage 1 extracted and write the tables quoted here, failures included.

`make interferer` (doc/interferer_record.md, 1474 s on 8 cores) drives the 18 dB code from the 10 kohm source with a 100 kHz wanted tone and a 2 MHz tone 17 dB larger, and sweeps the wanted level. The full scale with an adjacent-channel interferer is the largest wanted output at which the wanted tone's gain moves by 1 dB or less against the same run without the interferer:

| corner | full scale with the interferer (mVpp) | stage 1 at 400 mVpp, lowest above vss and highest under vdd (mV) | gain change at 400 mVpp (dB) |
| --- | --- | --- | --- |
| tt | 700 | 152 and 654 | -0.003 |
| slow_cold | 700 | 132 and 584 | -0.003 |
| fast_hot | 600 | 155 and 708 | -0.004 |
| fast_low | 500 | 44 and 482 | -0.021 |
| fast_cold (ff, 1.62 V, -40 C, res and cap low, not a corner of the specification) | 500 | 17 and 447 | -0.017 |

Stage 1 clips at the specification's 400 mVpp with the interferer at fast_low and at fast_cold. There its output comes within 44 and 17 mV of vss and spends 0.8 and 3.1 % of the time within 50 mV of a rail, and the wanted tone's THD rises from -63.8 to -52.1 dB and from -61.9 to -52.7 dB. The wanted gain still moves by less than 0.03 dB. At tt, slow_cold and fast_hot stage 1 stays 132 mV or more from either rail.

`make cross` (doc/cross_record.md, 571 s on 8 cores) runs the shortest bench of each block, the ac, stability and function benches, with no mismatch samples, at five crossings of the specification's ranges that are not its corners. Together the three benches run the filter's response, the loops of all three amplifiers, and the whole circuit with gain_ctrl on the kit's standard-cell transistors. The verdicts are those that `signoff sim` prints against the specification's rows (RC is the resistor and capacitor corner):

| row | limit | cross_slow (ss, 1.62 V, -40 C, RC low) | cross_fast (ff, 1.98 V, 85 C, RC high) | cross_fast_low (ff, 1.62 V, 85 C, RC high) | fast_cold (ff, 1.62 V, -40 C, RC low) | slow_hot (ss, 1.62 V, 85 C, RC high) |
| --- | --- | --- | --- | --- | --- | --- |
| upper -3 dB corner (kHz) | 350 to 620 | 628.0, missed | 340.5, missed | 338.0, missed | 591.6 | 360.6 |
| lower -3 dB corner (kHz) | 12 to 26 | 22.90 | 12.26 | 12.24 | 21.49 | 13.08 |
| gain at 100 kHz (dB) | 17 to 19 | 17.69 | 17.90 | 17.88 | 17.74 | 17.89 |
| attenuation at 2 MHz (dB) | 25 or more | 28.23 | 45.30 | 45.46 | 29.85 | 43.67 |
| stage 1 phase margin, lowest of four codes (deg) | 50 or more | 86.1 | 96.6 | 97.5 | 88.8 | 94.1 |
| Sallen-Key phase margin (deg) | 50 or more | 60.8 | 61.8 | 62.6 | 60.1 | 63.8 |
| vcm buffer phase margin (deg) | 50 or more | 96.9 | 95.2 | 95.4 | 96.3 | 95.8 |
| gain error over the four codes, whole circuit in transient (dB) | 1 or less | 0.36 | 0.11 | 0.13 | 0.31 | 0.12 |

Every row but the upper corner is met at every crossing. The upper corner misses at the three crossings that pair the resistor and capacitor spread against process and temperature. Worked from the kit's corner values (not simulated), the RC product is 0.735 and 1.31 times nominal there, more than the 350 to 620 kHz window allows for any fixed RC, so holding the corner there needs a trim of the filter corner, which knitpga does not have. signoff/pending lists this miss. The first run of this record found the function bench at fast_cold 4.02 dB off, from a numerical toggle of gain_ctrl's leg_on0 flop under trapezoidal integration. The function deck now integrates with gear, and the figure above comes from the rerun (doc/design_notes.md).

## Model and logic

model/pga_model.sv is a real-number SystemVerilog model of the chain for the chip's top-level simulations under Verilator. It has the pins of pga_top (real inp, out and vcm) and runs the real gain_ctrl RTL, whose leg enables select the gain. The high-pass, the real pole of each gain code and the Sallen-Key pair run as bilinear sections at a 10 ns step, with a seeded input-referred noise source, the output offset and stage 1's clip levels. With no parameter file it is the ideal design. The `model` bench simulates the blocks at the corner (ac at each code, .noise, a transient for offset and clip levels), fits the parameters with scipy, runs the model with a 100 kHz tone and prints its gain error against the transistors. `make model-record` runs a GFSK-like baseband with a 2 MHz interferer 17 dB above it through the fitted model at each corner (doc/model_record.md).

The `logic` bench runs tb/logic_tb.sv under Verilator around the model. It makes 48 skewed gain-pin changes on a running 1 MHz clock and checks that each code reaches the legs on the fourth clock edge, never passes through a third code, and sets the model's output gain within 0.5 dB. Its reset test, tb/reset_tb.sv in Icarus, counts the outputs of gain_ctrl that stay unknown with the gain pins unknown and rst_n asserted, on the RTL and on the mapped cells. The `flow` bench runs scripts/flow.sh, which takes gain_ctrl through the OpenROAD flow for sky130hd with a 1 MHz clock, timed at the kit's ss (1.60 V, -40 C) and ff (1.95 V, 100 C) Liberty corners with a 5 % derate. The kit has no Liberty at 1.98 V, so the fast corner is 30 mV short of the supply range.

## Planted faults

Each fault is a patch in tests/faults/ that `signoff run` applies to a copy of the project. It must turn a passing row into a failing one.

| fault | configuration | what it does | caught by |
| --- | --- | --- | --- |
| cf_via_missing | pga_stage1 | leaves out the via of one leg-3 Cf unit in the layout | LVS |
| cf0_on_leg1 | knitpga | wires the Cf unit of the always-on leg into leg 1, in the schematic and the layout alike | upper -3 dB corner, as the real pole at 18 dB moves far up |
| sk_miller_missing | knitpga | leaves out the Miller capacitor of opamp_sk | Sallen-Key phase margin |
| leg_on_no_reset | knitpga | leaves the leg_on register of gain_ctrl without its reset | reset test |

## Running it

You need the SKY130 PDK under `PDK_ROOT`, ngspice, Magic, netgen, KLayout, Yosys with read_slang, Icarus Verilog 12 or later, Verilator 5.046 or later with a C++ compiler (`make test` and `make signoff` stop with the version needed when an older one comes first on PATH), OpenROAD with its flow scripts under `FLOW_HOME` (default /opt/orfs/flow), Python 3 with its venv module, and `signoff`, the sign-off command that judges the design against `signoff/knitpga.limits.toml` and `signoff/pga_stage1.limits.toml`. The last line that `signoff` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine, these two commands do all the set-up, the first running the tests and the second the sign-off:

```
make test
make signoff
```

Both make a virtual environment in build/venv from requirements.txt and put it first on PATH, so the bench scripts that `signoff` starts use it too. `make signoff` draws the layout and builds the logic first, then runs every configuration in signoff/. `.ci/run` runs the same two commands. While you design, run one bench at one corner with `make sim BENCH=ac CORNER=tt` (benches: ac, noise, thd, power, stability, offset, function, model, trim, logic, flow), which builds the logic, the layout and the venv first, and add `SIM_FLAGS=--schematic` to leave the layout out (further options of `signoff sim` go in SIM_FLAGS too). `make plots` runs the codes, noise, thd and function benches at tt and redraws the datasheet's plots, and `make codes` prints the upper corner at each gain code and corner. `make flow` takes gain_ctrl through the OpenROAD flow alone into build/flow (119 s in one run), and `make model-record` fits the model at each corner and records a GFSK-like baseband with a 2 MHz interferer through it (286 s in one run, doc/model_record.md).

## Pins

| pin | direction | function |
| --- | --- | --- |
| vdd, vss | supply | 1.62 to 1.98 V |
| inp | input | mixer output, AC coupled by Cin, any DC level |
| out | output | filtered signal about vcm, 400 mVpp full scale, drives 2 pF |
| vcm | output | common mode, 0.361 vdd |
| ibias | input | 1 uA reference current, sourced into the pin |
| gain1, gain0 | input | static gain code, synchronised to clk |
| clk | input | 1 MHz receiver symbol clock |
| rst_n | input | asynchronous reset, active low, selects 18 dB |

| gain code | gain | legs on |
| --- | --- | --- |
| 3 | 18 dB | none |
| 2 | 12 dB | 1 |
| 1 | 6 dB | 1 and 2 |
| 0 | 0 dB | 1, 2 and 3 |

A new code reaches the legs on the fourth rising clock edge after the pins change. gain_ctrl loads the legs only when two successive synchronised samples agree, so pins that change a few nanoseconds apart never select a third code.

## Design

| block | file | contents |
| --- | --- | --- |
| pga_bias | cells/pga_bias.spice | NMOS mirror from the 1 uA reference, one output per amplifier |
| ota_vcm | cells/ota_vcm.spice | folded-cascode OTA, lvt PMOS input |
| pga_vcm | cells/pga_vcm.spice | 2 Mohm divider, 3 Mohm and 32 pF filter, ota_vcm as follower, 20 pF decoupling |
| opamp_s1 | cells/opamp_s1.spice, layout/opamp_s1.tcl | two-stage Miller, lvt PMOS pair in weak inversion, nulling resistor |
| pga_stage1 | cells/pga_stage1.spice, layout/pga_stage1.tcl | Cin of 24 MIM units (42 pF), Rin 200 kohm, four Rf and Cf legs of 210 kohm and 0.179 pF units, leg switches, vcm filter of 1 Mohm in five units and 21 pF in twelve |
| opamp_sk | cells/opamp_sk.spice | two-stage Miller, lvt PMOS pair, nulling resistor |
| pga_sk | cells/pga_sk.spice | R1 = R2 = 400 kohm, C1 = 4 C2 of 0.32 pF units |
| gain_ctrl | rtl/gain_ctrl.sv | synchroniser, agreement check, thermometer decode, registered leg enables |
| pga_top | cells/pga_top.spice | the chain |

Every resistor is res_high_po and every capacitor is cap_mim_m3_1. res_high_po gives 200 kohm to 3 Mohm in a small area with a temperature coefficient of only +0.5e-3/K, and cap_mim_m3_1 is linear and matches well, so the filter's shape depends on unit ratios. The op-amps run their input pairs in weak inversion, where gm per unit current is highest, which holds the power near 78 uW.

The real pole of stage 1 and the natural frequency of the Sallen-Key stage are both placed at 470 kHz, which gives the third-order Butterworth response. The op-amps' finite bandwidth adds to the pole, so Cf and the Sallen-Key capacitor unit are pre-distorted, and their values were chosen so that, with stage 1 extracted, the slow_cold and fast_hot upper corners sit in log about 466 kHz, the middle of the 350 to 620 kHz window.

The benches feed the input from a 10 kohm source, load the output with 2 pF and take the 1 uA reference from vdd. Each bench checks its own operating point (supply current, vcm against 0.361 vdd, the output against vcm, the leg enables at a rail) and voids its run when one is wrong.

## Repository

| folder | contents |
| --- | --- |
| cells/ | one SPICE subcircuit per block |
| layout/ | Magic Tcl scripts that draw opamp_s1 and pga_stage1 |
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
