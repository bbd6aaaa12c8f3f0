# knitpga datasheet

knitpga is the baseband channel filter and programmable-gain amplifier of a Bluetooth Low Energy back-channel (wake-up) receiver on SKY130. Each path filters the mixer output with a third-order Butterworth low-pass at 470 kHz and an 18 kHz high-pass, and amplifies it by 0, 6, 12 or 18 dB, chosen by a two-bit gain code. A three-bit trim code moves the low-pass corner to correct for the spread of the resistors and capacitors. pga_top is one path, and pga_iq holds the I and Q paths with one bias, one common mode and one gain control between them. knitpga runs from 1.62 to 1.98 V over -40 to 85 C. At typical, one path draws 80.7 uW and pga_iq 150.2 uW, 1 uA reference included (stage 1 extracted, power and iq_power benches of `signoff run signoff/knitpga.toml`).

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

Leg 0 (eight 210 kohm units) is always connected. Legs 1, 2 and 3 hold Rf, Rf/2 and Rf/4 with one, two and four Cf units, and each is switched in at the summing node by leg_on0, leg_on1 and leg_on2. The gain from the source EMF is Rf/(Rin + Rs), with Rin of 200 kohm and the 10 kohm source Rs, which is 8 (18.06 dB) at code 3. Leg 0's Cf (about 0.107 pF at trim code 3) is smaller than each unit of legs 1 to 3 (about 0.156 pF), because the op-amp's bandwidth and the drawn Rf string's own capacitance add the most to the real pole at 18 dB, where only leg 0 is on. The units were sized so that every code's real pole sits at the Sallen-Key pair (Pole placement, below). The gain that each code gives on the transistors is under Results.

## Using knitpga

### Supply and reference

Connect vdd and vss to a supply of 1.62 to 1.98 V. Source a 1 uA reference current into ibias, which feeds an NMOS diode (w=4, l=16) in pga_bias. Every bias current in knitpga is mirrored from this reference and no block biases itself, so nothing works until the reference flows. The benches take it from vdd through a current source. At tt one path draws 44.3 uA from vdd at its operating point and pga_iq 82.9 uA, reference included (stage 1 extracted, power and iq_power benches of `signoff run signoff/knitpga.toml`).

### Common mode

vcm is an output at 0.361 vdd, which is 0.65 V at 1.8 V and 0.585 V at 1.62 V. A divider of 36 res_high_po units sets it, a 3 Mohm and 32 pF low-pass (about 110 us) filters it, and ota_vcm buffers it into 20 pF of decoupling. Stage 1 takes vcm at its + input through a further 1 Mohm and 21 pF filter. out rests at vcm, so the next stage can use vcm as its reference. Note that the benches load vcm with nothing but knitpga's own stages 1, and a load of your own on the pin has not been simulated. The divider also passes supply ripple to vcm, which sets the supply rejection at the low end of the band (Supply rejection, below).

### Clock, reset and gain changes

Drive clk with the 1 MHz receiver symbol clock. Its edges must lie well inside the 1.5 ns largest transition of the standard cells' Liberty, as a clock buffer gives. With 2 ns edges, gain_ctrl's synchroniser flops race in simulation at fast_hot, and a new code reached an enable one edge early (doc/design_notes.md, Logic as simulated). The function bench drives clk with 200 ps edges through 100 ohm.

Pulling rst_n low resets gain_ctrl asynchronously and selects 18 dB with no leg on and trim code 3. With rst_n held low the chain runs at 18 dB with clk stopped, which is how the ac, noise and THD benches run it.

rst_n is asserted asynchronously, but its release must come from the clk domain, because gain_ctrl has no reset synchroniser of its own. The OpenROAD flow times the release (recovery and removal) against clk on that assumption.

gain1, gain0 and trim2 to trim0 are static pins. gain_ctrl samples all five on the rising edge of clk through a two-flop synchroniser and loads the leg and trim enables only when two successive synchronised samples agree. A new code therefore reaches the switches on the fourth rising clk edge after the pins settle, 3 to 4 us later at 1 MHz, and all legs and trim units switch on that one edge. Pins that change a few nanoseconds apart never select a third code on the way. Every synchroniser flop resets to the reset codes, so after rst_n is released the enables hold their reset values until the pins' own codes arrive on the fourth edge. The Icarus tests in tests/test_gain_ctrl.py check this over 640 changes of the gain and trim pins with up to 5 ns of skew around the clock edges, and over the release of reset at six pin codes, on the RTL and on the mapped cells.

The function bench runs pga_iq and steps the code from 3 down to 0 through the logic every 60 us, with quadrature 100 kHz tones of 20 mV peak at the two sources, a sine into inp_i and a cosine into inp_q. It reads every leg and trim enable before each clock edge and voids the run on any wrong level. At tt all 2874 enable samples held their levels, and the paths gave these gains and this phase of out_q against out_i (stage 1 extracted, function bench of `signoff run signoff/knitpga.toml`):

| gain code | 3 | 2 | 1 | 0 |
| --- | --- | --- | --- | --- |
| I path (dB) | 17.99 | 11.97 | 5.94 | -0.07 |
| Q path (dB) | 17.98 | 11.97 | 5.94 | -0.07 |
| out_q against out_i (deg) | 90.023 | 89.999 | 90.000 | 89.999 |

The worst gain error is 0.07 dB, at code 0.

![Output as the gain code steps](gain_steps.png)

*Output as the gain code steps from 3 to 0 through gain_ctrl (tt, stage 1 extracted, `make plots`, which runs `signoff sim signoff/knitpga.toml codes noise thd function --corner tt`).*

### Corner trim

The resistors and capacitors of the kit spread by a factor of 1.25 to 0.77 in their RC product over the specified corners, and by 1.31 to 0.735 where their corner is paired against process and temperature (worked from the kit's corner values, not simulated). The trim code sets every low-pass capacitor (each Cf leg of stage 1, C1 and C2 of the Sallen-Key stage) to 0.70 + 0.10 t of its default, so all three poles move together and the shape holds. Reset selects code 3, the default, and every response row of the specification is met there at the four corners without trimming.

Each trim unit is a MIM capacitor of 0.1, 0.2 or 0.4 of its section, in series with a switch. In stage 1 the switch is an NMOS on the summing-node side of its leg, where the voltage stays at vcm. C2's units are switched to vss. C1's units hang from the output and see its whole swing, so their switches are transmission gates (an NMOS with an lvt PMOS, driven by a local inverter for each bit), which keep each switch under 0.07 of its units' reactance at 2 MHz from 0.385 to 0.785 V at slow_cold (DC sweep of the switch on the schematic). An off unit floats on its capacitor and follows its node. The op-amps' and the drawn wiring's part of each time constant does not scale, so a step moves the corner by 7 to 14 % rather than by the capacitor factor, and at every corner in the second table below the code nearest 470 kHz lies within 6 % of it.

The corner at each code at tt, from the trim bench at tt (stage 1 extracted, `make interferer`, which runs it first at each corner):

| trim code | 0 | 1 | 2 | 3 (reset) | 4 | 5 | 6 | 7 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| capacitance factor | 0.70 | 0.80 | 0.90 | 1.00 | 1.10 | 1.20 | 1.30 | 1.40 |
| upper -3 dB corner at tt (kHz) | 647.4 | 565.9 | 509.5 | 461.0 | 429.4 | 392.9 | 367.8 | 341.9 |

The code that the trim bench picks, and the upper corner there and at the reset code (stage 1 extracted, `make interferer` at the first five corners and `make cross` at the other four):

| corner | tt | slow_cold | fast_hot | fast_low | fast_cold | cross_slow | cross_fast | cross_fast_low | slow_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| picked code | 3 | 1 | 6 | 6 | 7 | 7 | 0 | 0 | 1 |
| upper corner there (kHz) | 461.0 | 473.4 | 457.0 | 455.5 | 454.4 | 484.6 | 477.9 | 476.1 | 442.2 |
| upper corner at code 3 (kHz) | 461.0 | 384.0 | 571.2 | 569.4 | 610.9 | 650.2 | 337.1 | 336.4 | 359.1 |

To choose the code on a chip, measure the upper corner at code 3 once in production and take the code that the table's steps bring nearest 470 kHz, or read the code from the second table when the process corner and the temperature are known. The `trim` bench does the same search on transistors at any corner (`make sim BENCH=trim CORNER=...`). The code is static, and an on-chip tuning loop against clk is not part of knitpga.

### Input and load

inp is AC coupled by Cin (42 pF in 24 MIM units), so you can connect the mixer output at any DC level. Well above the high-pass the input looks like Rin (200 kohm) into the virtual ground of stage 1. The gain and the lower corner count the source resistance together with Rin. Every figure in this datasheet is taken from the source EMF through 10 kohm, and with another source resistance Rs the gain scales as Rf/(Rin + Rs) and the lower corner as 1/(2 pi (Rin + Rs) Cin).

out is the output of the Sallen-Key follower. It rests at vcm and swings 400 mVpp about it at full scale. The benches load it with 2 pF, and no other load has been simulated. In pga_iq the same holds for inp_i, inp_q, out_i and out_q.

## Results

Every figure comes from one of the runs below. Stage 1 (pga_stage1, with opamp_s1 and its trim units inside it) is drawn and extracted with capacitance only in every one of them. The other analog blocks are simulated from their schematics with junction areas and estimated wire loads. gain_ctrl runs on the standard cells that `make rtl` extracts from the kit's layouts with Magic, with their junction areas and node capacitance. Gains are taken from the source EMF at the 18 dB code and the reset trim code 3 unless a code is named.

| run | figures |
| --- | --- |
| `signoff run signoff/knitpga.toml` | specification rows of pga_top and pga_iq, the function bench's gains and I/Q phase, the model bench's pole placement |
| `signoff run signoff/pga_stage1.toml` | DRC, LVS and the stage-1 loop margin of the drawn block |
| `make codes` | upper corner at each gain code and corner |
| `make plots`, which runs `signoff sim signoff/knitpga.toml codes noise thd function --corner tt` | the plots at tt |
| `make psrr` | supply rejection at each corner |
| `make stability-mismatch` | loop margins over mismatch at slow_cold and fast_hot |
| `make interferer`, `make cross`, `make thd-trim` | trim codes, the crossings and THD near the band edge |
| `make model-record` | the model record with a GFSK-like baseband |

In the run quoted here, `signoff run signoff/knitpga.toml` ended SIGNOFF OPEN, which means that every row that failed is on signoff/pending. The two I/Q mismatch rows at 470 kHz missed at tt (I and Q paths, below). Every other row was met, and every planted fault was caught. `signoff run signoff/pga_stage1.toml` ended SIGNOFF PASS.

### Rows at every corner

All figures are from `signoff run signoff/knitpga.toml` on pga_top, stage 1 extracted.

| row | limit | tt | slow_cold | fast_hot | fast_low |
| --- | --- | --- | --- | --- | --- |
| gain at 100 kHz (dB) | 17 to 19 | 18.00 | 18.09 | 17.87 | 17.85 |
| lower -3 dB corner (kHz) | 12 to 26 | 17.9 | 15.1 | 21.7 | 21.6 |
| upper -3 dB corner (kHz) | 350 to 620 | 461 | 384 | 571 | 569 |
| attenuation at 2 MHz (dB) | 25 or more | 38.1 | 42.8 | 32.5 | 32.6 |
| input noise, 18 to 470 kHz, source excluded, from .noise (uV rms) | 100 or less | 52.7 | 47.7 | 56.0 | 56.3 |
| THD, 50 kHz at 400 mVpp out (dB) | -40 or less | -72.6 | -74.4 | -68.2 | -64.7 |
| gain error over the four codes, whole circuit in transient (dB) | 1 or less | 0.07 | 0.08 | 0.20 | 0.20 |
| stage 1 phase margin, lowest of four gain codes and trim codes 0, 3 and 7 (deg) | 50 or more | 86.6 | 92.7 | 77.1 | 77.9 |
| Sallen-Key phase margin, lowest of trim codes 0, 3 and 7 (deg) | 50 or more | 68.7 | 64.5 | 64.4 | 64.5 |
| vcm buffer phase margin (deg) | 50 or more | 96.0 | 95.2 | 96.9 | 97.1 |

Every row is met at every corner. The noise deck raises gmin to 1e-10 S, because with gain_ctrl's extracted cells the .noise analysis's own operating-point solve otherwise failed at fast_hot and fast_low and fell back to a transient operating point, which in the first sign-off run of the current design read the noise several hundred times too high.

The lowest margins of both loops come at trim code 7, where the trim units add the most capacitance, and stage 1's at 0 dB with every leg on. The schematic-only figures are not given for this design, because its capacitors were sized on the extracted block. The schematic leaves out the drawn Rf strings' capacitance, about 100 ns of the 18 dB time constant, so the schematic alone reads the upper corner 5 % higher at tt, 483 against 461 kHz, with 0.6 dB of peaking (`signoff sim signoff/knitpga.toml ac --corner tt --schematic`).

### Rows at tt

| row | limit | tt |
| --- | --- | --- |
| power, 1 uA reference included (uW) | 180 or less | 80.7 |
| power, stretch (uW) | 100 or less | 80.7 |
| stage 1 phase margin, lowest of 30 mismatch samples (deg) | 50 or more | 86.0 |
| Sallen-Key phase margin, lowest of 30 mismatch samples (deg) | 50 or more | 64.8 |
| vcm buffer phase margin, lowest of 30 mismatch samples (deg) | 50 or more | 95.7 |
| output offset against vcm, mean and 3 sigma of 30 samples, stretch (mV) | 15 or less | -11.1 to +10.1 |

These figures are from `signoff run signoff/knitpga.toml` on pga_top, stage 1 extracted. Power is specified at typical, and the mismatch samples use a fixed seed. The two stretch rows are printed only and gate nothing. Every row is met.

### I and Q paths

pga_iq has rows of its own, from the iq_ac, iq_power and function benches of `signoff run signoff/knitpga.toml` (stage 1 extracted in both paths). iq_ac feeds the supply through 2 ohm and 2 nH, for the bond wire, the pad and the shared rail, so that both paths' currents meet there as on the chip. Without mismatch the two paths read the same to every printed digit, so one line gives each path's figure.

| row | limit | tt | slow_cold | fast_hot | fast_low |
| --- | --- | --- | --- | --- | --- |
| gain at 100 kHz, I path and Q path (dB) | 17 to 19 | 18.00 | 18.09 | 17.87 | 17.85 |
| lower -3 dB corner, I path and Q path (kHz) | 12 to 26 | 17.9 | 15.1 | 21.7 | 21.6 |
| upper -3 dB corner, I path and Q path (kHz) | 350 to 620 | 461 | 384 | 571 | 569 |
| attenuation at 2 MHz, I path and Q path (dB) | 25 or more | 38.1 | 42.8 | 32.5 | 32.6 |
| crosstalk at 100 kHz from one path's input to the other path's output, against the driven path's output, worse direction (dB) | -60 or less | -125.5 | -129.9 | -118.6 | -118.0 |
| out_q against out_i for quadrature 100 kHz inputs, farthest from 90 deg over the four gain codes, whole circuit in transient (deg) | 88 to 92 | 90.023 | 90.038 | 90.013 | 90.011 |

The mismatch and power rows run at tt. The mismatch rows take I minus Q over 30 mismatch samples with a fixed seed and give the mean and 3 sigma.

| row | limit | tt | status |
| --- | --- | --- | --- |
| I/Q gain mismatch at 100 kHz (dB) | -0.1 to 0.1 | -0.067 to +0.067 | met |
| I/Q gain mismatch at 470 kHz (dB) | -0.1 to 0.1 | -0.107 to +0.096 | missed |
| I/Q phase mismatch at 100 kHz (deg) | -0.5 to 0.5 | -0.178 to +0.151 | met |
| I/Q phase mismatch at 470 kHz (deg) | -0.5 to 0.5 | -1.028 to +0.917 | missed |
| pga_iq power, both paths, 1 uA reference included (uW) | 180 or less | 150.2 | met |
| pga_iq power, stretch (uW) | 155 or less | 150.2 | met |

The two I/Q mismatch rows at 470 kHz are not met, and signoff/pending lists them. The phase mismatch at 470 kHz has a sigma of 0.32 deg, against the 0.17 deg that the 0.5 deg limit allows at 3 sigma. Near the corner the phase of each path moves fast with its pole frequencies, by 1.15 deg for each 1 % of the Sallen-Key pair's time constant, so small differences between the paths' resistors, capacitors and op-amp bandwidths show up there. The passive units alone give 0.21 deg at 1 sigma (the same mismatch run with the transistors' mismatch switched off in a scratch copy of the deck), mostly from R1 and R2 of pga_sk and the small Cf and C2 units, so they exceed the limit by themselves at 3 sigma. Three sizings of the bias mirrors were run, and they lowered the 3 sigma spread at 470 kHz from 1.54 deg and 0.129 dB with the first bias to the figures above (doc/design_notes.md, I and Q paths). Meeting the rows needs larger resistor and capacitor units at the same values in pga_sk and in stage 1's Cf legs, which changes the drawn stage 1, and this has not been done. At 100 kHz, in the middle of the band, both rows are met. If your demodulator needs the I/Q match near the band edge, calibrate it in the receiver.

### Response

![Response at 18 dB at every corner](response.png)

*Response at 18 dB at every corner (stage 1 extracted, `make plots`).*

The rows are specified at the 18 dB code. Every code's real pole sits at the Sallen-Key pair, so the upper corner moves by under 2 % with the gain code at every corner (stage 1 extracted, `make codes`):

| gain code | tt (kHz) | slow_cold (kHz) | fast_hot (kHz) | fast_low (kHz) |
| --- | --- | --- | --- | --- |
| 3 (18 dB) | 461 | 384 | 572 | 570 |
| 2 (12 dB) | 459 | 381 | 571 | 570 |
| 1 (6 dB) | 458 | 379 | 571 | 570 |
| 0 (0 dB) | 462 | 382 | 577 | 577 |

![Response at each gain code](response_codes.png)

*Response at each gain code (tt, stage 1 extracted, `make plots`).*

### Noise and distortion

The input-referred noise density at tt is about 76 nV/rtHz at 100 kHz and rises toward both edges of the pass band, to 158 nV/rtHz at 10 kHz. Integrated from 18 to 470 kHz it gives the 52.7 uV rms of the noise row (noise bench of `signoff run signoff/knitpga.toml`, stage 1 extracted). Because the source resistor is made noiseless, the figure is knitpga's own.

![Input-referred noise density](noise.png)

*Input-referred noise density at 18 dB, from .noise (tt, stage 1 extracted, `make plots`).*

The THD bench sets the 50 kHz tone for 400 mVpp at out, lets the high-pass settle for 120 us and takes the spectrum of the last ten periods. The THD at tt is -72.6 dB (stage 1 extracted, `signoff run signoff/knitpga.toml`).

![Output spectrum of the 50 kHz tone](thd_spectrum.png)

*Output spectrum of the 50 kHz tone at 400 mVpp (tt, stage 1 extracted, `make plots`).*

### Supply rejection

`make psrr` runs the chain at the 18 dB code and the reset trim code 3 with a 1 V ac ripple on vdd, the 1 uA reference drawn from vdd and the source held at its DC level (doc/psrr_record.md, stage 1 extracted). The rejection is the ripple on vdd over the ripple that reaches out against vcm, so a larger figure is better. No row of the specification covers it, and 30 dB from 18 to 470 kHz is the aim.

| corner | 1 kHz (dB) | 10 kHz (dB) | 18 kHz (dB) | 100 kHz (dB) | 470 kHz (dB) | 1 MHz (dB) | 2 MHz (dB) | 30 dB aim, 18 to 470 kHz |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 20.2 | 21.1 | 26.6 | 51.6 | 36.4 | 43.0 | 52.5 | missed at 18 kHz |
| slow_cold | 19.3 | 22.4 | 28.3 | 49.1 | 33.2 | 41.4 | 50.8 | missed at 18 kHz |
| fast_hot | 21.5 | 19.7 | 24.6 | 49.3 | 34.5 | 38.4 | 47.7 | missed at 18 kHz |
| fast_low | 21.2 | 19.4 | 24.2 | 52.1 | 32.0 | 36.4 | 46.3 | missed at 18 kHz |

![Supply rejection](psrr.png)

*Supply rejection at out against vcm at every corner (stage 1 extracted, `make psrr`).*

The rejection is lowest at 18 kHz at every corner, 24.2 dB at worst (fast_low), and so misses the 30 dB aim at the low end of the band. There the vcm divider sets it. vcm is 0.361 of vdd by design, its 110 us filter still passes part of the ripple at 18 kHz, and stage 1 raises the ripple at its + input by its noise gain of 9 against a source that does not follow vdd. More filtering of vcm, in pga_vcm or in stage 1's vcm filter, would raise it, and neither has been changed. At 470 kHz stage 1 and the supply of gain_ctrl set the figure. Below about 30 kHz the ripple reaches out attenuated by only 19 to 28 dB, so filter such ripple on the supply ahead of knitpga. The input pair of opamp_sk sits in an n-well tied to its tail, which keeps ripple off the Sallen-Key stage's 400 kohm node (design review DR18).

### Loop margins over mismatch

The specification's mismatch rows run at tt only. `make stability-mismatch` runs the stability bench with 30 mismatch samples at slow_cold and fast_hot as well (doc/stability_mismatch_record.md, stage 1 extracted). Each margin is the lowest over the trim codes 0, 3 and 7, and for stage 1 over the four gain codes.

| corner | loop | nominal (deg) | lowest of 30 samples (deg) | mean (deg) | sigma (deg) |
| --- | --- | --- | --- | --- | --- |
| slow_cold | stage 1 | 92.7 | 92.4 | 92.6 | 0.12 |
| slow_cold | Sallen-Key | 64.5 | 58.0 | 63.9 | 2.09 |
| slow_cold | vcm buffer | 95.2 | 94.9 | 95.2 | 0.19 |
| fast_hot | stage 1 | 77.1 | 76.5 | 77.0 | 0.29 |
| fast_hot | Sallen-Key | 64.4 | 61.7 | 64.1 | 0.82 |
| fast_hot | vcm buffer | 96.9 | 96.7 | 97.0 | 0.17 |

Every sample keeps 50 deg or more. The Sallen-Key loop spreads the most at slow_cold, where its lowest sample has 58.0 deg.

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

### Drawn first stage

pga_stage1 is drawn in Magic from the kit's device generators (layout/opamp_s1.tcl and layout/pga_stage1.tcl, run by `make layout`) and measures 260 by 294 um. The Cin and vcm-filter capacitors are arrays of 29.4 um MIM units, and the 22 Rf units of the four legs lie in one interleaved row with dummies at both ends. The Cf array has eight columns in the leg order 3 2 3 1 0 3 2 3, so that every leg has its centroid in the middle, and each column holds a fixed Cf unit and its three trim units inside a ring of dummies. The twelve trim switches sit beside the leg switches on the summing-node side. The op-amp's input pair is drawn common-centroid in two rows with dummies, in an n-well of its own tied to the tail, and its bias mirror row holds fourteen fingers of w=4, l=6 with a dummy at each end. `signoff run signoff/pga_stage1.toml` ends SIGNOFF PASS. It finds no DRC error in the kit's KLayout deck or in Magic's rules and an LVS match in netgen (130 devices and 13 ports), and gives the stage-1 loop margin of the extracted block at its real load, lowest of the four gain codes and the trim codes 0, 3 and 7:

| corner | tt | slow_cold | fast_hot | fast_low |
| --- | --- | --- | --- | --- |
| stage 1 phase margin, extracted (deg) | 86.6 | 92.7 | 77.1 | 77.9 |

![pga_stage1 layout](layout_pga_stage1.png)

*pga_stage1 as drawn (`make layout-plot`, from the GDS that `make layout` writes).*

## Large signals

### Full scale with a 2 MHz interferer

The full scale with an adjacent-channel interferer is the largest wanted output at which the wanted tone's gain moves by 1 dB or less against the same run without the interferer. `make interferer` sweeps for it at the 18 dB code on transistors, with stage 1 extracted, at the reset trim code 3 and at the code that the trim bench picks at each corner, with a 100 kHz wanted tone and a 2 MHz tone 17 dB larger at the 10 kohm source. It was run for the current design and did not write its record. At slow_cold and trim code 1 the run at 700 mVpp was voided by the bench's settling check, and no measured level under it reached the 1 dB limit, so the record script stopped. The full-scale figures of the previous design in doc/interferer_record.md no longer apply. The sweep itself ran to the end, and the table below is read from its run logs (build/interferer/CORNER.log of that `make interferer` run, stage 1 extracted). The trim step, which runs first, completed at every corner and gives the trim tables under Corner trim.

| corner | full scale at code 3 (mVpp) | stage 1 at 400 mVpp, code 3, lowest above vss (mV) | picked code | full scale there (mVpp) | stage 1 at 400 mVpp there, lowest above vss (mV) |
| --- | --- | --- | --- | --- | --- |
| tt | 600 | 90 | 3 | 600 | 90 |
| slow_cold | 700 | 77 | 1 | 600 or more, the 700 and 800 mVpp runs voided | 22 |
| fast_hot | 600 | 85 | 6 | 600 | 134 |
| fast_low | 400 | 17 | 6 | 500 | 33 |
| fast_cold (ff, 1.62 V, -40 C, res and cap low, not a corner of the specification) | 400 | 4 | 7 | 500 | 22 |

At the reset code the full scale with the interferer is 400 mVpp at fast_low and fast_cold, where stage 1 comes within 17 and 4 mV of vss at 400 mVpp and the wanted tone's THD rises to -37.4 and -38.4 dB. The code that the trim bench picks there lowers the real pole and gives 500 mVpp. If your receiver must take a 400 mVpp wanted signal with an adjacent-channel interferer 17 dB above it at the fast corners, use the trimmed code.

Stage 1 passes the 2 MHz tone with the gain of its real pole, so stage 1 sets the full scale with the interferer (Pole placement, under Design choices).

### Crossings

`make cross` runs the ac, stability, function and trim benches, with no mismatch samples, at five crossings of the specification's ranges that are not its corners (doc/cross_record.md, stage 1 extracted). The function bench runs pga_iq there as at the corners. The trimmed rows are those of records/records.toml, at the code that the trim bench picks.

| row | limit | cross_slow (ss, 1.62 V, -40 C, res and cap low) | cross_fast (ff, 1.98 V, 85 C, res and cap high) | cross_fast_low (ff, 1.62 V, 85 C, res and cap high) | fast_cold (ff, 1.62 V, -40 C, res and cap low) | slow_hot (ss, 1.62 V, 85 C, res and cap high) |
| --- | --- | --- | --- | --- | --- | --- |
| upper -3 dB corner at the reset trim code (kHz) | 350 to 620 | 650.4, missed | 337.2, missed | 336.3, missed | 611.1, met | 359.2, met |
| trim code nearest 470 kHz | 0 to 7 | 7 | 0 | 0 | 7 | 1 |
| upper -3 dB corner at the trim code nearest 470 kHz (kHz) | 350 to 620 | 484.6, met | 477.9, met | 476.1, met | 454.4, met | 442.2, met |
| lower -3 dB corner (kHz) | 12 to 26 | 24.53, met | 13.37, met | 13.32, met | 23.00, met | 14.26, met |
| lower -3 dB corner at the trimmed code (kHz) | 12 to 26 | 25.14, met | 13.88, met | 13.81, met | 23.57, met | 14.36, met |
| gain at 100 kHz (dB) | 17 to 19 | 17.76, met | 18.17, met | 18.16, met | 17.81, met | 18.14, met |
| gain at 100 kHz at the trimmed code (dB) | 17 to 19 | 17.80, met | 18.15, met | 18.14, met | 17.86, met | 18.11, met |
| attenuation at 2 MHz (dB) | 25 or more | 28.86, met | 46.66, met | 46.80, met | 30.51, met | 44.90, met |
| attenuation at 2 MHz at the trimmed code (dB) | 25 or more | 36.27, met | 37.11, met | 37.31, met | 37.98, met | 39.37, met |
| stage 1 phase margin, lowest of four codes (deg) | 50 or more | 80.43, met | 91.17, met | 92.28, met | 83.32, met | 88.62, met |
| Sallen-Key phase margin (deg) | 50 or more | 65.08, met | 67.68, met | 68.27, met | 64.64, met | 69.61, met |
| vcm buffer phase margin (deg) | 50 or more | 96.87, met | 95.21, met | 95.36, met | 96.28, met | 95.84, met |
| gain error over the four codes, whole circuit in transient (dB) | 1 or less | 0.3071, met | 0.1500, met | 0.1308, met | 0.2540, met | 0.1166, met |
| out_q against out_i, farthest from 90 deg (deg) | 88 to 92 | 90.006, met | 90.051, met | 90.050, met | 90.007, met | 90.044, met |

Untrimmed, the upper corner misses at the three crossings that pair the resistor and capacitor spread against process and temperature, where the RC product is 0.735 and 1.31 times nominal (worked from the kit's corner values, not simulated), more than the 350 to 620 kHz window allows for any fixed RC. At the code that the trim bench picks, every row holds at every crossing. signoff/pending lists the untrimmed miss. The I/Q phase row is taken from the output of `make cross`, which prints it with the other rows.

### THD near the band edge

The trim units of C1 see the whole output swing through their transmission gates. `make thd-trim` runs a 250 kHz tone at 400 mVpp at out, at the 18 dB code, at slow_cold and cross_slow, where the switches are weakest, and at trim codes 3 and 7 (doc/thd_trim_record.md, stage 1 extracted):

| corner | process, supply, temperature | trim code | out (mVpp) | THD (dB) |
| --- | --- | --- | --- | --- |
| slow_cold | ss, 1.62 V, -40 C, res and cap high | 3 | 399.9 | -60.2 |
| slow_cold | ss, 1.62 V, -40 C, res and cap high | 7 | 399.5 | -64.1 |
| cross_slow | ss, 1.62 V, -40 C, res and cap low | 3 | 400.0 | -59.5 |
| cross_slow | ss, 1.62 V, -40 C, res and cap low | 7 | 399.9 | -59.7 |

The THD stays at -59.5 dB or better at both codes, well inside the -40 dB that the specification sets for a 50 kHz tone. The DC sweep of the switches, not this record, is what shows them under a tenth of their units' reactance over the swing.

## Behavioural model

A real-number SystemVerilog model of knitpga, run under Verilator, serves the chip's top-level simulations. It takes its gain, poles, noise and offset from block simulations at the same corner, and its 100 kHz gain is to be held to the transistors' within 0.5 dB (model bench of `signoff run signoff/knitpga.toml`, stage 1 extracted).

| row | limit | tt | slow_cold | fast_hot | fast_low |
| --- | --- | --- | --- | --- | --- |
| model gain at 100 kHz against the transistors, worst of four codes (dB) | 0.5 or less | 0.065 | 0.054 | 0.066 | 0.068 |

The row is met at every corner. The model bench sizes the model's noise source from the same .noise analysis as the noise row, so a noise analysis that falls back to a transient operating point spoils the model as well. In the first sign-off run of the current design this put the row at 1.33 and 0.68 dB at fast_hot and fast_low, before the noise deck's gmin was raised.

The model is model/pga_model.sv, with the pins of pga_top (inp, out and vcm as reals). It runs the gain_ctrl RTL, and its gain and corner follow the leg and trim enables, so a gain or trim change takes effect on the fourth clock edge as on the chip. The high-pass, the real pole of each code and the Sallen-Key pair run as bilinear sections at a 10 ns step. A seeded generator adds the input-referred noise, and stage 1's output clips at the levels measured on the transistors. With no parameter file the model is the ideal design. To use the fitted values of a corner, pass `+pga_params=FILE` with the pga_params.txt that the model bench writes in its run folder, and `+pga_seed=N` to choose the noise seed.

The model has one path. To stand in for pga_iq, run two instances with the same gain, trim, clk and rst_n pins and the same parameter file, one for out_i and one for out_q. Each instance runs its own copy of gain_ctrl, which loads the same codes on the same edge when fed the same pins, so the two paths switch together as on the chip. Take vcm from either instance and give each its own `+pga_seed`, so that the noise of the two paths is uncorrelated. Two instances with one parameter file have no I/Q mismatch, so add the mismatch from the iq_ac figures (I and Q paths, under Results) where your receiver simulation needs it.

The real pole is fitted at each gain code, and each pole as a fixed time plus a part that scales with the trim factor, from ac runs at trim codes 0, 3 and 7, because the op-amps' and the wiring's part of each time constant does not scale with the trim. The share that scales is 0.85 to 0.93 for the real poles and 0.95 for the pair at tt. The model bench prints the model's upper corner and 2 MHz attenuation against the transistors' at codes 0 and 7 (stage 1 extracted, model bench of `signoff run signoff/knitpga.toml`):

| corner | upper corner at code 0, model and transistors (kHz) | 2 MHz attenuation at code 0 (dB) | upper corner at code 7 (kHz) | 2 MHz attenuation at code 7 (dB) |
| --- | --- | --- | --- | --- |
| tt | 648.8 and 647.4 | 29.27 and 28.84 | 341.5 and 341.9 | 45.88 and 45.70 |
| slow_cold | 548.0 and 543.3 | 33.72 and 33.30 | 283.9 and 283.6 | 50.73 and 50.69 |
| fast_hot | 795.1 and 798.3 | 23.94 and 23.53 | 424.8 and 425.1 | 40.21 and 39.91 |
| fast_low | 790.6 and 794.9 | 24.12 and 23.71 | 423.8 and 423.9 | 40.33 and 40.03 |

Across the trim the model's corner stays within 0.9 % of the transistors' and its 2 MHz attenuation within 0.5 dB.

The fit weights the magnitude from 1 kHz to 3 MHz and the phase to 300 kHz. The model clips stage 1 hard and has no softer distortion ahead of the clip, so it does not show the THD rise that the transistors show as stage 1 nears a rail.

`make model-record` runs a GFSK-like baseband (modulation index 0.5, 1 Msym/s, BT 0.5) at 38 mVpp from the source EMF, near 400 mVpp at out, with a 2 MHz tone 17 dB above it, through the model fitted at each corner (doc/model_record.md, parameters fitted with stage 1 extracted):

| corner | SNR with noise (dB) | SNR with noise and the interferer (dB) | same, 2 MHz tone fitted out (dB) |
| --- | --- | --- | --- |
| tt | 48.0 | 20.2 | 48.0 |
| slow_cold | 49.5 | 24.7 | 49.5 |
| fast_hot | 46.5 | 14.8 | 46.5 |
| fast_low | 46.5 | 14.9 | 46.5 |

With the interferer, the SNR is set by the part of the 2 MHz tone that the filter leaves at out, which the next stage of the receiver must reject. With that tone fitted out, the SNR is within 0.1 dB of the noise-only figure, so the interferer drives stage 1 into no clipping in the model at this level.

![Model record with the 2 MHz interferer](model_record.png)

*Spectra at out with and without the 2 MHz interferer, from the model with its parameters fitted at each corner (`make model-record`).*

## Design choices

### MIM capacitors

Every capacitor is cap_mim_m3_1. A MIM capacitor's value does not move with the voltage across it, as a MOS capacitor's does, which keeps the filter linear over its swing. At about 2 fF/um2 (a 29.4 um unit is 1.75 pF), the 42 pF of Cin fits in 24 units and the 21 pF of the vcm filter in twelve. Within each section the ratios are counts of equal units. The Cf legs 1 to 3 hold one, two and four equal units, C1 of the Sallen-Key stage is four equal units, and each unit carries its own trim units, so the gain steps, Q and the trim factor rest on unit matching rather than on an absolute value. Each capacitor's bottom plate, which carries the larger parasitic, is placed on the driven side: inp for Cin, the op-amp output for Cf and C1, and the output for the Miller capacitors. That parasitic then loads a low-impedance node instead of the summing node or the filter's inner nodes. Once drawn, the metal4 over each bottom plate adds about 0.084 fF/um2, which the extracted block carries.

### High-resistance poly resistors

Every resistor is res_high_po in its 0.35 um wide form. A bar gives about 1 kohm per um of length (Rin is 200 um long for 200 kohm), so the filter's 200 kohm to 1 Mohm values fit in a few straight bars. Its body has a first-order temperature coefficient of only +0.514e-3/K in the kit's device model. The larger values are built from units. Rf is made of 210 kohm units, eight, eight, four and two in the four legs, laid in one interleaved row with dummies at both ends, so the gain steps rest on unit matching. The cost is the corner spread. The specification's corners take the kit's high resistor and capacitor corners together at slow_cold and the low ones at fast_hot, so the RC product takes its full spread, 1.254 and 0.768 times nominal worked from the kit's corner values (design review DR6, not simulated). Cf and the Sallen-Key capacitors were chosen to centre the extracted slow_cold and fast_hot upper corners in log within the 350 to 620 kHz window at the reset trim code, where they read 384 and 571 kHz (ac bench of `signoff run signoff/knitpga.toml`), and the trim takes up the crossings of process and temperature against the resistor and capacitor spread, which no fixed RC can hold.

### Weak-inversion op-amps

Both op-amps run their pfet_01v8_lvt input pairs in weak inversion, where gm per unit of current is highest. This holds one path at 80.7 uW at tt with stage 1 extracted. The lvt pair still reaches a gm/Id of only 17 to 19, so opamp_s1 runs a 10 uA tail for a gm near 85 uS (block tuning runs on the schematic, doc/design_notes.md). Weak inversion also gives the least thermal noise for the current spent, and the wide pair of opamp_s1 (w=100, l=1) keeps its flicker noise low. Headroom settles the rest. At 1.62 V vcm is only 0.585 V, and at slow_cold a regular pfet_01v8 pair would have a threshold near 1.1 V against the 1.035 V between vdd and vcm (design review DR7), so both pairs are lvt. A pair in weak inversion also needs little drain-source voltage, about 110 mV, and the stage-1 load mirror is sized (w=12, l=6) so that the pair keeps 0.19 V at fast_low (schematic, doc/design_notes.md).

Each input pair sits in an n-well of its own tied to its tail. In opamp_sk this keeps supply ripple off the 400 kohm node n2, which the pair's gate-bulk capacitance had tied to vdd (design review DR18). Without body effect the pair's source-gate voltage is only 0.22 V at fast_low, so opamp_sk's load mirror (w=12, l=2) and second stage (w=63, l=1) are nfet_01v8_lvt. They hold both drains of the pair near 0.39 V there and leave it 0.21 V of room, which keeps the pair's gate capacitance from swinging with the signal at n2 (doc/design_notes.md). C2's fixed unit is 11.58 um, which makes up the gate-bulk capacitance that no longer loads n2.

### Bias matching between the paths

The I and Q paths match in phase near 470 kHz only as well as their op-amps' bandwidths, and each op-amp takes its current from its own mirror devices (design review DR24). All bias devices therefore run in strong inversion at long lengths. pga_bias is built of w=4, l=16 units, its diode and every output unit a separate device, and gives each opamp_s1 two units (2 uA). opamp_s1's bias mirror is w=4, l=6 units at 2 uA, with the tail five units and the second stage six. opamp_sk's diode and sources are l=12. Scratch operating-point decks on the schematic read the tails of the two paths' opamp_s1 1.13 % apart at 1 sigma, and those of two opamp_sk 1.22 % apart, over 30 samples at tt (doc/design_notes.md). At slow_cold opamp_sk's diode leaves ib_sk 0.26 V above vss, still above the 0.14 V that the pga_bias output needs. What remains of the phase mismatch at 470 kHz is about 0.25 deg at 1 sigma from the transistors and 0.21 deg from the passive units (doc/design_notes.md, and I and Q paths, under Results).

### Pole placement

The low-pass is a real pole in stage 1 followed by a Sallen-Key pole pair with a Q of 1 at the same frequency. Together they give the third-order Butterworth response with two op-amps.

The real pole is set by Rf and Cf in the feedback of stage 1. The gain legs switch Rf and Cf together, and the leg switches sit at the summing node, which stays at vcm, so their on-resistance does not move with the signal. The op-amp's finite bandwidth adds NG/wt to the pole's time constant, 72 ns at 18 dB against 16 ns at 0 dB for 20 MHz, and the drawn Rf strings add their own, about 100 ns at 18 dB and 55 ns at 0 dB (extracted against the same netlist without its wiring capacitance, doc/design_notes.md). Both weigh most at 18 dB, where only leg 0 is on, so leg 0's Cf is smaller than the units of legs 1 to 3, and the units were sized on the extracted block so that the real pole of every gain code sits at the pair.

The Sallen-Key stage is a unity-gain follower with R1 = R2 = 400 kohm. C1 is four units and C2 one, with C1/C2 at 4.7 rather than 4 once the capacitance of the resistor body, the wiring and the op-amp's input at the two nodes is counted. The trim units of C2 are sized together with that parasitic, so Q holds over the trim.

The model bench fits the response of the four gain codes at the reset trim code with one high-pass, one real pole for each code and one pair, and prints the placement (stage 1 extracted, model bench of `signoff run signoff/knitpga.toml`):

| corner | pair (kHz) | Q | real pole at 18 dB (kHz) | at 12 dB | at 6 dB | at 0 dB | farthest from the pair |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 459.8 | 1.008 | 462.1 | 451.6 | 445.5 | 464.7 | -3.1 % |
| slow_cold | 381.0 | 1.009 | 395.5 | 379.0 | 369.4 | 380.7 | +3.8 % |
| fast_hot | 571.2 | 1.007 | 560.9 | 559.0 | 559.8 | 591.0 | +3.5 % |
| fast_low | 571.0 | 1.008 | 551.2 | 553.3 | 556.1 | 588.9 | -3.5 % |

At tt every code's real pole lies within 3.1 % of the pair and Q is 1.008, so the response is the specified Butterworth at every gain code, and the upper corner moves by under 1 % with the code (`make codes`, under Response). Over the corners the placement holds to 3.8 %. The 18 dB pole sits 3.8 % above the pair at slow_cold and 3.5 % below it at fast_low, and the 0 dB pole 3.1 to 3.5 % above it at fast_hot and fast_low. The parts of each time constant that do not scale with the RC spread (the op-amp's and the drawn wiring's) differ between the codes, so the placement moves a little with the corner. Q stays within 1.007 to 1.009.

The model's own parameters come from a second fit over trim codes 0, 3 and 7 together, in which each pole is a fixed time plus a part that scales with the trim factor. That form does not follow the drawn Rf strings exactly, and one response fixes the split between the real pole and the pair only loosely, so at tt the joint fit reads the real poles 4 to 8 % above its pair (458 kHz, Q 1.004) with the same corner. The model row judges the model by its gain, and the model bench also prints its corner against the transistors' at trim codes 0 and 7.

The high-pass is (Rin + Rs) Cin, 210 kohm with 42 pF, which places it near 18 kHz (17.5 kHz at tt in the model bench's fit, stage 1 extracted). It is there to remove the mixer's DC offset and most of its flicker noise. It sits at under 2 % of the 1 MHz symbol rate, far below the 250 kHz deviation of GFSK at modulation index 0.5, to take little of the signal.

Putting the real pole in stage 1 has a cost with large signals. Stage 1 attenuates a 2 MHz interferer with one pole only, and at 18 dB it passes the interferer with a gain of about 1.8 (by hand from the nominal gain of 8 and a 470 kHz pole, not simulated). The Sallen-Key stage removes the rest after it. Stage 1 therefore sets the full scale with an interferer, as shown under Large signals.
