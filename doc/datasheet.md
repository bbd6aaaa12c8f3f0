# knitpga datasheet

knitpga is the baseband channel filter and programmable-gain amplifier of one I or Q path of a Bluetooth Low Energy back-channel (wake-up) receiver on SKY130. It filters the mixer output with a third-order Butterworth low-pass at 470 kHz and an 18 kHz high-pass, and amplifies it by 0, 6, 12 or 18 dB, chosen by a two-bit gain code. It runs from 1.62 to 1.98 V over -40 to 85 C and draws 78.3 uW at typical, 1 uA reference included (stage 1 extracted, power bench of `signoff run signoff/knitpga.toml`).

## Block diagram

```
 inp --(10 kohm source)--> pga_stage1 ------------------> pga_sk ----------------> out (2 pF)
                           Cin + Rin, opamp_s1,            R1, R2, C1, C2,
                           Rf || Cf legs, vcm RC           opamp_sk as follower
                              ^ leg_on[2:0]     ^ vcm
 gain[1:0], clk, rst_n --> gain_ctrl            |
 vdd --> pga_vcm: divider, RC filter, ota_vcm --+--> vcm
 ibias (1 uA) --> pga_bias --> 1 uA to opamp_s1, opamp_sk, ota_vcm
```

Stage 1 (pga_stage1) is an inverting amplifier around opamp_s1. Its input branch, Rin in series with Cin, sets the high-pass, and its feedback, Rf in parallel with Cf, sets both the gain and the real pole of the low-pass. pga_sk is a unity-gain Sallen-Key stage around opamp_sk, which adds a complex pole pair with a Q of 1 at the same frequency. pga_vcm makes the common mode from a filtered resistor divider and buffers it with ota_vcm. pga_bias mirrors the 1 uA reference to the three amplifiers. gain_ctrl synchronises the gain pins to clk and drives the leg switches of stage 1.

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

## Gain codes

| code | gain1 | gain0 | leg_on[2:0] | legs on | Rf | Cf units | nominal gain (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 3 | 1 | 1 | 000 | none | 1.68 Mohm | 1 | 18 |
| 2 | 1 | 0 | 001 | 1 | 840 kohm | 2 | 12 |
| 1 | 0 | 1 | 011 | 1 and 2 | 420 kohm | 4 | 6 |
| 0 | 0 | 0 | 111 | 1, 2 and 3 | 210 kohm | 8 | 0 |

Leg 0 (eight 210 kohm units with one 0.179 pF Cf unit) is always connected. Legs 1, 2 and 3 hold Rf, Rf/2 and Rf/4 with one, two and four Cf units, and each is switched in at the summing node by leg_on0, leg_on1 and leg_on2. The gain from the source EMF is Rf/(Rin + Rs), with Rin of 200 kohm and the 10 kohm source Rs, which is 8 (18.06 dB) at code 3. Every leg has the same Rf Cf product, so the real pole does not move when the code changes. The gain that each code gives on the transistors is under Results.

## Using knitpga

### Supply and reference

Connect vdd and vss to a supply of 1.62 to 1.98 V. Source a 1 uA reference current into ibias, which feeds an NMOS diode (w=2, l=8) in pga_bias. Every bias current in knitpga is mirrored from this reference and no block biases itself, so nothing works until the reference flows. The benches take it from vdd through a current source. At tt the chain draws 43.4 uA from vdd, reference included (operating point of the `make plots` run below).

### Common mode

vcm is an output at 0.361 vdd, which is 0.65 V at 1.8 V and 0.585 V at 1.62 V. A divider of 36 res_high_po units sets it, a 3 Mohm and 32 pF low-pass (about 110 us) filters it, and ota_vcm buffers it into 20 pF of decoupling. Stage 1 takes vcm at its + input through a further 1 Mohm and 21 pF filter. out rests at vcm, so the next stage can use vcm as its reference. Note that the benches load vcm with nothing but knitpga's own stage 1, and a load of your own on the pin has not been simulated.

### Clock, reset and gain changes

Drive clk with the 1 MHz receiver symbol clock. Pulling rst_n low resets gain_ctrl asynchronously and selects 18 dB with no leg on. With rst_n held low the chain runs at 18 dB with clk stopped, which is how the ac, noise and THD benches run it.

rst_n is asserted asynchronously, but its release must come from the clk domain, because gain_ctrl has no reset synchroniser of its own. The OpenROAD flow times the release (recovery and removal) against clk on that assumption.

gain1 and gain0 are static pins. gain_ctrl samples them on the rising edge of clk through a two-flop synchroniser and loads the legs only when two successive synchronised samples agree. A new code therefore reaches the leg switches on the fourth rising clk edge after the pins settle, 3 to 4 us later at 1 MHz, and all legs switch on that one edge. Pins that change a few nanoseconds apart never select a third code on the way. The Icarus test tests/test_gain_ctrl.py checks this over 480 changes between every pair of codes, with up to 5 ns of skew around the clock edges, on the RTL and on the mapped cells.

The function bench steps the code from 3 down to 0 through the logic every 60 us, with a 100 kHz tone of 20 mV peak at the source. At tt it measured 17.84, 11.86, 5.85 and -0.17 dB for codes 3, 2, 1 and 0, which is 0.17 dB from nominal at worst (stage 1 extracted, `make plots` run).

![Output as the gain code steps](gain_steps.png)

*Output as the gain code steps from 3 to 0 through gain_ctrl (tt, stage 1 extracted, `signoff sim signoff/knitpga.toml codes noise thd function --corner tt`).*

### Input and load

inp is AC coupled by Cin (42 pF in 24 MIM units), so you can connect the mixer output at any DC level. Well above the high-pass the input looks like Rin (200 kohm) into the virtual ground of stage 1. The gain and the lower corner count the source resistance together with Rin. Every figure in this datasheet is taken from the source EMF through 10 kohm, and with another source resistance Rs the gain scales as Rf/(Rin + Rs) and the lower corner as 1/(2 pi (Rin + Rs) Cin).

out is the output of the Sallen-Key follower. It rests at vcm and swings 400 mVpp about it at full scale. The benches load it with 2 pF, and no other load has been simulated.

## Results

Every figure comes from one of the runs below. Stage 1 (pga_stage1, with opamp_s1 inside it) is drawn and extracted with capacitance only, the other analog blocks are simulated from their schematics with junction areas and estimated wire loads, and gain_ctrl as the kit's standard-cell transistors. Gains are taken from the source EMF at the 18 dB code unless a code is named.

| run | figures |
| --- | --- |
| `signoff run signoff/knitpga.toml` | specification rows, stage 1 extracted |
| `signoff sim signoff/knitpga.toml ac noise thd power stability offset function --schematic` | the same rows with every block from its schematic |
| `make codes` | upper corner at each gain code and corner, stage 1 extracted |
| `make plots`, which runs `signoff sim signoff/knitpga.toml codes noise thd function --corner tt` | the plots at tt, stage 1 extracted |
| `make interferer`, `make cross` | full scale with an interferer and the crossings, stage 1 extracted |

### Rows at every corner

Each cell gives the figure with stage 1 extracted, and the figure from the schematic in parentheses.

| row | limit | tt | slow_cold | fast_hot | fast_low |
| --- | --- | --- | --- | --- | --- |
| gain at 100 kHz (dB) | 17 to 19 | 17.86 (17.89) | 17.88 (17.93) | 17.78 (17.81) | 17.77 (17.80) |
| lower -3 dB corner (kHz) | 12 to 26 | 16.5 (17.5) | 13.9 (14.6) | 20.3 (21.6) | 20.2 (21.5) |
| upper -3 dB corner (kHz) | 350 to 620 | 456 (474) | 384 (397) | 559 (584) | 554 (579) |
| attenuation at 2 MHz (dB) | 25 or more | 37.1 (36.4) | 41.8 (41.2) | 31.6 (30.8) | 31.7 (30.9) |
| input noise, 18 to 470 kHz, source excluded, from .noise (uV rms) | 100 or less | 52.9 (52.9) | 48.1 (47.9) | 56.1 (56.1) | 56.5 (56.4) |
| THD, 50 kHz at 400 mVpp out (dB) | -40 or less | -68.3 (-68.4) | -64.9 (-65.0) | -71.1 (-71.2) | -68.5 (-69.0) |
| gain error over the four codes, whole circuit in transient (dB) | 1 or less | 0.17 (0.16) | 0.13 (0.10) | 0.26 (0.26) | 0.27 (0.26) |
| stage 1 phase margin, lowest of four codes (deg) | 50 or more | 91.8 (100.4) | 99.8 (110.8) | 81.7 (89.3) | 82.4 (89.2) |
| Sallen-Key phase margin (deg) | 50 or more | 63.5 (63.5) | 60.1 (60.1) | 59.9 (59.9) | 60.2 (60.2) |
| vcm buffer phase margin (deg) | 50 or more | 96.0 (96.0) | 95.2 (95.2) | 97.0 (96.9) | 97.1 (97.1) |

Every row is met at every corner, extracted and on the schematic. Drawing stage 1 moved three rows by more than a few percent. The lower corner fell 5 to 6 %, because Magic counts the metal4 over each MIM unit's bottom plate and Cin extracts 4.4 % larger. The stage-1 margin fell 7 to 11 deg, from the drawn op-amp's own wiring. The upper corner reads 4 % higher on the schematic, because the Cf unit was trimmed on the extracted block (doc/design_notes.md).

### Rows at tt

| row | limit | tt |
| --- | --- | --- |
| power, 1 uA reference included (uW) | 180 or less | 78.3 (78.3) |
| power, stretch (uW) | 100 or less | 78.3 (78.3) |
| stage 1 phase margin, lowest of 30 mismatch samples (deg) | 50 or more | 90.0 (98.6) |
| Sallen-Key phase margin, lowest of 30 mismatch samples (deg) | 50 or more | 61.2 (61.4) |
| vcm buffer phase margin, lowest of 30 mismatch samples (deg) | 50 or more | 95.5 (95.5) |
| output offset against vcm, mean and 3 sigma of 30 samples, stretch (mV) | 15 or less | -10.3 to +8.5 (-9.8 to +9.0) |

Power is specified at typical, and the mismatch samples use a fixed seed. The two stretch rows are printed only and gate nothing. Both are met.

### Response

![Response at 18 dB at every corner](response.png)

*Response at 18 dB at every corner (stage 1 extracted, `signoff run signoff/knitpga.toml`).*

The rows are specified at the 18 dB code. At the lower codes the upper corner rises, because the long Rf legs carry more of the resistors' body capacitance than the short ones. It stays inside the 350 to 620 kHz window at every code and corner (stage 1 extracted, `make codes`):

| gain code | tt (kHz) | slow_cold (kHz) | fast_hot (kHz) | fast_low (kHz) |
| --- | --- | --- | --- | --- |
| 3 (18 dB) | 456 | 384 | 559 | 554 |
| 2 (12 dB) | 474 | 396 | 584 | 580 |
| 1 (6 dB) | 481 | 401 | 595 | 591 |
| 0 (0 dB) | 484 | 402 | 601 | 597 |

![Response at each gain code](response_codes.png)

*Response at each gain code (tt, stage 1 extracted, `signoff sim signoff/knitpga.toml codes noise thd function --corner tt`).*

### Noise and distortion

The input-referred noise density is about 76 nV/rtHz at 100 kHz and rises toward both edges of the pass band, to 161 nV/rtHz at 10 kHz. Integrated from 18 to 470 kHz it gives the 52.9 uV rms of the noise row. Because the source resistor is made noiseless, the figure is knitpga's own.

![Input-referred noise density](noise.png)

*Input-referred noise density at 18 dB, from .noise (tt, stage 1 extracted, `signoff sim signoff/knitpga.toml codes noise thd function --corner tt`).*

The THD bench sets the 50 kHz tone for 400 mVpp at out, lets the high-pass settle for 120 us and takes the spectrum of the last ten periods. The second harmonic dominates the THD of -68.3 dB.

![Output spectrum of the 50 kHz tone](thd_spectrum.png)

*Output spectrum of the 50 kHz tone at 400 mVpp (tt, stage 1 extracted, `signoff sim signoff/knitpga.toml codes noise thd function --corner tt`).*

### Logic

These rows are judged once, at tt. The logic bench runs the model and the RTL with a self-checking bench, the reset test runs the RTL in Icarus, and the kit's OpenROAD flow times its own slow and fast Liberty corners with a 5 % derate (`signoff run signoff/knitpga.toml`).

| row | limit | figure |
| --- | --- | --- |
| logic bench failures | 0 | 0 |
| outputs unknown after reset | 0 | 0 |
| worst setup slack, slow and fast corners (ns) | 0 or more | 977.35 |
| worst hold slack, slow and fast corners (ns) | 0 or more | 0.099 |
| routing and DRC violations | 0 | 0 |

### Drawn first stage

pga_stage1 is drawn in Magic from the kit's device generators (layout/opamp_s1.tcl and layout/pga_stage1.tcl, run by `make layout`) and measures 260 by 273 um. The Cin and vcm-filter capacitors are arrays of 29.4 um MIM units, the 22 Rf units of the four legs lie in one interleaved row with dummies at both ends, and the eight Cf units sit in the middle row of an array of dummies. The op-amp's input pair is drawn common-centroid in two rows with dummies. `signoff run signoff/pga_stage1.toml` finds no DRC error in the kit's KLayout deck or in Magic's full rules and an LVS match in netgen, and gives the stage-1 loop margin of the extracted block at its real load, lowest of the four codes:

| corner | tt | slow_cold | fast_hot | fast_low |
| --- | --- | --- | --- | --- |
| stage 1 phase margin, extracted (deg) | 91.9 | 99.8 | 81.7 | 82.4 |

![pga_stage1 layout](layout.png)

*pga_stage1 as drawn (`make layout-plot`, from the GDS that `make layout` writes).*

## Large signals

### Full scale with a 2 MHz interferer

The full scale with an adjacent-channel interferer is the largest wanted output at which the wanted tone's gain moves by 1 dB or less against the same run without the interferer. `make interferer` finds it at the 18 dB code on transistors, with stage 1 extracted. The 10 kohm source carries a 100 kHz wanted tone and a 2 MHz tone 17 dB larger, and the wanted level is swept in steps of 100 mVpp (doc/interferer_record.md).

| corner | full scale (mVpp) | 1 dB point (mVpp) | stage 1 at 400 mVpp, lowest above vss and highest under vdd (mV) | THD of the wanted tone at 400 mVpp, with and without the interferer (dB) |
| --- | --- | --- | --- | --- |
| tt | 700 | 746 | 152 and 654 | -61.4 and -61.5 |
| slow_cold | 700 | 789 | 132 and 584 | -58.0 and -57.9 |
| fast_hot | 600 | 690 | 155 and 708 | -64.2 and -64.6 |
| fast_low | 500 | 537 | 44 and 482 | -52.1 and -63.8 |
| fast_cold (ff, 1.62 V, -40 C, res and cap low, not a corner of the specification) | 500 | 541 | 17 and 446 | -52.7 and -61.9 |

The lowest full scale is 500 mVpp, at fast_low and fast_cold. At those two, stage 1 clips at 400 mVpp. Its output comes within 44 and 17 mV of vss and spends 0.8 and 3.1 % of the time within 50 mV of a rail, and the wanted tone's THD rises to -52.1 and -52.7 dB. The wanted gain still moves by less than 0.03 dB. At tt, slow_cold and fast_hot stage 1 stays 132 mV or more from either rail.

### Crossings

`make cross` runs the ac, stability and function benches, with no mismatch samples, at five crossings of the specification's ranges that are not its corners (doc/cross_record.md, stage 1 extracted). RC is the resistor and capacitor corner.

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

## Behavioural model

A real-number SystemVerilog model of knitpga, run under Verilator, serves the chip's top-level simulations. It takes its gain, poles, noise and offset from block simulations at the same corner, and its 100 kHz gain is held to the transistors' within 0.5 dB (`signoff run signoff/knitpga.toml`).

| row | limit | tt | slow_cold | fast_hot | fast_low |
| --- | --- | --- | --- | --- | --- |
| model gain at 100 kHz against the transistors, worst of four codes (dB) | 0.5 or less | 0.046 | 0.032 | 0.051 | 0.051 |

The model is model/pga_model.sv, with the pins of pga_top (inp, out and vcm as reals). It runs the gain_ctrl RTL, and its gain follows the leg enables, so a gain change takes effect on the fourth clock edge as on the chip. The high-pass, the real pole of each code and the Sallen-Key pair run as bilinear sections at a 10 ns step. A seeded generator adds the input-referred noise, and stage 1's output clips at the levels measured on the transistors. With no parameter file the model is the ideal design. To use the fitted values of a corner, pass `+pga_params=FILE` with the pga_params.txt that the model bench writes in its run folder, and `+pga_seed=N` to choose the noise seed.

The real pole is fitted at each gain code, because stage 1's own bandwidth moves it with the noise gain (at tt, 381 kHz at 18 dB and 445 kHz at 0 dB, `make model-record`). The fit weights the magnitude from 1 kHz to 3 MHz and the phase to 300 kHz. The model clips stage 1 hard and has no softer distortion ahead of the clip, so it does not show the THD rise that the transistors show near the rail at fast_low.

`make model-record` runs a GFSK-like baseband (modulation index 0.5, 1 Msym/s, BT 0.5) at 38 mVpp from the source EMF, near 400 mVpp at out, with a 2 MHz tone 17 dB above it, through the model fitted at each corner (doc/model_record.md):

| corner | SNR with noise (dB) | SNR with noise and the interferer (dB) | same, 2 MHz tone fitted out (dB) |
| --- | --- | --- | --- |
| tt | 48.0 | 19.4 | 48.0 |
| slow_cold | 49.5 | 23.9 | 49.5 |
| fast_hot | 46.7 | 14.0 | 46.7 |
| fast_low | 46.6 | 14.1 | 46.6 |

With the interferer, the SNR is set by the part of the 2 MHz tone that the filter leaves at out, which the next stage of the receiver must reject. With that tone fitted out, the SNR is within 0.1 dB of the noise-only figure, so the interferer drives stage 1 into no clipping in the model at this level.

![Model record with the 2 MHz interferer](model_record.png)

*Spectra at out with and without the 2 MHz interferer, from the model with its parameters fitted at each corner (`make model-record`).*

## Design choices

### MIM capacitors

Every capacitor is cap_mim_m3_1. A MIM capacitor's value does not move with the voltage across it, as a MOS capacitor's does, which keeps the filter linear over its swing. At about 2 fF/um2 (a 29.4 um unit is 1.75 pF), the 42 pF of Cin fits in 24 units and the 21 pF of the vcm filter in twelve. Within each section the ratios are counts of equal units. The Cf legs hold one, two and four units beside the unit of leg 0, and C1 of the Sallen-Key stage is four units of C2, so its Q rests on unit matching rather than on an absolute value. Each capacitor's bottom plate, which carries the larger parasitic, is placed on the driven side: inp for Cin, the op-amp output for Cf and C1, and the output for the Miller capacitors. That parasitic then loads a low-impedance node instead of the summing node or the filter's inner nodes. Once drawn, the metal4 over each bottom plate adds about 0.084 fF/um2. That and the wiring at the summing node are why the Cf unit was trimmed from 9.7 to 9.3 um on the extracted block (doc/design_notes.md).

### High-resistance poly resistors

Every resistor is res_high_po in its 0.35 um wide form. A bar gives about 1 kohm per um of length (Rin is 200 um long for 200 kohm), so the filter's 200 kohm to 1 Mohm values fit in a few straight bars. Its body has a first-order temperature coefficient of only +0.514e-3/K in the kit's device model. The larger values are built from units. Rf is made of 210 kohm units, eight, eight, four and two in the four legs, laid in one interleaved row with dummies at both ends, so the gain steps rest on unit matching. The cost is the corner spread. The specification's corners take the kit's high resistor and capacitor corners together at slow_cold and the low ones at fast_hot, so the RC product takes its full spread, 1.254 and 0.768 times nominal worked from the kit's corner values (design review DR6, not simulated). Cf and the Sallen-Key capacitor unit were chosen to centre the extracted slow_cold and fast_hot upper corners in log within the 350 to 620 kHz window, where they read 384 and 559 kHz.

### Weak-inversion op-amps

Both op-amps run their pfet_01v8_lvt input pairs in weak inversion, where gm per unit of current is highest. This holds the whole chain at 78.3 uW at tt with stage 1 extracted. The lvt pair still reaches a gm/Id of only 17 to 19, so opamp_s1 runs a 10 uA tail for a gm near 85 uS (block tuning runs on the schematic, doc/design_notes.md). Weak inversion also gives the least thermal noise for the current spent, and the wide pair of opamp_s1 (w=100, l=1) keeps its flicker noise low. Headroom settles the rest. At 1.62 V vcm is only 0.585 V, and at slow_cold a regular pfet_01v8 pair would have a threshold near 1.1 V against the 1.035 V between vdd and vcm (design review DR7), so both pairs are lvt. A pair in weak inversion also needs little drain-source voltage, about 110 mV, and the stage-1 load mirror is sized (w=12, l=6) so that the pair keeps 0.19 V at fast_low (schematic, doc/design_notes.md).

### Pole placement

The low-pass is a real pole in stage 1 followed by a Sallen-Key pole pair with a Q of 1 at the same frequency. Together they give the third-order Butterworth response with two op-amps.

The real pole is Rf Cf in the feedback of stage 1. The gain legs switch Rf and Cf together (Rf/2 with 2 Cf, Rf/4 with 4 Cf), so every code keeps the same Rf Cf product and the pole stays put as the gain changes. The leg switches sit at the summing node, which stays at vcm, and their on-resistance does not move with the signal. The corner still rises from 456 kHz at 18 dB to 484 kHz at 0 dB at tt (`make codes`), from the resistors' body capacitance described under Response.

The Sallen-Key stage is a unity-gain follower with R1 = R2 = 400 kohm and C1 = 4 C2, which sets Q to 1 by unit matching. Resistor body capacitance and the wire load on its middle node pull Q to about 0.975, a peak of 1.1 dB instead of 1.25 dB (block tuning runs on the schematic, doc/design_notes.md). The op-amps' finite bandwidth lowers both poles, so Cf and the Sallen-Key capacitor unit are pre-distorted to hold the corner.

The high-pass is (Rin + Rs) Cin, 210 kohm with 42 pF, which places it near 18 kHz (16.5 kHz at tt, extracted). It is there to remove the mixer's DC offset and most of its flicker noise. It sits at under 2 % of the 1 MHz symbol rate, far below the 250 kHz deviation of GFSK at modulation index 0.5, to take little of the signal.

Putting the real pole in stage 1 has a cost with large signals. Stage 1 attenuates a 2 MHz interferer with one pole only, and at 18 dB it passes the interferer with a gain of about 1.8 (by hand from the nominal gain of 8 and a 470 kHz pole, not simulated). The Sallen-Key stage removes the rest after it. Stage 1 therefore sets the full scale with an interferer, as shown under Large signals.
