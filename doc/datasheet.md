# knitpga datasheet

knitpga is the baseband channel filter and programmable-gain amplifier of a Bluetooth Low Energy back-channel (wake-up) receiver on SKY130. Each path filters the mixer output with a third-order Butterworth low-pass at 470 kHz and an 18 kHz high-pass, and amplifies it by 0, 6, 12 or 18 dB, chosen by a two-bit gain code. A three-bit trim code moves the low-pass corner to correct for the spread of the resistors and capacitors. pga_top is one path, and pga_iq holds the I and Q paths with one bias, one common mode and one gain control between them. knitpga runs from 1.62 to 1.98 V over -40 to 85 C. At typical, one path draws 77.6 uW and pga_iq 144.3 uW, 1 uA reference included (power and iq_power benches of `signoff run signoff/knitpga.toml`, with pga_stage1, pga_sk and pga_vcm extracted).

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
 ibias (1 uA) --> pga_bias --> 2 uA to opamp_s1, 1 uA to opamp_sk and ota_vcm
```

Stage 1 (pga_stage1) is an inverting amplifier around opamp_s1. Its input branch, Rin in series with Cin, sets the high-pass, and its feedback, Rf in parallel with Cf, sets both the gain and the real pole of the low-pass. pga_sk is a unity-gain Sallen-Key stage around opamp_sk, which adds a complex pole pair with a Q of 1 at the same frequency. pga_vcm makes the common mode from a filtered resistor divider and buffers it with ota_vcm. pga_bias mirrors the 1 uA reference to the amplifiers. gain_ctrl synchronises the gain and trim pins to clk and drives the leg switches of stage 1 and the trim switches of both stages.

pga_stage1, pga_sk and pga_vcm are drawn, and every transistor-level figure in this datasheet is taken with their extracted layouts in place of their schematics (Drawn blocks, under Results). pga_bias is simulated from its schematic, and gain_ctrl runs on the kit's standard cells extracted from their own layouts.

pga_iq contains the chain above twice, the I path from inp_i to out_i and the Q path from inp_q to out_q, each with its own pga_stage1 and pga_sk. The two paths share one pga_bias, one pga_vcm and one gain_ctrl. pga_bias has five outputs, each built of its own devices: 2 uA to each path's opamp_s1, 1 uA to each path's opamp_sk and 1 uA to ota_vcm. vcm feeds both stages 1, and leg_on and trim_on drive the switches of both paths, so a new code reaches both paths on the same clock edge.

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
| clk | input | 1 MHz receiver symbol clock, edges well inside 1.5 ns |
| rst_n | input | asynchronous reset, active low, selects 18 dB and trim code 3 |

pga_iq has the same pins with two signal paths. inp_i and inp_q take the place of inp, and out_i and out_q, each driving 2 pF, take the place of out.

## Gain codes

| code | gain1 | gain0 | leg_on[2:0] | legs on | Rf | Cf | nominal gain (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 3 | 1 | 1 | 000 | none | 1.68 Mohm | leg 0 | 18 |
| 2 | 1 | 0 | 001 | 1 | 840 kohm | leg 0 and 1 unit | 12 |
| 1 | 0 | 1 | 011 | 1 and 2 | 420 kohm | leg 0 and 3 units | 6 |
| 0 | 0 | 0 | 111 | 1, 2 and 3 | 210 kohm | leg 0 and 7 units | 0 |

Leg 0 (eight 210 kohm units) is always connected. Legs 1, 2 and 3 hold Rf, Rf/2 and Rf/4 with one, two and four Cf units, and each is switched in at the summing node by leg_on0, leg_on1 and leg_on2. Rin is 200 kohm, built of four 200 kohm units in two strings of two that are placed in parallel, which halves the mismatch of a single bar. The gain from the source EMF is Rf/(Rin + Rs), with the 10 kohm source Rs, which is 8 (18.06 dB) at code 3. Leg 0's Cf (about 0.107 pF at trim code 3) is smaller than each unit of legs 1 to 3 (about 0.156 pF), because the op-amp's bandwidth and the drawn Rf string's own capacitance add the most to the real pole at 18 dB, where only leg 0 is on. The units were sized on the extracted block so that every code's real pole sits near the Sallen-Key pair (Pole placement, below). The gain that each code gives on the transistors is in the function bench's table, under Clock, reset and gain changes.

## Using knitpga

### Supply and reference

Connect vdd and vss to a supply of 1.62 to 1.98 V. Source a 1 uA reference current into ibias, which feeds an NMOS diode (w=4, l=16) in pga_bias. Every bias current in knitpga is mirrored from this reference and no block biases itself, so nothing works until the reference flows. The benches take it from vdd through a current source. At tt one path draws 43.1 uA from vdd at its operating point and pga_iq 80.2 uA, reference included (power and iq_power benches of `signoff run signoff/knitpga.toml`, three blocks extracted).

### Common mode

vcm is an output at 0.361 vdd, which is 0.65 V at 1.8 V and 0.585 V at 1.62 V. In pga_vcm a divider of 72 res_high_po half units (1.66 Mohm) sets it at the tap 26 of 72. A 3 Mohm and 32 pF low-pass filters it, the resistor built of 36 units and the capacitor of 18 MIM units, and ota_vcm buffers it into 20 pF of decoupling in 12 MIM units. Stage 1 takes vcm at its + input through a further 1 Mohm and 21 pF filter. out rests at vcm, so the next stage can use vcm as its reference. Note that the benches load vcm with nothing but knitpga's own stages 1, and a load of your own on the pin has not been simulated. The divider also passes supply ripple to vcm, which sets the supply rejection at the low end of the band (Supply rejection, below).

The divider has four more taps, at 20, 25, 27 and 32 of 72 (trip_lo, low_lo, low_hi and trip_hi), for the thresholds of a gain-control loop that is not built yet. They are ports of pga_vcm, left unloaded in pga_top and pga_iq. On the extracted pga_vcm at tt they read 0.500, 0.625, 0.675 and 0.800 V, with vcm at 0.650 V (doc/design_notes.md, pga_vcm drawn).

### Clock, reset and gain changes

Drive clk with the 1 MHz receiver symbol clock. Its edges must lie well inside the 1.5 ns largest transition of the standard cells' Liberty, as a clock buffer gives. With 2 ns edges, gain_ctrl's synchroniser flops race in simulation at fast_hot, and a new code reached an enable one edge early (doc/design_notes.md, Logic as simulated). The function bench drives clk with 200 ps edges through 100 ohm.

Pulling rst_n low resets gain_ctrl asynchronously and selects 18 dB with no leg on and trim code 3. With rst_n held low the chain runs at 18 dB with clk stopped, which is how the ac, noise and THD benches run it.

rst_n is asserted asynchronously, but its release must come from the clk domain, because gain_ctrl has no reset synchroniser of its own. The OpenROAD flow times the release (recovery and removal) against clk on that assumption.

gain1, gain0 and trim2 to trim0 are static pins. gain_ctrl samples all five on the rising edge of clk through a two-flop synchroniser and loads the leg and trim enables only when two successive synchronised samples agree. A new code therefore reaches the switches on the fourth rising clk edge after the pins settle, 3 to 4 us later at 1 MHz, and all legs and trim units switch on that one edge. Pins that change a few nanoseconds apart never select a third code on the way. Every synchroniser flop resets to the reset codes, so after rst_n is released the enables hold their reset values until the pins' own codes arrive on the fourth edge. The Icarus tests in tests/test_gain_ctrl.py check this over 640 changes of the gain and trim pins with up to 5 ns of skew around the clock edges, and over the release of reset at six pin codes, on the RTL and on the mapped cells.

The function bench runs pga_iq and steps the code from 3 down to 0 through the logic every 60 us, with quadrature 100 kHz tones of 20 mV peak at the two sources, a sine into inp_i and a cosine into inp_q. It reads every leg and trim enable before each clock edge and voids the run on any wrong level. At every corner all 2874 enable samples held their levels, and the I path gave these gains (three blocks extracted, function bench of `signoff run signoff/knitpga.toml`):

| corner | code 3 (dB) | code 2 (dB) | code 1 (dB) | code 0 (dB) | worst gain error, both paths (dB) | out_q against out_i, farthest from 90 deg (deg) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 17.975 | 11.959 | 5.928 | -0.078 | 0.078, code 0 | 90.023, code 3 |
| slow_cold | 18.066 | 12.052 | 6.017 | 0.012 | 0.067, code 3 | 90.038, code 3 |
| fast_hot | 17.847 | 11.834 | 5.806 | -0.204 | 0.204, code 0 | 90.013, code 3 |
| fast_low | 17.831 | 11.827 | 5.802 | -0.209 | 0.209, code 0 | 90.011, code 3 |

The Q path reads within 0.003 dB of the I path at every code and corner, and at codes 2, 1 and 0 out_q lies within 0.002 deg of 90 deg from out_i.

![Output as the gain code steps](gain_steps.png)

*Output as the gain code steps from 3 to 0 through gain_ctrl (tt, three blocks extracted, `make plots`, which runs `signoff sim signoff/knitpga.toml codes noise thd function --corner tt`).*

### Corner trim

The resistors and capacitors of the kit spread by a factor of 1.25 to 0.77 in their RC product over the specified corners, and by 1.31 to 0.735 where their corner is paired against process and temperature (worked from the kit's corner values, not simulated). The trim code sets every low-pass capacitor (each Cf leg of stage 1, C1 and C2 of the Sallen-Key stage) to 0.70 + 0.10 t of its default, so all three poles move together and the shape holds. Reset selects code 3, the default, and every response row of the specification is met there at the four corners without trimming.

Each trim unit is a MIM capacitor of 0.1, 0.2 or 0.4 of its section, in series with a switch. In stage 1 the switch is an NMOS on the summing-node side of its leg, where the voltage stays at vcm. C2's units are switched to vss. C1's units hang from the output and see its whole swing, so their switches are transmission gates (an NMOS with an lvt PMOS, driven by a local inverter for each bit), sized from a DC sweep of the switch on the schematic at the slow, cold corners (design review DR13). An off unit floats on its capacitor and follows its node. The op-amps' and the drawn wiring's part of each time constant does not scale, so a step moves the corner by 6 to 12 % rather than by the capacitor factor, and at every corner in the second table below the code nearest 470 kHz lies within 6 % of it.

The corner at each code at tt, from the trim bench at tt (three blocks extracted, `make interferer`, which runs it first at each corner):

| trim code | 0 | 1 | 2 | 3 (reset) | 4 | 5 | 6 | 7 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| capacitance factor | 0.70 | 0.80 | 0.90 | 1.00 | 1.10 | 1.20 | 1.30 | 1.40 |
| upper -3 dB corner at tt (kHz) | 620.6 | 554.6 | 500.9 | 460.7 | 422.6 | 391.9 | 367.0 | 344.9 |

The code that the trim bench picks, and the upper corner there and at the reset code (three blocks extracted, `make interferer` at the first five corners and `make cross` at the other four):

| corner | tt | slow_cold | fast_hot | fast_low | fast_cold | cross_slow | cross_fast | cross_fast_low | slow_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| picked code | 3 | 1 | 5 | 5 | 6 | 7 | 0 | 0 | 0 |
| upper corner there (kHz) | 460.7 | 470.6 | 480.9 | 479.4 | 482.0 | 484.5 | 465.9 | 464.1 | 495.2 |
| upper corner at code 3 (kHz) | 460.7 | 387.7 | 563.5 | 561.3 | 602.4 | 641.1 | 340.6 | 339.6 | 362.9 |

To choose the code on a chip, measure the upper corner at code 3 once in production and take the code that the steps of the first table bring nearest 470 kHz, or read the code from the second table when the process corner and the temperature are known. The `trim` bench does the same search on transistors at any corner (`make sim BENCH=trim CORNER=...`). The code is static, and an on-chip tuning loop against clk is not part of knitpga.

### Input and load

inp is AC coupled by Cin (42 pF in 24 MIM units), so you can connect the mixer output at any DC level. Well above the high-pass the input looks like Rin (200 kohm) into the virtual ground of stage 1. The gain and the lower corner count the source resistance together with Rin. Every figure in this datasheet is taken from the source EMF through 10 kohm, and with another source resistance Rs the gain scales as Rf/(Rin + Rs) and the lower corner as 1/(2 pi (Rin + Rs) Cin).

out is the output of the Sallen-Key follower. It rests at vcm and swings 400 mVpp about it at full scale. The benches load it with 2 pF, and no other load has been simulated. In pga_iq the same holds for inp_i, inp_q, out_i and out_q.

## Results

Every figure comes from one of the runs below. In every one of them the three drawn blocks, pga_stage1 (with opamp_s1 and its trim units), pga_sk (with opamp_sk) and pga_vcm (with ota_vcm), are extracted from their layouts with capacitance only. pga_bias is simulated from its schematic with junction areas and estimated wire loads, and so are the wires of the leg and trim enables between the blocks. gain_ctrl runs on the standard cells that `make rtl` extracts from the kit's layouts with Magic, with their junction areas and node capacitance. Gains are taken from the source EMF at the 18 dB code and the reset trim code 3 unless a code is named.

| run | figures |
| --- | --- |
| `signoff run signoff/knitpga.toml` | specification rows of pga_top and pga_iq, the function bench's gains and I/Q phase, the model bench's pole placement and trim check |
| `signoff run signoff/pga_stage1.toml`, `signoff run signoff/pga_sk.toml`, `signoff run signoff/pga_vcm.toml` | DRC, LVS, extraction, LEF, planted fault and loop margin of each drawn block |
| `make extraction-record` | the chain's figures extracted and on the schematic, side by side |
| `make codes` | upper corner at each gain code and corner |
| `make plots`, which runs `signoff sim signoff/knitpga.toml codes noise thd function --corner tt` | the plots at tt, and the response plot from the sign-off run's ac bench |
| `make psrr` | supply rejection at each corner |
| `make stability-mismatch` | loop margins over mismatch at slow_cold and fast_hot |
| `make interferer`, `make cross`, `make thd-trim` | trim codes, full scale with an interferer, the crossings and THD near the band edge |
| `make model-record` | the model record with a GFSK-like baseband |

The sign-off runs quoted here come from one run of `.ci/run` from a fresh clone. `signoff run signoff/knitpga.toml` ended SIGNOFF OPEN, which means that every row that failed is on signoff/pending. Only the I/Q phase mismatch at 470 kHz missed (I and Q paths, below). Every other row was met, and all five planted faults were caught. `signoff run signoff/pga_stage1.toml`, `signoff run signoff/pga_sk.toml` and `signoff run signoff/pga_vcm.toml` each ended SIGNOFF PASS. Note that the sign-off tool marks the transistor rows "met on the schematic", because pga_bias and gain_ctrl have no layout of their own in the run. The three drawn blocks are extracted in those rows all the same.

### Rows at every corner

All figures are from `signoff run signoff/knitpga.toml` on pga_top, three blocks extracted. The gain error row runs the whole pga_iq.

| row | limit | tt | slow_cold | fast_hot | fast_low |
| --- | --- | --- | --- | --- | --- |
| gain at 100 kHz (dB) | 17 to 19 | 17.99 | 18.08 | 17.86 | 17.85 |
| lower -3 dB corner (kHz) | 12 to 26 | 17.8 | 15.1 | 21.7 | 21.6 |
| upper -3 dB corner (kHz) | 350 to 620 | 461 | 388 | 564 | 561 |
| attenuation at 2 MHz (dB) | 25 or more | 38.6 | 43.3 | 33.1 | 33.2 |
| input noise, 18 to 470 kHz, source excluded, from .noise (uV rms) | 100 or less | 52.9 | 48.0 | 56.2 | 56.5 |
| THD, 50 kHz at 400 mVpp out (dB) | -40 or less | -73.2 | -74.5 | -68.6 | -65.0 |
| gain error over the four codes, whole pga_iq in transient, worst of both paths (dB) | 1 or less | 0.08 | 0.07 | 0.20 | 0.21 |
| stage 1 phase margin, lowest of four gain codes and trim codes 0, 3 and 7 (deg) | 50 or more | 86.4 | 92.5 | 76.9 | 77.8 |
| Sallen-Key phase margin, lowest of trim codes 0, 3 and 7 (deg) | 50 or more | 70.0 | 70.6 | 64.9 | 65.1 |
| vcm buffer phase margin (deg) | 50 or more | 95.7 | 95.0 | 96.7 | 96.9 |

Every row is met at every corner. The noise deck raises gmin to 1e-10 S, because with gain_ctrl's extracted cells the .noise analysis's own operating-point solve otherwise fails at fast_hot and fast_low and falls back to a transient operating point, which reads the noise several hundred times too high (doc/design_notes.md, Sign-off of the I and Q paths).

The lowest margins of both loops come at trim code 7, where the trim units add the most capacitance, and stage 1's at 0 dB with every leg on. The same figures with every block on its schematic are under Extracted and schematic figures, below.

### Rows at tt

| row | limit | tt |
| --- | --- | --- |
| power, 1 uA reference included (uW) | 180 or less | 77.6 |
| power, stretch (uW) | 100 or less | 77.6 |
| stage 1 phase margin, lowest of 30 mismatch samples (deg) | 50 or more | 85.7 |
| Sallen-Key phase margin, lowest of 30 mismatch samples (deg) | 50 or more | 68.2 |
| vcm buffer phase margin, lowest of 30 mismatch samples (deg) | 50 or more | 95.4 |
| output offset against vcm, mean and 3 sigma of 30 samples, stretch (mV) | 15 or less | -10.7 to +7.8 |

These figures are from `signoff run signoff/knitpga.toml` on pga_top, three blocks extracted. Power is specified at typical, and the mismatch samples use a fixed seed. The two stretch rows are printed only and gate nothing. Every row is met.

### I and Q paths

pga_iq has rows of its own, from the iq_ac, iq_power and function benches of `signoff run signoff/knitpga.toml` (three blocks extracted in both paths). iq_ac feeds the supply through 2 ohm and 2 nH, for the bond wire, the pad and the shared rail, so that both paths' currents meet there as on the chip. Without mismatch the two paths read the same to every printed digit, so one line gives each path's figure.

| row | limit | tt | slow_cold | fast_hot | fast_low |
| --- | --- | --- | --- | --- | --- |
| gain at 100 kHz, I path and Q path (dB) | 17 to 19 | 17.99 | 18.08 | 17.86 | 17.85 |
| lower -3 dB corner, I path and Q path (kHz) | 12 to 26 | 17.8 | 15.1 | 21.7 | 21.6 |
| upper -3 dB corner, I path and Q path (kHz) | 350 to 620 | 461 | 388 | 564 | 561 |
| attenuation at 2 MHz, I path and Q path (dB) | 25 or more | 38.6 | 43.3 | 33.1 | 33.2 |
| crosstalk at 100 kHz from one path's input to the other path's output, against the driven path's output, worse direction (dB) | -60 or less | -125.9 | -128.6 | -118.8 | -118.5 |
| out_q against out_i for quadrature 100 kHz inputs, farthest from 90 deg over the four gain codes, whole circuit in transient (deg) | 88 to 92 | 90.023 | 90.038 | 90.013 | 90.011 |

The mismatch and power rows run at tt. The mismatch rows take I minus Q over 30 mismatch samples with a fixed seed and give the mean and 3 sigma.

| row | limit | tt | status |
| --- | --- | --- | --- |
| I/Q gain mismatch at 100 kHz (dB) | -0.1 to 0.1 | -0.045 to +0.042 | met |
| I/Q gain mismatch at 470 kHz (dB) | -0.1 to 0.1 | -0.073 to +0.070 | met |
| I/Q phase mismatch at 100 kHz (deg) | -0.5 to 0.5 | -0.149 to +0.153 | met |
| I/Q phase mismatch at 470 kHz (deg) | -0.5 to 0.5 | -1.11 to +1.12 | missed, pending |
| pga_iq power, both paths, 1 uA reference included (uW) | 180 or less | 144.3 | met |
| pga_iq power, stretch (uW) | 155 or less | 144.3 | met |

The I/Q phase mismatch at 470 kHz is not met, and signoff/pending lists it. Its 3 sigma spread is 1.12 deg, a sigma of about 0.37 deg against the 0.17 deg that the 0.5 deg limit allows at 3 sigma. Near the corner the phase of each path moves fast with its pole frequencies, by 1.15 deg for each 1 % of the Sallen-Key pair's time constant, so small differences between the paths' resistors, capacitors and op-amp bandwidths show up there. On the design before pga_sk and pga_vcm were drawn, the passive units alone gave 0.207 deg at 1 sigma (the same mismatch run with the transistors' mismatch switched off in a scratch copy of the deck, stage 1 extracted), mostly from R1 and R2 of pga_sk and the small Cf and C2 units, so they exceed the limit by themselves at 3 sigma. The transistors gave about 0.25 deg more. Four designs have been run against this row, reading 1.54, 1.56, 1.03 and 1.12 deg at 3 sigma: the first bias, pga_bias and opamp_s1 sized for matching, opamp_sk's bias sized as well, and the current design with pga_sk and pga_vcm drawn and Rin in four units (signoff/pending). Meeting the row needs larger resistor and capacitor units at the same values in pga_sk and in stage 1's Cf legs, which changes two drawn blocks, and this has not been done. If your demodulator needs the I/Q phase match near the band edge, calibrate it in the receiver.

The gain mismatch at 470 kHz is met since Rin was split into four units. A single Rin bar of 0.35 by 200 um set most of each path's gain spread, and the network of four halves its mismatch (doc/design_notes.md, Rin in four units). At 100 kHz, in the middle of the band, both rows are met.

### Response

![Response at 18 dB at every corner](response.png)

*Response at 18 dB at every corner (three blocks extracted, ac bench of `signoff run signoff/knitpga.toml`, drawn by `make plots`).*

The rows are specified at the 18 dB code. Every code's real pole sits near the Sallen-Key pair, so the upper corner moves by under 1.5 % with the gain code at every corner (three blocks extracted, `make codes`):

| gain code | tt (kHz) | slow_cold (kHz) | fast_hot (kHz) | fast_low (kHz) |
| --- | --- | --- | --- | --- |
| 3 (18 dB) | 461 | 388 | 564 | 561 |
| 2 (12 dB) | 459 | 385 | 563 | 562 |
| 1 (6 dB) | 458 | 383 | 563 | 562 |
| 0 (0 dB) | 461 | 385 | 569 | 568 |

![Response at each gain code](response_codes.png)

*Response at each gain code (tt, three blocks extracted, `make plots`).*

### Noise and distortion

The input-referred noise density at tt is about 76 nV/rtHz at 100 kHz and rises toward both edges of the pass band, to 157 nV/rtHz at 10 kHz. Integrated from 18 to 470 kHz it gives the 52.9 uV rms of the noise row (noise bench of `signoff run signoff/knitpga.toml`, three blocks extracted). Because the source resistor is made noiseless, the figure is knitpga's own.

![Input-referred noise density](noise.png)

*Input-referred noise density at 18 dB, from .noise (tt, three blocks extracted, `make plots`).*

The THD bench sets the 50 kHz tone for 400 mVpp at out, lets the high-pass settle for 120 us and takes the spectrum of the last ten periods. The THD at tt is -73.2 dB, and -65.0 dB at fast_low, the worst corner (three blocks extracted, `signoff run signoff/knitpga.toml`).

![Output spectrum of the 50 kHz tone](thd_spectrum.png)

*Output spectrum of the 50 kHz tone at 400 mVpp (tt, three blocks extracted, `make plots`).*

### Supply rejection

`make psrr` runs the chain at the 18 dB code and the reset trim code 3 with a 1 V ac ripple on vdd, the 1 uA reference drawn from vdd and the source held at its DC level (doc/psrr_record.md, three blocks extracted). The rejection is the ripple on vdd over the ripple that reaches out against vcm, so a larger figure is better. No row of the specification covers it, and 30 dB from 18 to 470 kHz is the aim.

| corner | 1 kHz (dB) | 10 kHz (dB) | 18 kHz (dB) | 100 kHz (dB) | 470 kHz (dB) | 1 MHz (dB) | 2 MHz (dB) | 30 dB aim, 18 to 470 kHz |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 20.4 | 21.5 | 27.0 | 50.9 | 37.5 | 41.0 | 47.5 | missed at 18 kHz |
| slow_cold | 19.4 | 22.8 | 28.8 | 51.0 | 33.5 | 39.6 | 46.7 | missed at 18 kHz |
| fast_hot | 21.6 | 20.2 | 25.0 | 48.4 | 36.5 | 37.7 | 44.3 | missed at 18 kHz |
| fast_low | 21.3 | 19.8 | 24.7 | 51.1 | 33.4 | 35.9 | 43.3 | missed at 18 kHz |

![Supply rejection](psrr.png)

*Supply rejection at out against vcm at every corner (three blocks extracted, `make psrr`).*

The rejection is lowest at 18 kHz at every corner, 24.7 dB at worst (fast_low), and so misses the 30 dB aim at the low end of the band. There the vcm divider sets it. vcm is 0.361 of vdd by design, its filter still passes part of the ripple at 18 kHz, and stage 1 raises the ripple at its + input by its noise gain of 9 against a source that does not follow vdd (a scratch copy of the deck with each block on its own supply, doc/design_notes.md). More filtering of vcm, in pga_vcm or in stage 1's vcm filter, would raise it, and neither has been changed. At 470 kHz the rejection is 33.4 to 37.5 dB. Below about 30 kHz the ripple reaches out attenuated by only 19 to 29 dB, so filter such ripple on the supply ahead of knitpga. The input pair of opamp_sk sits in an n-well tied to its tail, which keeps ripple off the Sallen-Key stage's 400 kohm node (design review DR18).

### Loop margins over mismatch

The specification's mismatch rows run at tt only. `make stability-mismatch` runs the stability bench with 30 mismatch samples at slow_cold and fast_hot as well (doc/stability_mismatch_record.md, three blocks extracted). Each margin is the lowest over the trim codes 0, 3 and 7, and for stage 1 over the four gain codes.

| corner | loop | nominal (deg) | lowest of 30 samples (deg) | mean (deg) | sigma (deg) |
| --- | --- | --- | --- | --- | --- |
| slow_cold | stage 1 | 92.5 | 92.2 | 92.5 | 0.14 |
| slow_cold | Sallen-Key | 70.6 | 68.6 | 70.7 | 1.44 |
| slow_cold | vcm buffer | 95.0 | 94.7 | 95.1 | 0.16 |
| fast_hot | stage 1 | 76.9 | 76.2 | 76.9 | 0.41 |
| fast_hot | Sallen-Key | 64.9 | 63.4 | 65.0 | 0.83 |
| fast_hot | vcm buffer | 96.7 | 96.4 | 96.7 | 0.15 |

Every sample keeps 50 deg or more. The lowest sample of any loop is the Sallen-Key loop's 63.4 deg at fast_hot, and the Sallen-Key loop spreads the most at slow_cold, with a sigma of 1.44 deg.

### Logic

These rows are judged once, at tt. The logic bench runs the model and the RTL with a self-checking bench, the reset test runs the RTL in Icarus, and the kit's OpenROAD flow times its own slow and fast Liberty corners with a 5 % derate (`signoff run signoff/knitpga.toml`).

| row | limit | figure |
| --- | --- | --- |
| logic bench failures | 0 | 0 |
| outputs unknown after reset | 0 | 0 |
| worst setup slack, slow and fast corners (ns) | 0 or more | 976.06 |
| worst hold slack, slow and fast corners (ns) | 0 or more | 0.108 |
| routing and DRC violations | 0 | 0 |

In every circuit run gain_ctrl is the Yosys netlist on sky130_fd_sc_hd cells that `make rtl` extracts from the kit's layouts with Magic, because the kit's SPICE netlists of the cells carry only w and l, with no junction areas and no node capacitance. On those netlists a flop's latch nodes held too little charge, and gain_ctrl lost a stored bit at fast_hot (design review DR17). The function bench runs at ngspice's default integration and tolerance and checks every leg and trim enable once a clock period at every corner.

### Drawn blocks

Three blocks are drawn in Magic from the kit's device generators, each by two Tcl scripts in layout/ (the op-amp, then the block around it), which `make layout` runs into build/layout. Each script writes the block's GDS and, with `lef write -hide`, its LEF (CLASS BLOCK, the port labels as pins and the rest as one obstruction). Each block has a sign-off configuration of its own, which checks DRC in the kit's KLayout deck and in Magic's full rules, LVS in netgen, the extraction and the LEF, catches a planted fault, and gives the block's loop margin extracted at its real load. All three ended SIGNOFF PASS in the run quoted here, with no DRC error in either deck.

| block | scripts | size (um) | area (um2) | LVS match | extracted wiring (fF) | LEF pins | planted fault, caught by |
| --- | --- | --- | --- | --- | --- | --- | --- |
| pga_stage1 | layout/opamp_s1.tcl, layout/pga_stage1.tcl | 260 x 293.6 | 76336 | 133 devices, 13 ports | 4509 | 13 | cf_via_missing, LVS |
| pga_sk | layout/opamp_sk.tcl, layout/pga_sk.tcl | 147.5 x 177.1 | 26124 | 53 devices, 9 ports | 901 | 9 | sk_pair_unit_swapped, LVS |
| pga_vcm | layout/ota_vcm.tcl, layout/pga_vcm.tcl | 269.9 x 232.7 | 62806 | 152 devices, 9 ports | 2849 | 9 | low_lo_on_low_hi, LVS |

cf_via_missing leaves out the via of one leg-3 Cf unit, sk_pair_unit_swapped draws one unit of opamp_sk's input pair as the other device, and low_lo_on_low_hi puts the low_lo port label on the low_hi tap's track. Each block's loop margin, from its own bench at its real load (`signoff run signoff/BLOCK.toml`), is the lowest of the four gain codes and the trim codes 0, 3 and 7 for stage 1, and of the trim codes 0, 3 and 7 for the Sallen-Key stage:

| bench | load | limit | tt (deg) | slow_cold (deg) | fast_hot (deg) | fast_low (deg) |
| --- | --- | --- | --- | --- | --- | --- |
| stage1_loop, pga_stage1 | pga_sk, pga_vcm, pga_bias and the 10 kohm source | 50 or more | 86.5 | 92.6 | 77.0 | 77.9 |
| sk_loop, pga_sk | fed by stage 1, loading out with 2 pF | 50 or more | 70.0 | 70.6 | 64.9 | 65.1 |
| vcm_loop, pga_vcm | the stage-1 vcm filters of both paths | 50 or more | 102.2 | 100.7 | 104.3 | 104.6 |

pga_stage1 holds Cin and the vcm filter as arrays of 29.4 um MIM units, and the 22 Rf units of the four legs in one interleaved row with dummies at both ends. Rin's four units lie in a row of their own in the order A B B A between two dummies, so both strings have their centroid in the middle. The Cf array has eight columns in the leg order 3 2 3 1 0 3 2 3, so that every leg has its centroid in the middle, and each column holds a fixed Cf unit and its three trim units inside a ring of dummies. The twelve trim switches sit beside the leg switches on the summing-node side. opamp_s1's input pair is drawn common-centroid in two rows with dummies, in an n-well of its own tied to the tail, and its bias mirror row holds fourteen fingers of w=4, l=6 with a dummy at each end.

![pga_stage1 layout](layout_pga_stage1.png)

*pga_stage1 as drawn (`make layout-plot`, from the GDS that `make layout` writes).*

pga_sk holds R1 and R2 as four straight 99.9 um units each, interleaved A B B A A B B A between two dummies. C1's four fixed units, C2 and all their trim units lie in one 7 by 6 MIM array inside a ring of dummies, with the trim switches beside it. opamp_sk's input pair is common-centroid with dummies in an n-well tied to its tail, and its load mirror is drawn side by side. Its diode, tail and output sources are drawn as fingers of 3, 10.15 and 17.38 um, and the schematic names the same fingers.

![pga_sk layout](layout_pga_sk.png)

*pga_sk as drawn (`make layout-plot`, from the GDS that `make layout` writes).*

pga_vcm holds the divider as 72 units in one row between two dummies, ordered so that every group of units below a tap has its centroid at the row's centre, which keeps the tap ratios under a linear gradient. The 3 Mohm filter resistor is 36 straight units, and the 32 pF filter and 20 pF decoupling capacitors are 18 and 12 MIM units in one 8 by 5 array whose end columns are dummies.

![pga_vcm layout](layout_pga_vcm.png)

*pga_vcm as drawn (`make layout-plot`, from the GDS that `make layout` writes).*

### Extracted and schematic figures

`make extraction-record` runs the ac, noise, thd, power and stability benches of signoff/knitpga.toml at the four corners twice, once with pga_stage1, pga_sk and pga_vcm extracted and once with every block from its schematic (`--schematic`), with no mismatch samples. pga_bias and gain_ctrl's cells are the same in both runs (doc/extraction_record.md):

| figure | limit | tt extracted | tt schematic | slow_cold extracted | slow_cold schematic | fast_hot extracted | fast_hot schematic | fast_low extracted | fast_low schematic |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| gain at 100 kHz (dB) | 17 to 19 | 17.99 | 18.09 | 18.08 | 18.20 | 17.86 | 17.93 | 17.85 | 17.92 |
| lower -3 dB corner (kHz) | 12 to 26 | 17.83 | 23.72 | 15.12 | 19.47 | 21.66 | 30.12 | 21.58 | 29.99 |
| upper -3 dB corner (kHz) | 350 to 620 | 460.8 | 546.9 | 387.8 | 452.5 | 563.7 | 682.7 | 561.5 | 680.9 |
| attenuation at 2 MHz (dB) | 25 or more | 38.56 | 33.63 | 43.32 | 38.61 | 33.06 | 27.81 | 33.22 | 27.93 |
| input noise, 18 to 470 kHz (uV rms) | 100 or less | 52.94 | 52.37 | 47.96 | 47.05 | 56.15 | 55.83 | 56.53 | 56.03 |
| THD, 50 kHz at 400 mVpp out (dB) | -40 or less | -73.17 | -71.43 | -74.50 | -74.99 | -68.59 | -67.50 | -64.99 | -64.60 |
| supply power, 1 uA reference included (uW) | 180 or less at tt | 77.59 | 77.82 | 68.03 | 68.19 | 87.46 | 87.77 | 69.56 | 69.81 |
| stage 1 phase margin (deg) | 50 or more | 86.38 | 98.44 | 92.49 | 108.1 | 76.89 | 87.55 | 77.76 | 87.45 |
| Sallen-Key phase margin (deg) | 50 or more | 69.96 | 72.20 | 70.57 | 72.14 | 64.90 | 66.85 | 65.05 | 66.95 |
| vcm buffer phase margin (deg) | 50 or more | 95.72 | 96.00 | 95.02 | 95.16 | 96.71 | 96.92 | 96.87 | 97.09 |

The extracted figures are those of the sign-off run to the last printed digit. The capacitors of stage 1 and of pga_sk were sized on the extracted blocks, whose wiring adds to every low-pass time constant, so the schematic alone reads the upper corner 17 to 21 % higher and peaks by 0.9 to 1.2 dB above its 100 kHz gain, against 0.2 dB extracted (gain_peak in the ac logs of the same two runs). The ac bench takes both -3 dB corners from the peak gain, so that peaking also moves the schematic's lower corner up by about a third. On the schematic alone both corners miss their limits at fast_hot and fast_low, and only the extracted chain is signed off. The schematic's stage-1 margin reads 10 to 16 deg higher, because the drawn block adds capacitance at the summing node and the output. opamp_sk's bias sources are named in the schematic as the fingers that are drawn, so its current is the same in both, and power moves by 0.4 % or less, noise by 2 % or less and THD by under 2 dB.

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

Every row is met. The trip points at the corners sit on the ramp's 0.5 mV steps. The mismatch samples include the divider's own mismatch, about 0.7 mV at 1 sigma, and three of the four sit within 0.7 mV of the limit. These figures come from `signoff sim signoff/knitpga.toml det` on a fresh clone, at the four corners with four cores (200 s in all, about 3 min a corner beside the other runs) and with 30 samples at tt with four cores (976 s, 58.5 core-minutes). The CI time that the README gives was measured before the det bench was added, which adds about that much work to each run.

An output changes 102 to 309 ns after the falling edge of clk (fast_hot to slow_cold, inputs within 0.5 mV of a threshold, det bench), well inside the half period before the rising edge on which the loop is to read it. Each comparator draws a steady tail current of about 140 nA, so one pga_det takes about 0.8 uA at tt and 1.5 uA at fast_hot (scratch deck), more than the 0.3 uA of switching current budgeted for it. In a scratch deck with two pga_det on pga_vcm's taps as in pga_iq, the thresholds at the falling edges sat within 0.4 mV of their ideal taps and moved by at most 0.82 mV in the 300 ns after an edge (fast_hot).

pga_det is not yet placed in pga_iq, and the gain-control loop in gain_ctrl, the agc bench and the I/Q model of the loop are not built (doc/design_notes.md, Gain-control loop, first netlist). Two findings hold the detector back. Its four input pairs load a path's output with 1.8 to 2.5 pF, about as much as the 2 pF load again, which took the Sallen-Key margin from 64.9 to 55.6 deg at fast_low in a scratch copy of the stability bench, and with both detectors in pga_iq the function bench ran past its 30-minute time-out at tt (doc/design_notes.md, pga_det).

## Large signals

### Full scale with a 2 MHz interferer

The full scale with an adjacent-channel interferer is the largest wanted output at which the wanted tone's gain moves by 1 dB or less against the same run without the interferer. `make interferer` sweeps the wanted level from 200 to 1000 mVpp at the 18 dB code on transistors, with the three blocks extracted, at the reset trim code 3 and at the code that the trim bench picks at each corner, with a 100 kHz wanted tone and a 2 MHz tone 17 dB larger at the 10 kohm source. For the current design the sweep ran to the end, but its record script stopped before writing the record. At slow_cold and trim code 1 the bench's settling check voided the run at 700 mVpp (the output still moved by 0.078 dB over the last four periods), and the script refuses a voided run that may lie under a case's 1 dB point. doc/interferer_record.md therefore still holds the record of an earlier design and does not apply. The table below is read from the sweep's own run logs (each run's post.log under build/interferer of that `make interferer` run, three blocks extracted). The trim step, which runs first, completed at every corner and gives the trim tables under Corner trim.

| corner | full scale at code 3 (mVpp) | stage 1 at 400 mVpp, code 3, lowest above vss (mV) | picked code | full scale there (mVpp) | stage 1 at 400 mVpp there, lowest above vss (mV) |
| --- | --- | --- | --- | --- | --- |
| tt | 600 | 90 | 3 | 600 | 90 |
| slow_cold | 700 | 78 | 1 | 600 or more, the 700 mVpp run voided (800 mVpp reads -1.86 dB) | 22 |
| fast_hot | 600 | 85 | 5 | 600 | 128 |
| fast_low | 400 | 17 | 5 | 500 | 30 |
| fast_cold (ff, 1.62 V, -40 C, res and cap low, not a corner of the specification) | 400 | 4 | 6 | 500 | 11 |

At the reset code the full scale with the interferer is 400 mVpp at fast_low and fast_cold, where stage 1 comes within 17 and 4 mV of vss at 400 mVpp and the wanted tone's THD rises to -37.4 and -38.4 dB. The code that the trim bench picks there lowers the real pole and gives 500 mVpp. If your receiver must take a 400 mVpp wanted signal with an adjacent-channel interferer 17 dB above it at the fast corners, use the trimmed code. At slow_cold the picked code 1 raises the pole, and its full scale is at least 600 mVpp. Runs past the 1 dB point at fast_cold (800 to 1000 mVpp at code 3, 1000 mVpp at code 6) were voided by the same settling check.

Stage 1 passes the 2 MHz tone with the gain of its real pole, so stage 1 sets the full scale with the interferer (Pole placement, under Design choices).

### Crossings

`make cross` runs the ac, stability, function and trim benches, with no mismatch samples, at five crossings of the specification's ranges that are not its corners (doc/cross_record.md, three blocks extracted). The function bench runs pga_iq there as at the corners. The trimmed rows are those of records/records.toml, at the code that the trim bench picks.

| row | limit | cross_slow (ss, 1.62 V, -40 C, res and cap low) | cross_fast (ff, 1.98 V, 85 C, res and cap high) | cross_fast_low (ff, 1.62 V, 85 C, res and cap high) | fast_cold (ff, 1.62 V, -40 C, res and cap low) | slow_hot (ss, 1.62 V, 85 C, res and cap high) |
| --- | --- | --- | --- | --- | --- | --- |
| upper -3 dB corner at the reset trim code (kHz) | 350 to 620 | 641.3, missed | 340.7, missed | 339.7, missed | 602.4, met | 363.0, met |
| trim code nearest 470 kHz | 0 to 7 | 7 | 0 | 0 | 6 | 0 |
| upper -3 dB corner at the trim code nearest 470 kHz (kHz) | 350 to 620 | 484.5, met | 465.9, met | 464.1, met | 482.0, met | 495.2, met |
| lower -3 dB corner (kHz) | 12 to 26 | 24.47, met | 13.36, met | 13.31, met | 22.95, met | 14.25, met |
| lower -3 dB corner at the trimmed code (kHz) | 12 to 26 | 25.61, met | 13.34, met | 13.29, met | 24.10, met | 14.23, met |
| gain at 100 kHz (dB) | 17 to 19 | 17.75, met | 18.16, met | 18.14, met | 17.80, met | 18.12, met |
| gain at 100 kHz at the trimmed code (dB) | 17 to 19 | 17.80, met | 18.12, met | 18.10, met | 17.86, met | 18.09, met |
| attenuation at 2 MHz (dB) | 25 or more | 29.35, met | 47.36, met | 47.52, met | 31.07, met | 45.49, met |
| attenuation at 2 MHz at the trimmed code (dB) | 25 or more | 36.80, met | 37.82, met | 38.03, met | 36.72, met | 36.05, met |
| stage 1 phase margin, lowest of four codes (deg) | 50 or more | 80.25, met | 90.98, met | 92.09, met | 83.13, met | 88.42, met |
| Sallen-Key phase margin (deg) | 50 or more | 66.21, met | 71.50, met | 71.92, met | 66.31, met | 72.09, met |
| vcm buffer phase margin (deg) | 50 or more | 96.69, met | 95.03, met | 95.17, met | 96.15, met | 95.64, met |
| gain error over the four codes, whole circuit in transient (dB) | 1 or less | 0.3131, met | 0.1391, met | 0.1206, met | 0.2598, met | 0.1053, met |

Untrimmed, the upper corner misses at the three crossings that pair the resistor and capacitor spread against process and temperature, where the RC product is 0.735 and 1.31 times nominal (worked from the kit's corner values, not simulated), more than the 350 to 620 kHz window allows for any fixed RC. At the code that the trim bench picks, every row holds at every crossing. signoff/pending lists the untrimmed miss. The record does not give the I/Q phase of the function bench at the crossings for this design.

### THD near the band edge

The trim units of C1 see the whole output swing through their transmission gates. `make thd-trim` runs a 250 kHz tone at 400 mVpp at out, at the 18 dB code, at slow_cold and cross_slow, where the switches are weakest, and at trim codes 3 and 7 (doc/thd_trim_record.md, three blocks extracted):

| corner | process, supply, temperature | trim code | out (mVpp) | THD (dB) |
| --- | --- | --- | --- | --- |
| slow_cold | ss, 1.62 V, -40 C, res and cap high | 3 | 399.9 | -58.3 |
| slow_cold | ss, 1.62 V, -40 C, res and cap high | 7 | 399.4 | -62.9 |
| cross_slow | ss, 1.62 V, -40 C, res and cap low | 3 | 400.0 | -58.0 |
| cross_slow | ss, 1.62 V, -40 C, res and cap low | 7 | 399.9 | -58.3 |

The THD stays at -58.0 dB or better at both codes, well inside the -40 dB that the specification sets for a 50 kHz tone. The switches were sized from a DC sweep on the schematic (design review DR13), and this record checks them in the chain.

## Behavioural model

A real-number SystemVerilog model of knitpga, run under Verilator, serves the chip's top-level simulations. It takes its gain, poles, noise and offset from block simulations at the same corner, and its 100 kHz gain is to be held to the transistors' within 0.5 dB (model bench of `signoff run signoff/knitpga.toml`, three blocks extracted).

| row | limit | tt | slow_cold | fast_hot | fast_low |
| --- | --- | --- | --- | --- | --- |
| model gain at 100 kHz against the transistors, worst of four codes (dB) | 0.5 or less | 0.056 | 0.036 | 0.069 | 0.070 |

The row is met at every corner. The model bench sizes the model's noise source from the same .noise analysis as the noise row, so a noise analysis that falls back to a transient operating point spoils the model as well, which the noise deck's gmin of 1e-10 S prevents.

The model is model/pga_model.sv, with the pins of pga_top (inp, out and vcm as reals). It runs the gain_ctrl RTL, and its gain and corner follow the leg and trim enables, so a gain or trim change takes effect on the fourth clock edge as on the chip. The high-pass, the real pole of each code and the Sallen-Key pair run as bilinear sections at a 10 ns step. A seeded generator adds the input-referred noise, and stage 1's output clips at the levels measured on the transistors. With no parameter file the model is the ideal design. To use the fitted values of a corner, pass `+pga_params=FILE` with the pga_params.txt that the model bench writes in its run folder, and `+pga_seed=N` to choose the noise seed.

The model has one path. To stand in for pga_iq, run two instances with the same gain, trim, clk and rst_n pins and the same parameter file, one for out_i and one for out_q. Each instance runs its own copy of gain_ctrl, which loads the same codes on the same edge when fed the same pins, so the two paths switch together as on the chip. Take vcm from either instance and give each its own `+pga_seed`, so that the noise of the two paths is uncorrelated. Two instances with one parameter file have no I/Q mismatch, so add the mismatch from the iq_ac figures (I and Q paths, under Results) where your receiver simulation needs it.

The real pole is fitted at each gain code, and each pole as a fixed time plus a part that scales with the trim factor, from ac runs at trim codes 0, 3 and 7, because the op-amps' and the wiring's part of each time constant does not scale with the trim. The share that scales is 0.68 to 0.75 for the real poles and 0.98 for the pair at tt, and 0.63 to 0.79 and 0.95 to 1.00 over the four corners. The model bench prints the model's upper corner and 2 MHz attenuation against the transistors' at trim codes 0 and 7 (three blocks extracted, model bench of `signoff run signoff/knitpga.toml`):

| corner | upper corner at code 0, model and transistors (kHz) | 2 MHz attenuation at code 0 (dB) | upper corner at code 7 (kHz) | 2 MHz attenuation at code 7 (dB) |
| --- | --- | --- | --- | --- |
| tt | 640.8 and 620.6 | 30.13 and 29.53 | 345.6 and 344.9 | 46.18 and 46.34 |
| slow_cold | 551.9 and 530.1 | 34.38 and 33.83 | 290.5 and 288.1 | 51.00 and 51.41 |
| fast_hot | 767.7 and 749.3 | 25.08 and 24.50 | 423.5 and 425.1 | 40.57 and 40.55 |
| fast_low | 762.5 and 745.4 | 25.27 and 24.69 | 422.5 and 423.9 | 40.70 and 40.68 |

At code 7 the model's corner stays within 0.9 % of the transistors', but at code 0 it reads 2.3 to 4.1 % high, and its 2 MHz attenuation stays within 0.6 dB at both codes. The model holds one Q for the pair at every trim code, while the drawn pga_sk's Q falls to about 0.92 at code 0 (Pole placement, under Design choices), which is consistent with the model's corner reading high there. Where your simulation runs at the lowest trim codes, allow for a model corner a few percent above the chip's.

The fit weights the magnitude from 1 kHz to 3 MHz and the phase to 300 kHz. The model clips stage 1 hard and has no softer distortion ahead of the clip, so it does not show the THD rise that the transistors show as stage 1 nears a rail.

`make model-record` runs a GFSK-like baseband (modulation index 0.5, 1 Msym/s, BT 0.5) at 38 mVpp from the source EMF, 418 to 425 mVpp at out, with a 2 MHz tone 17 dB above it, through the model fitted at each corner (doc/model_record.md, parameters fitted with the three blocks extracted):

| corner | SNR with noise (dB) | SNR with noise and the interferer (dB) | same, 2 MHz tone fitted out (dB) |
| --- | --- | --- | --- |
| tt | 47.9 | 20.7 | 47.9 |
| slow_cold | 49.4 | 25.2 | 49.4 |
| fast_hot | 46.6 | 15.5 | 46.6 |
| fast_low | 46.5 | 15.6 | 46.5 |

With the interferer, the SNR is set by the part of the 2 MHz tone that the filter leaves at out, which the next stage of the receiver must reject. With that tone fitted out, the SNR is within 0.1 dB of the noise-only figure, so the interferer drives stage 1 into no clipping in the model at this level.

![Model record with the 2 MHz interferer](model_record.png)

*Spectra at out with and without the 2 MHz interferer, from the model with its parameters fitted at each corner to the chain with the three blocks extracted (`make model-record`).*

## Design choices

### MIM capacitors

Every capacitor is cap_mim_m3_1. A MIM capacitor's value does not move with the voltage across it, as a MOS capacitor's does, which keeps the filter linear over its swing. At about 2 fF/um2 (a 29.4 um unit is 1.75 pF), the 42 pF of Cin fits in 24 units and the 21 pF of stage 1's vcm filter in twelve. Within each section the ratios are counts of equal units. The Cf legs 1 to 3 hold one, two and four equal units, C1 of the Sallen-Key stage is four equal units, and each unit carries its own trim units, so the gain steps, Q and the trim factor rest on unit matching rather than on an absolute value. Each capacitor's bottom plate, which carries the larger parasitic, is placed on the driven side: inp for Cin, the op-amp output for Cf and C1, and the output for the Miller capacitors. That parasitic then loads a low-impedance node instead of the summing node or the filter's inner nodes. Once drawn, the metal4 over each bottom plate adds about 0.084 fF/um2, which the extracted blocks carry.

### High-resistance poly resistors

Every resistor is res_high_po in its 0.35 um wide form. A bar gives about 1 kohm per um of length (each of Rin's four units is 200 um long for 200 kohm), so the filter's 200 kohm to 3 Mohm values fit in a few rows of straight bars. Its body has a first-order temperature coefficient of only +0.514e-3/K in the kit's device model. The larger values are built from units. Rf is made of 210 kohm units, eight, eight, four and two in the four legs, laid in one interleaved row with dummies at both ends, so the gain steps rest on unit matching. R1 and R2 of the Sallen-Key stage are four 99.9 um units each, interleaved in one row. The cost is the corner spread. The specification's corners take the kit's high resistor and capacitor corners together at slow_cold and the low ones at fast_hot, so the RC product takes its full spread, 1.254 and 0.768 times nominal worked from the kit's corner values (design review DR6, not simulated). Cf and the Sallen-Key capacitors were sized on the extracted blocks to centre the slow_cold and fast_hot upper corners in log about 467 kHz, within the 350 to 620 kHz window at the reset trim code, where they read 388 and 564 kHz (ac bench of `signoff run signoff/knitpga.toml`). The trim takes up the crossings of process and temperature against the resistor and capacitor spread, which no fixed RC can hold.

### Weak-inversion op-amps

Both op-amps run their pfet_01v8_lvt input pairs in weak inversion, where gm per unit of current is highest. This holds one path at 77.6 uW at tt with the three blocks extracted. The lvt pair still reaches a gm/Id of only 17 to 19, so opamp_s1 runs a 10 uA tail for a gm near 85 uS (block tuning runs on the schematic, doc/design_notes.md). Weak inversion also gives the least thermal noise for the current spent, and the wide pair of opamp_s1 (w=100, l=1) keeps its flicker noise low. Headroom settles the rest. At 1.62 V vcm is only 0.585 V, and at slow_cold a regular pfet_01v8 pair would have a threshold near 1.1 V against the 1.035 V between vdd and vcm (design review DR7), so both pairs are lvt. A pair in weak inversion also needs little drain-source voltage, about 110 mV, and the stage-1 load mirror is sized (w=12, l=6) so that the pair keeps 0.19 V at fast_low (schematic, doc/design_notes.md).

Each input pair sits in an n-well of its own tied to its tail. In opamp_sk this keeps supply ripple off the 400 kohm node n2, which the pair's gate-bulk capacitance had tied to vdd (design review DR18). Without body effect the pair's source-gate voltage is only 0.22 V at fast_low, so opamp_sk's load mirror (w=12, l=2) and second stage (w=63, l=1) are nfet_01v8_lvt, which hold both drains of the pair near 0.39 V there and leave it 0.21 V of room (schematic, doc/design_notes.md). That keeps the pair's gate capacitance from swinging with the signal at n2.

opamp_sk's diode, tail and output sources are drawn as fingers, which the kit's models take from other width bins than single wide devices, so they give about 11 % less than their width ratios. The schematic names the drawn fingers, and opamp_sk draws 13.3 uA at tt in a scratch operating-point deck of pga_sk on the extraction and on the schematic alike, against 14.8 uA with single devices (doc/design_notes.md, Chain with three blocks drawn). Every row holds at the lower current.

### Bias matching between the paths

The I and Q paths match in phase near 470 kHz only as well as their op-amps' bandwidths, and each op-amp takes its current from its own mirror devices (design review DR24). All bias devices therefore run in strong inversion at long lengths. pga_bias is built of w=4, l=16 units, its diode and every output unit a separate device, and gives each opamp_s1 two units (2 uA). opamp_s1's bias mirror is w=4, l=6 units at 2 uA, with the tail five units and the second stage six. opamp_sk's diode and sources are l=12. A scratch operating-point deck on the schematic reads the tails of the two paths' opamp_s1 1.13 % apart at 1 sigma over 30 samples at tt (doc/design_notes.md). What remains of the phase mismatch at 470 kHz is about 0.25 deg at 1 sigma from the transistors and 0.21 deg from the passive units (I and Q paths, under Results).

### Pole placement

The low-pass is a real pole in stage 1 followed by a Sallen-Key pole pair with a Q of 1 at the same frequency. Together they give the third-order Butterworth response with two op-amps.

The real pole is set by Rf and Cf in the feedback of stage 1. The gain legs switch Rf and Cf together, and the leg switches sit at the summing node, which stays at vcm, so their on-resistance does not move with the signal. The op-amp's finite bandwidth adds NG/wt to the pole's time constant, 72 ns at 18 dB against 16 ns at 0 dB for 20 MHz, and the drawn Rf strings add their own, about 100 ns at 18 dB and 55 ns at 0 dB (stage 1 extracted against the same netlist without its wiring capacitance, doc/design_notes.md). Both weigh most at 18 dB, where only leg 0 is on, so leg 0's Cf is smaller than the units of legs 1 to 3, and the units were sized on the extracted block so that the real pole of every gain code sits near the pair.

The Sallen-Key stage is a unity-gain follower with R1 = R2 = 400 kohm. C1 is four fixed units of 11.45 um and C2 one of 10.07 um, each with its trim units. They were sized on pga_sk's extraction, whose wiring adds capacitance across C1 and from n1 and n2 to vss. Drawn with the sizes chosen on the schematic, pga_sk alone put the pair 9 % low with a Q of 0.94, and the resized block puts it at 432.8 kHz with a Q of 0.989 (scratch deck of the extracted pga_sk at tt and trim code 3, driven from an ideal source into 2 pF, doc/design_notes.md). The trim units were not resized, and the wiring at n1 stays when they switch out, so in the same deck Q reads 0.92 at trim code 0 and 1.03 at code 7.

The model bench fits the response of the four gain codes at the reset trim code with one high-pass, one real pole for each code and one pair, and prints the placement (three blocks extracted, model bench of `signoff run signoff/knitpga.toml`):

| corner | pair (kHz) | Q | real pole at 18 dB (kHz) | at 12 dB | at 6 dB | at 0 dB | farthest from the pair |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 466.7 | 1.053 | 421.3 | 412.1 | 406.8 | 423.7 | -12.8 % |
| slow_cold | 392.0 | 1.071 | 353.8 | 339.7 | 331.4 | 341.2 | -15.4 % |
| fast_hot | 570.3 | 1.035 | 520.3 | 519.5 | 519.5 | 548.5 | -8.9 % |
| fast_low | 569.8 | 1.038 | 511.4 | 514.2 | 516.0 | 545.6 | -10.3 % |

With pga_sk and pga_vcm drawn, the fit reads the real poles 4 to 15 % below the pair and a Q of 1.035 to 1.071. Before they were drawn, the same fit read the pair at 459.8 kHz with a Q of 1.008 and every real pole within 3.1 % of it at tt (doc/design_notes.md). The response in the band did not move with the drawing. At tt the ac bench on the design before pga_sk and pga_vcm were drawn and on the current design differ by 0.04 dB or less up to 600 kHz, and by 0.11 dB at 1 MHz and 0.50 dB at 2 MHz, where the drawn blocks roll off faster (doc/design_notes.md, Model placement after the drawing). The fit weights the magnitude up to 3 MHz, so it takes that roll-off into the placement, and a lower real pole with a higher Q gives nearly the same response in the band. The upper corner moves by under 1.5 % with the gain code (`make codes`, under Response), which is the direct check that every code keeps the Butterworth shape.

The model's own parameters come from a second fit over trim codes 0, 3 and 7 together, in which each pole is a fixed time plus a part that scales with the trim factor. At tt and the 18 dB code it reads the real pole at 444 kHz and the pair at 465 kHz with a Q of 1.039 (doc/model_record.md). The model row judges the model by its gain, and the model bench also prints its corner against the transistors' at trim codes 0 and 7 (Behavioural model, above).

The high-pass is (Rin + Rs) Cin, 210 kohm with 42 pF, which places it near 18 kHz (17.5 kHz at tt in the model bench's fit, three blocks extracted). It is there to remove the mixer's DC offset and most of its flicker noise. It sits at under 2 % of the 1 MHz symbol rate, far below the 250 kHz deviation of GFSK at modulation index 0.5, to take little of the signal.

Putting the real pole in stage 1 has a cost with large signals. Stage 1 attenuates a 2 MHz interferer with one pole only, and at 18 dB it passes the interferer with a gain of about 1.8 (by hand from the nominal gain of 8 and a 470 kHz pole, not simulated). The Sallen-Key stage removes the rest after it. Stage 1 therefore sets the full scale with an interferer, as shown under Large signals.
