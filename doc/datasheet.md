# knitpga datasheet

knitpga is the baseband channel filter and programmable-gain amplifier of one I or Q path of a Bluetooth Low Energy back-channel (wake-up) receiver on SKY130. It filters the mixer output with a third-order Butterworth low-pass at 470 kHz and an 18 kHz high-pass, and amplifies it by 0, 6, 12 or 18 dB, chosen by a two-bit gain code. A three-bit trim code moves the low-pass corner to correct for the spread of the resistors and capacitors. It runs from 1.62 to 1.98 V over -40 to 85 C and draws 78.5 uW at typical, 1 uA reference included (stage 1 extracted, power bench of `signoff run signoff/knitpga.toml`).

## Block diagram

```
 inp --(10 kohm source)--> pga_stage1 ------------------> pga_sk ----------------> out (2 pF)
                           Cin + Rin, opamp_s1,            R1, R2, C1, C2 with
                           Rf || Cf legs with trim units,  trim units, opamp_sk
                           vcm RC                          as follower
                              ^ leg_on[2:0]  ^ trim_on[2:0]  ^      ^ vcm
 gain[1:0], trim[2:0],        |              |               |      |
 clk, rst_n ------------> gain_ctrl ---------+---------------+      |
 vdd --> pga_vcm: divider, RC filter, ota_vcm ----------------------+--> vcm
 ibias (1 uA) --> pga_bias --> 1 uA to opamp_s1, opamp_sk, ota_vcm
```

Stage 1 (pga_stage1) is an inverting amplifier around opamp_s1. Its input branch, Rin in series with Cin, sets the high-pass, and its feedback, Rf in parallel with Cf, sets both the gain and the real pole of the low-pass. pga_sk is a unity-gain Sallen-Key stage around opamp_sk, which adds a complex pole pair with a Q of 1 at the same frequency. pga_vcm makes the common mode from a filtered resistor divider and buffers it with ota_vcm. pga_bias mirrors the 1 uA reference to the three amplifiers. gain_ctrl synchronises the gain and trim pins to clk and drives the leg switches of stage 1 and the trim switches of both stages.

## Pins

| pin | direction | function |
| --- | --- | --- |
| vdd, vss | supply | 1.62 to 1.98 V |
| inp | input | mixer output, AC coupled by Cin, any DC level |
| out | output | filtered signal about vcm, 400 mVpp full scale, drives 2 pF |
| vcm | output | common mode, 0.361 vdd |
| ibias | input | 1 uA reference current, sourced into the pin |
| gain1, gain0 | input | static gain code, synchronised to clk |
| trim2, trim1, trim0 | input | static corner trim code, synchronised to clk |
| clk | input | 1 MHz receiver symbol clock |
| rst_n | input | asynchronous reset, active low, selects 18 dB and trim code 3 |

## Gain codes

| code | gain1 | gain0 | leg_on[2:0] | legs on | Rf | Cf | nominal gain (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 3 | 1 | 1 | 000 | none | 1.68 Mohm | leg 0 | 18 |
| 2 | 1 | 0 | 001 | 1 | 840 kohm | leg 0 and 1 unit | 12 |
| 1 | 0 | 1 | 011 | 1 and 2 | 420 kohm | leg 0 and 3 units | 6 |
| 0 | 0 | 0 | 111 | 1, 2 and 3 | 210 kohm | leg 0 and 7 units | 0 |

Leg 0 (eight 210 kohm units) is always connected. Legs 1, 2 and 3 hold Rf, Rf/2 and Rf/4 with one, two and four Cf units, and each is switched in at the summing node by leg_on0, leg_on1 and leg_on2. The gain from the source EMF is Rf/(Rin + Rs), with Rin of 200 kohm and the 10 kohm source Rs, which is 8 (18.06 dB) at code 3. Leg 0's Cf (about 0.107 pF at trim code 3) is smaller than each unit of legs 1 to 3 (about 0.156 pF), because the op-amp's bandwidth and the drawn Rf string's own capacitance add the most to the real pole at 18 dB, where only leg 0 is on. The units were sized so that every code's real pole sits at the Sallen-Key pair (Pole placement, below). The gain that each code gives on the transistors is under Results.

## Using knitpga

### Supply and reference

Connect vdd and vss to a supply of 1.62 to 1.98 V. Source a 1 uA reference current into ibias, which feeds an NMOS diode (w=2, l=8) in pga_bias. Every bias current in knitpga is mirrored from this reference and no block biases itself, so nothing works until the reference flows. The benches take it from vdd through a current source. At tt the chain draws 43.4 uA from vdd, reference included (operating point of the `make plots` run below).

### Common mode

vcm is an output at 0.361 vdd, which is 0.65 V at 1.8 V and 0.585 V at 1.62 V. A divider of 36 res_high_po units sets it, a 3 Mohm and 32 pF low-pass (about 110 us) filters it, and ota_vcm buffers it into 20 pF of decoupling. Stage 1 takes vcm at its + input through a further 1 Mohm and 21 pF filter. out rests at vcm, so the next stage can use vcm as its reference. Note that the benches load vcm with nothing but knitpga's own stage 1, and a load of your own on the pin has not been simulated.

### Clock, reset and gain changes

Drive clk with the 1 MHz receiver symbol clock. Pulling rst_n low resets gain_ctrl asynchronously and selects 18 dB with no leg on and trim code 3. With rst_n held low the chain runs at 18 dB with clk stopped, which is how the ac, noise and THD benches run it.

rst_n is asserted asynchronously, but its release must come from the clk domain, because gain_ctrl has no reset synchroniser of its own. The OpenROAD flow times the release (recovery and removal) against clk on that assumption.

gain1, gain0 and trim2 to trim0 are static pins. gain_ctrl samples all five on the rising edge of clk through a two-flop synchroniser and loads the leg and trim enables only when two successive synchronised samples agree. A new code therefore reaches the switches on the fourth rising clk edge after the pins settle, 3 to 4 us later at 1 MHz, and all legs and trim units switch on that one edge. Pins that change a few nanoseconds apart never select a third code on the way. Every synchroniser flop resets to the reset codes, so after rst_n is released the enables hold their reset values until the pins' own codes arrive on the fourth edge. The Icarus tests in tests/test_gain_ctrl.py check this over 640 changes of the gain and trim pins with up to 5 ns of skew around the clock edges, and over the release of reset at six pin codes, on the RTL and on the mapped cells.

The function bench steps the code from 3 down to 0 through the logic every 60 us, with a 100 kHz tone of 20 mV peak at the source. At tt it measured 17.98, 11.97, 5.93 and -0.07 dB for codes 3, 2, 1 and 0, which is 0.07 dB from nominal at worst (stage 1 extracted, `make plots` run).

![Output as the gain code steps](gain_steps.png)

*Output as the gain code steps from 3 to 0 through gain_ctrl (tt, stage 1 extracted, `signoff sim signoff/knitpga.toml codes noise thd function --corner tt`).*

### Corner trim

The resistors and capacitors of the kit spread by a factor of 1.25 to 0.77 in their RC product over the specified corners, and by 1.31 to 0.735 where their corner is paired against process and temperature (worked from the kit's corner values, not simulated). The trim code sets every low-pass capacitor (each Cf leg of stage 1, C1 and C2 of the Sallen-Key stage) to 0.70 + 0.10 t of its default, so all three poles move together and the shape holds. Reset selects code 3, the default, and every row of the specification is met there at the four corners without trimming.

Each trim unit is a MIM capacitor of 0.1, 0.2 or 0.4 of its section, in series with a switch. In stage 1 the switch is an NMOS on the summing-node side of its leg, where the voltage stays at vcm. C2's units are switched to vss. C1's units hang from the output and see its whole swing, so their switches are transmission gates (an NMOS with an lvt PMOS, driven by a local inverter for each bit), which keep each switch under 0.07 of its units' reactance at 2 MHz from 0.385 to 0.785 V at slow_cold (DC sweep of the switch on the schematic). An off unit floats on its capacitor and follows its node. The op-amps' and the drawn wiring's part of each time constant does not scale, so a step moves the corner by 7 to 14 % rather than by the capacitor factor, and the code nearest 470 kHz always lies within 7 % of it.

The corner at each code at tt, from the trim bench at tt (stage 1 extracted, `make interferer`, which runs it first at each corner):

| trim code | 0 | 1 | 2 | 3 (reset) | 4 | 5 | 6 | 7 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| capacitance factor | 0.70 | 0.80 | 0.90 | 1.00 | 1.10 | 1.20 | 1.30 | 1.40 |
| upper -3 dB corner at tt (kHz) | 647.5 | 565.8 | 509.5 | 461.0 | 429.6 | 393.0 | 367.9 | 342.0 |

The code that the trim bench picks, and the upper corner there and at the reset code (stage 1 extracted, `make interferer` and `make cross`):

| corner | tt | slow_cold | fast_hot | fast_low | fast_cold | cross_slow | cross_fast | cross_fast_low | slow_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| picked code | 3 | 1 | 6 | 5 | 6 | 7 | 0 | 0 | 1 |
| upper corner there (kHz) | 461.0 | 474.6 | 455.9 | 482.7 | 483.2 | 478.6 | 486.9 | 482.7 | 446.0 |
| upper corner at code 3 (kHz) | 461.0 | 384.8 | 569.2 | 564.2 | 602.5 | 638.1 | 341.9 | 340.0 | 361.9 |



To choose the code on a chip, measure the upper corner at code 3 once in production and take the code that the table's steps bring nearest 470 kHz, or read the code from the second table when the process corner and the temperature are known. The `trim` bench does the same search on transistors at any corner (`make sim BENCH=trim CORNER=...`). The code is static, and an on-chip tuning loop against clk is not part of knitpga.

### Input and load

inp is AC coupled by Cin (42 pF in 24 MIM units), so you can connect the mixer output at any DC level. Well above the high-pass the input looks like Rin (200 kohm) into the virtual ground of stage 1. The gain and the lower corner count the source resistance together with Rin. Every figure in this datasheet is taken from the source EMF through 10 kohm, and with another source resistance Rs the gain scales as Rf/(Rin + Rs) and the lower corner as 1/(2 pi (Rin + Rs) Cin).

out is the output of the Sallen-Key follower. It rests at vcm and swings 400 mVpp about it at full scale. The benches load it with 2 pF, and no other load has been simulated.

## Results

Every figure comes from one of the runs below. Stage 1 (pga_stage1, with opamp_s1 and its trim units inside it) is drawn and extracted with capacitance only, the other analog blocks are simulated from their schematics with junction areas and estimated wire loads, and gain_ctrl as the kit's standard-cell transistors. Gains are taken from the source EMF at the 18 dB code and the reset trim code 3 unless a code is named.

| run | figures |
| --- | --- |
| `signoff run signoff/knitpga.toml` | specification rows, stage 1 extracted |
| `make codes` | upper corner at each gain code and corner, stage 1 extracted |
| `make plots`, which runs `signoff sim signoff/knitpga.toml codes noise thd function --corner tt` | the plots at tt, stage 1 extracted |
| `make interferer`, `make cross`, `make thd-trim` | trim codes, full scale with an interferer, the crossings and THD near the band edge, stage 1 extracted |
| `make model-record` | fitted poles at each corner and the model record, stage 1 extracted |

### Rows at every corner

| row | limit | tt | slow_cold | fast_hot | fast_low |
| --- | --- | --- | --- | --- | --- |
| gain at 100 kHz (dB) | 17 to 19 | 18.00 | 18.09 | 17.87 | 17.85 |
| lower -3 dB corner (kHz) | 12 to 26 | 17.8 | 15.1 | 21.5 | 21.4 |
| upper -3 dB corner (kHz) | 350 to 620 | 461 | 385 | 569 | 564 |
| attenuation at 2 MHz (dB) | 25 or more | 37.9 | 42.7 | 32.3 | 32.5 |
| input noise, 18 to 470 kHz, source excluded, from .noise (uV rms) | 100 or less | 53.2 | 48.4 | 56.2 | 56.7 |
| THD, 50 kHz at 400 mVpp out (dB) | -40 or less | -67.6 | -65.1 | -67.0 | -64.2 |
| gain error over the four codes, whole circuit in transient (dB) | 1 or less | 0.07 | 0.08 | 0.20 | 0.21 |
| stage 1 phase margin, lowest of four gain codes and trim codes 0, 3 and 7 (deg) | 50 or more | 86.6 | 93.7 | 77.0 | 77.8 |
| Sallen-Key phase margin, lowest of trim codes 0, 3 and 7 (deg) | 50 or more | 60.9 | 58.5 | 56.3 | 56.6 |
| vcm buffer phase margin (deg) | 50 or more | 96.0 | 95.2 | 97.0 | 97.1 |

Every row is met at every corner with stage 1 extracted. The lowest margins of both loops come at trim code 7, where the trim units add the most capacitance, and stage 1's at 0 dB with every leg on. The schematic-only figures are not given for this design: its capacitors were sized on the extracted block, and the schematic alone reads the upper corner 5 % higher at tt (484 against 461 kHz, `signoff sim signoff/knitpga.toml ac --corner tt --schematic`), because it leaves out the drawn Rf strings' capacitance (doc/design_notes.md).

### Rows at tt

| row | limit | tt |
| --- | --- | --- |
| power, 1 uA reference included (uW) | 180 or less | 78.5 |
| power, stretch (uW) | 100 or less | 78.5 |
| stage 1 phase margin, lowest of 30 mismatch samples (deg) | 50 or more | 85.1 |
| Sallen-Key phase margin, lowest of 30 mismatch samples (deg) | 50 or more | 58.4 |
| vcm buffer phase margin, lowest of 30 mismatch samples (deg) | 50 or more | 95.5 |
| output offset against vcm, mean and 3 sigma of 30 samples, stretch (mV) | 15 or less | -12.3 to +8.7 |

Power is specified at typical, and the mismatch samples use a fixed seed. The two stretch rows are printed only and gate nothing. Both are met.

### Response

![Response at 18 dB at every corner](response.png)

*Response at 18 dB at every corner (stage 1 extracted, `signoff run signoff/knitpga.toml`).*

The rows are specified at the 18 dB code. Every code's real pole sits at the Sallen-Key pair, so the upper corner moves by under 2 % with the gain code at every corner (stage 1 extracted, `make codes`):

| gain code | tt (kHz) | slow_cold (kHz) | fast_hot (kHz) | fast_low (kHz) |
| --- | --- | --- | --- | --- |
| 3 (18 dB) | 461 | 385 | 569 | 564 |
| 2 (12 dB) | 459 | 382 | 569 | 565 |
| 1 (6 dB) | 458 | 380 | 569 | 565 |
| 0 (0 dB) | 462 | 382 | 576 | 572 |

![Response at each gain code](response_codes.png)

*Response at each gain code (tt, stage 1 extracted, `signoff sim signoff/knitpga.toml codes noise thd function --corner tt`).*

### Noise and distortion

The input-referred noise density is about 76 nV/rtHz at 100 kHz and rises toward both edges of the pass band, to 161 nV/rtHz at 10 kHz. Integrated from 18 to 470 kHz it gives the 53.2 uV rms of the noise row. Because the source resistor is made noiseless, the figure is knitpga's own.

![Input-referred noise density](noise.png)

*Input-referred noise density at 18 dB, from .noise (tt, stage 1 extracted, `signoff sim signoff/knitpga.toml codes noise thd function --corner tt`).*

The THD bench sets the 50 kHz tone for 400 mVpp at out, lets the high-pass settle for 120 us and takes the spectrum of the last ten periods. The THD at tt is -67.6 dB.

![Output spectrum of the 50 kHz tone](thd_spectrum.png)

*Output spectrum of the 50 kHz tone at 400 mVpp (tt, stage 1 extracted, `signoff sim signoff/knitpga.toml codes noise thd function --corner tt`).*

### Logic

These rows are judged once, at tt. The logic bench runs the model and the RTL with a self-checking bench, the reset test runs the RTL in Icarus, and the kit's OpenROAD flow times its own slow and fast Liberty corners with a 5 % derate (`signoff run signoff/knitpga.toml`).

| row | limit | figure |
| --- | --- | --- |
| logic bench failures | 0 | 0 |
| outputs unknown after reset | 0 | 0 |
| worst setup slack, slow and fast corners (ns) | 0 or more | 976.06 |
| worst hold slack, slow and fast corners (ns) | 0 or more | 0.108 |
| routing and DRC violations | 0 | 0 |

### Drawn first stage

pga_stage1 is drawn in Magic from the kit's device generators (layout/opamp_s1.tcl and layout/pga_stage1.tcl, run by `make layout`) and measures 260 by 294 um. The Cin and vcm-filter capacitors are arrays of 29.4 um MIM units, and the 22 Rf units of the four legs lie in one interleaved row with dummies at both ends. The Cf array has eight columns in the leg order 3 2 3 1 0 3 2 3, so that every leg has its centroid in the middle, and each column holds a fixed Cf unit and its three trim units inside a ring of dummies. The twelve trim switches sit beside the leg switches on the summing-node side. The op-amp's input pair is drawn common-centroid in two rows with dummies. `signoff run signoff/pga_stage1.toml` finds no DRC error in the kit's KLayout deck or in Magic's full rules and an LVS match in netgen (121 devices), and gives the stage-1 loop margin of the extracted block at its real load, lowest of the four gain codes and the trim codes 0, 3 and 7:

| corner | tt | slow_cold | fast_hot | fast_low |
| --- | --- | --- | --- | --- |
| stage 1 phase margin, extracted (deg) | 86.6 | 93.7 | 77.0 | 77.8 |

![pga_stage1 layout](layout.png)

*pga_stage1 as drawn (`make layout-plot`, from the GDS that `make layout` writes).*

## Large signals

### Full scale with a 2 MHz interferer

The full scale with an adjacent-channel interferer is the largest wanted output at which the wanted tone's gain moves by 1 dB or less against the same run without the interferer. `make interferer` finds it at the 18 dB code on transistors, with stage 1 extracted, at the reset trim code 3 and at the code that the trim bench picks at each corner. The 10 kohm source carries a 100 kHz wanted tone and a 2 MHz tone 17 dB larger, and the wanted level is swept in steps of 100 mVpp (doc/interferer_record.md).

| corner | full scale at code 3 (mVpp) | stage 1 at 400 mVpp, code 3, lowest above vss (mV) | picked code | full scale there (mVpp) | stage 1 at 400 mVpp there, lowest above vss (mV) |
| --- | --- | --- | --- | --- | --- |
| tt | 600 | 88 | 3 | 600 | 88 |
| slow_cold | 700 | 76 | 1 | 600 | 22 |
| fast_hot | 600 | 83 | 6 | 600 | 132 |
| fast_low | 400 | 17 | 5 | 500 | 30 |
| fast_cold (ff, 1.62 V, -40 C, res and cap low, not a corner of the specification) | 400 | 4 | 6 | 500 | 10 |

Stage 1 passes the 2 MHz tone with the gain of its real pole, and placing the 18 dB real pole at the pair raised it, so stage 1 swings closer to vss than in the first design. At the reset code the full scale with the interferer is 400 mVpp at fast_low and at fast_cold. There, at 400 mVpp, stage 1 comes within 17 and 4 mV of vss and spends 4.9 and 7.9 % of the time within 50 mV of a rail, the wanted gain moves by 0.14 and 0.11 dB, and the wanted tone's THD rises from -60.9 to -36.8 dB and from -61.8 to -38.3 dB. The code that the trim bench picks at those corners (5 and 6) lowers the real pole and raises the full scale to 500 mVpp. At slow_cold the picked code 1 raises the pole and lowers the full scale from 700 to 600 mVpp. If your receiver must take the full 400 mVpp with the interferer at the fast, low-supply corners, trim the corner there, or use a lower gain code ahead of a larger interferer.

### Crossings

`make cross` runs the ac, stability, function and trim benches, with no mismatch samples, at five crossings of the specification's ranges that are not its corners (doc/cross_record.md, stage 1 extracted). The trimmed rows are those of records/records.toml, at the code that the trim bench picks.

| row | limit | cross_slow (ss, 1.62 V, -40 C, res and cap low) | cross_fast (ff, 1.98 V, 85 C, res and cap high) | cross_fast_low (ff, 1.62 V, 85 C, res and cap high) | fast_cold (ff, 1.62 V, -40 C, res and cap low) | slow_hot (ss, 1.62 V, 85 C, res and cap high) |
| --- | --- | --- | --- | --- | --- | --- |
| upper -3 dB corner at the reset trim code (kHz) | at least 350, at most 620 | 638.2, missed | 342.0, missed | 339.9, missed | 602.5, met | 361.9, met |
| trim code nearest 470 kHz | 0 to 7 | 7 | 0 | 0 | 6 | 1 |
| upper -3 dB corner at the trim code nearest 470 kHz (kHz) | at least 350, at most 620 | 478.6, met | 486.9, met | 482.7, met | 483.2, met | 446.0, met |
| lower -3 dB corner (kHz) | at least 12, at most 26 | 24.27, met | 13.35, met | 13.29, met | 22.79, met | 14.21, met |
| lower -3 dB corner at the trimmed code (kHz) | at least 12, at most 26 | 24.90, met | 13.86, met | 13.76, met | 23.71, met | 14.30, met |
| gain at 100 kHz (dB) | at least 17, at most 19 | 17.75, met | 18.17, met | 18.15, met | 17.81, met | 18.13, met |
| gain at 100 kHz at the trimmed code (dB) | at least 17, at most 19 | 17.80, met | 18.15, met | 18.13, met | 17.86, met | 18.11, met |
| attenuation at 2 MHz (dB) | at least 25 | 29.00, met | 46.25, met | 46.44, met | 30.58, met | 44.60, met |
| attenuation at 2 MHz at the trimmed code (dB) | at least 25 | 36.35, met | 36.57, met | 36.84, met | 36.06, met | 39.02, met |
| stage 1 phase margin, lowest of four codes (deg) | at least 50 | 80.86, met | 91.18, met | 92.31, met | 83.49, met | 88.72, met |
| Sallen-Key phase margin (deg) | at least 50 | 57.91, met | 59.71, met | 60.49, met | 57.31, met | 61.57, met |
| vcm buffer phase margin (deg) | at least 50 | 96.87, met | 95.22, met | 95.37, met | 96.28, met | 95.84, met |
| gain error over the four codes, whole circuit in transient (dB) | at most 1 | 0.3077, met | 0.1453, met | 0.1242, met | 0.2550, met | 0.1118, met |

Untrimmed, the upper corner misses at the three crossings that pair the resistor and capacitor spread against process and temperature, where the RC product is 0.735 and 1.31 times nominal (worked from the kit's corner values, not simulated), more than the 350 to 620 kHz window allows for any fixed RC. At the code that the trim bench picks, every row holds at every crossing. signoff/pending lists the untrimmed miss.

### THD near the band edge

The trim units of C1 see the whole output swing through their transmission gates. `make thd-trim` runs a 250 kHz tone at 400 mVpp at out, at the 18 dB code, at slow_cold and cross_slow, where the switches are weakest, and at trim codes 3 and 7 (doc/thd_trim_record.md, stage 1 extracted):

| corner | process, supply, temperature | trim code | out (mVpp) | THD (dB) |
| --- | --- | --- | --- | --- |
| slow_cold | ss, 1.62 V, -40 C, res and cap high | 3 | 399.9 | -51.1 |
| slow_cold | ss, 1.62 V, -40 C, res and cap high | 7 | 399.5 | -54.0 |
| cross_slow | ss, 1.62 V, -40 C, res and cap low | 3 | 400.0 | -51.0 |
| cross_slow | ss, 1.62 V, -40 C, res and cap low | 7 | 399.9 | -50.9 |

The THD stays at -51 dB or better at both codes. The same record with plain NMOS switches of 4, 8 and 16 um in place of the transmission gates gave -52.1 and -53.9 dB at slow_cold (schematic, first sizes), so at 250 kHz the THD does not come from the C1 switches. The DC sweep of the switches, not this record, is what shows them under a tenth of their units' reactance over the swing.

## Behavioural model

A real-number SystemVerilog model of knitpga, run under Verilator, serves the chip's top-level simulations. It takes its gain, poles, noise and offset from block simulations at the same corner, and its 100 kHz gain is held to the transistors' within 0.5 dB (`signoff run signoff/knitpga.toml`).

| row | limit | tt | slow_cold | fast_hot | fast_low |
| --- | --- | --- | --- | --- | --- |
| model gain at 100 kHz against the transistors, worst of four codes (dB) | 0.5 or less | 0.063 | 0.053 | 0.062 | 0.064 |

The model is model/pga_model.sv, with the pins of pga_top (inp, out and vcm as reals). It runs the gain_ctrl RTL, and its gain and corner follow the leg and trim enables, so a gain or trim change takes effect on the fourth clock edge as on the chip. The high-pass, the real pole of each code and the Sallen-Key pair run as bilinear sections at a 10 ns step. A seeded generator adds the input-referred noise, and stage 1's output clips at the levels measured on the transistors. With no parameter file the model is the ideal design. To use the fitted values of a corner, pass `+pga_params=FILE` with the pga_params.txt that the model bench writes in its run folder, and `+pga_seed=N` to choose the noise seed.

The real pole is fitted at each gain code, and each pole as a fixed time plus a part that scales with the trim factor, from ac runs at trim codes 0, 3 and 7, because the op-amps' and the wiring's part of each time constant does not scale with the trim. The share that scales is 0.84 to 0.91 for the real poles and 0.96 for the pair at tt. The model bench prints the model's upper corner and 2 MHz attenuation against the transistors' at codes 0 and 7 (tt, stage 1 extracted, `signoff run signoff/knitpga.toml`):

| corner | upper corner at code 0, model and transistors (kHz) | 2 MHz attenuation at code 0 (dB) | upper corner at code 7 (kHz) | 2 MHz attenuation at code 7 (dB) |
| --- | --- | --- | --- | --- |
| tt | 649.2 and 647.5 | 29.09 and 28.63 | 340.5 and 342.0 | 45.74 and 45.56 |
| slow_cold | 549.7 and 545.0 | 33.54 and 33.09 | 283.7 and 284.1 | 50.60 and 50.56 |
| fast_hot | 791.7 and 794.3 | 23.80 and 23.37 | 421.7 and 424.2 | 40.06 and 39.77 |
| fast_low | 782.4 and 785.9 | 24.07 and 23.63 | 419.1 and 421.8 | 40.22 and 39.94 |

Across the trim the model's corner stays within 0.9 % of the transistors' and its 2 MHz attenuation within 0.5 dB.

The fit weights the magnitude from 1 kHz to 3 MHz and the phase to 300 kHz. The model clips stage 1 hard and has no softer distortion ahead of the clip, so it does not show the THD rise that the transistors show near the rail at fast_low and fast_cold.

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

Every capacitor is cap_mim_m3_1. A MIM capacitor's value does not move with the voltage across it, as a MOS capacitor's does, which keeps the filter linear over its swing. At about 2 fF/um2 (a 29.4 um unit is 1.75 pF), the 42 pF of Cin fits in 24 units and the 21 pF of the vcm filter in twelve. Within each section the ratios are counts of equal units. The Cf legs 1 to 3 hold one, two and four equal units, C1 of the Sallen-Key stage is four equal units, and each unit carries its own trim units, so the gain steps, Q and the trim factor rest on unit matching rather than on an absolute value. Each capacitor's bottom plate, which carries the larger parasitic, is placed on the driven side: inp for Cin, the op-amp output for Cf and C1, and the output for the Miller capacitors. That parasitic then loads a low-impedance node instead of the summing node or the filter's inner nodes. Once drawn, the metal4 over each bottom plate adds about 0.084 fF/um2, which the extracted block carries.

### High-resistance poly resistors

Every resistor is res_high_po in its 0.35 um wide form. A bar gives about 1 kohm per um of length (Rin is 200 um long for 200 kohm), so the filter's 200 kohm to 1 Mohm values fit in a few straight bars. Its body has a first-order temperature coefficient of only +0.514e-3/K in the kit's device model. The larger values are built from units. Rf is made of 210 kohm units, eight, eight, four and two in the four legs, laid in one interleaved row with dummies at both ends, so the gain steps rest on unit matching. The cost is the corner spread. The specification's corners take the kit's high resistor and capacitor corners together at slow_cold and the low ones at fast_hot, so the RC product takes its full spread, 1.254 and 0.768 times nominal worked from the kit's corner values (design review DR6, not simulated). Cf and the Sallen-Key capacitors were chosen to centre the extracted slow_cold and fast_hot upper corners in log within the 350 to 620 kHz window at the reset trim code, where they read 385 and 569 kHz, and the trim takes up the crossings of process and temperature against the resistor and capacitor spread, which no fixed RC can hold.

### Weak-inversion op-amps

Both op-amps run their pfet_01v8_lvt input pairs in weak inversion, where gm per unit of current is highest. This holds the whole chain at 78.5 uW at tt with stage 1 extracted. The lvt pair still reaches a gm/Id of only 17 to 19, so opamp_s1 runs a 10 uA tail for a gm near 85 uS (block tuning runs on the schematic, doc/design_notes.md). Weak inversion also gives the least thermal noise for the current spent, and the wide pair of opamp_s1 (w=100, l=1) keeps its flicker noise low. Headroom settles the rest. At 1.62 V vcm is only 0.585 V, and at slow_cold a regular pfet_01v8 pair would have a threshold near 1.1 V against the 1.035 V between vdd and vcm (design review DR7), so both pairs are lvt. A pair in weak inversion also needs little drain-source voltage, about 110 mV, and the stage-1 load mirror is sized (w=12, l=6) so that the pair keeps 0.19 V at fast_low (schematic, doc/design_notes.md).

### Pole placement

The low-pass is a real pole in stage 1 followed by a Sallen-Key pole pair with a Q of 1 at the same frequency. Together they give the third-order Butterworth response with two op-amps.

The real pole is set by Rf and Cf in the feedback of stage 1. The gain legs switch Rf and Cf together, and the leg switches sit at the summing node, which stays at vcm, so their on-resistance does not move with the signal. The op-amp's finite bandwidth adds NG/wt to the pole's time constant, 72 ns at 18 dB against 16 ns at 0 dB for 20 MHz, and the drawn Rf strings add their own, about 100 ns at 18 dB and 55 ns at 0 dB (extracted against the same netlist without its wiring capacitance, doc/design_notes.md). Both weigh most at 18 dB, where only leg 0 is on, so leg 0's Cf is smaller than the units of legs 1 to 3, and the units were sized on the extracted block so that the real pole of every gain code sits at the pair.

The Sallen-Key stage is a unity-gain follower with R1 = R2 = 400 kohm. C1 is four units and C2 one, with C1/C2 at 4.7 rather than 4, because the resistor body, the wiring and the op-amp's input add capacitance at its two nodes. The trim units of C2 are sized together with that parasitic, so Q holds over the trim.

The model bench fits the response of the four gain codes at the reset trim code with one high-pass, one real pole for each code and one pair, and prints the placement (stage 1 extracted, `make model-record`):

| corner | pair (kHz) | Q | real pole at 18 dB (kHz) | at 12 dB | at 6 dB | at 0 dB | farthest from the pair |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 460.0 | 0.995 | 470.6 | 459.5 | 453.1 | 472.6 | +2.7 % |
| slow_cold | 381.6 | 1.003 | 401.2 | 384.1 | 374.3 | 385.7 | +5.1 % |
| fast_hot | 571.0 | 0.987 | 573.0 | 570.9 | 570.4 | 603.1 | +5.6 % |
| fast_low | 568.8 | 0.984 | 562.7 | 565.6 | 566.3 | 599.7 | +5.4 % |

At tt every code's real pole lies within 2.7 % of the pair and Q is 0.995, so the response is the specified Butterworth at every gain code, and the upper corner moves by under 1 % with the code (`make codes`, under Response). Over the corners the placement holds to 5.6 %: the 18 dB pole sits 5.1 % above the pair at slow_cold, and the 0 dB pole 5.4 to 5.6 % above it at fast_hot and fast_low. The parts of each time constant that do not scale with the RC spread (the op-amp's and the drawn wiring's) differ between the codes, so the placement moves a little with the corner. Q stays within 0.98 to 1.00.

The model's own parameters come from a second fit over trim codes 0, 3 and 7 together, in which each pole is a fixed time plus a part that scales with the trim factor. That form does not follow the drawn Rf strings exactly, and one response fixes the split between the real pole and the pair only loosely, so at tt the joint fit reads the real poles 6 to 10 % above its pair (458 kHz, Q 0.992) with the same corner. The model row judges the model by its gain, and the model bench also prints its corner against the transistors' at trim codes 0 and 7.

The high-pass is (Rin + Rs) Cin, 210 kohm with 42 pF, which places it near 18 kHz (16.5 kHz at tt, extracted). It is there to remove the mixer's DC offset and most of its flicker noise. It sits at under 2 % of the 1 MHz symbol rate, far below the 250 kHz deviation of GFSK at modulation index 0.5, to take little of the signal.

Putting the real pole in stage 1 has a cost with large signals. Stage 1 attenuates a 2 MHz interferer with one pole only, and at 18 dB it passes the interferer with a gain of about 1.8 (by hand from the nominal gain of 8 and a 470 kHz pole, not simulated). The Sallen-Key stage removes the rest after it. Stage 1 therefore sets the full scale with an interferer, as shown under Large signals.
