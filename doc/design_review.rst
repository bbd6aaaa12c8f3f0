Design review
=============

The plan was reviewed before any circuit was designed, against the specification and the plan alone. Each finding below was worked as a concrete case, fixed in the design, and is covered by a bench or test of the project. Where the covering run is not built yet, the table says so. DR8 and DR9 come from a second review, of the first circuit as built, with its netlists, benches and waveforms.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At slow_cold and 18 dB, an 8 MHz opamp_s1 adds NG/wt = 179 ns to the 353 ns of Rf Cf, so the real pole falls to about 307 kHz and the chain's upper corner to 332 kHz, under 350 kHz.
     - Blocks the upper corner.
     - opamp_s1 is designed for about 20 MHz. Cf, C1 and C2 are pre-distorted so that the slow_cold and fast_hot corners sit in log about 466 kHz.
     - ac bench at tt, slow_cold and fast_hot (rows f_high and atten_2m), and `make codes`, which prints the upper corner at each gain code and corner.
   * - DR2
     - At code 0 (0 dB) and fast_hot, the high-frequency feedback factor of stage 1 is about 0.85 against 0.46 at 18 dB. An op-amp compensated for 18 dB has 46 to 50 degrees there, and a stability bench held in reset sees only 18 dB.
     - The bench measures the wrong case, and stage 1 can ring at 0 dB.
     - opamp_s1 is compensated for code 0. The stability bench drives leg_on at the pins of pga_stage1 for all four codes and reports the lowest margin.
     - stability bench (rows pm_stage1 and pm_stage1_mismatch).
   * - DR3
     - At slow_cold and 18 dB, 400 mVpp of wanted output plus a 2 MHz interferer 17 dB above it makes stage 1 swing 0.52 V below vcm = 0.585 V, so it clips. A linear model hides this.
     - Breaks the adjacent-channel case.
     - Full scale is stated with the interferer, from the transistors, and the model is to clip stage 1 at the level of the transistors.
     - `make interferer`, on transistors at every corner and at the fast, cold, low-supply pairing (doc/interferer_record.md, quoted in the README), and `make model-record` through the model, whose stage-1 clip levels the model bench fits from the transistors at each corner (doc/model_record.md).
   * - DR4
     - The gain pins change from 01 to 10 with a few ns of skew across a clk edge. The synchroniser captures 11 or 00, and leg_on holds 18 dB or 0 dB for one cycle.
     - Breaks a gain change under signal.
     - gain_ctrl loads leg_on only when two successive synchronised samples agree.
     - Icarus test tests/test_gain_ctrl.py (480 changes between every pair of codes with up to 5 ns of skew around clk edges), and the logic bench's 48 skewed changes around the model (row logic_bench).
   * - DR5
     - A failed operating point silently becomes a 10 us transient, which leaves the vcm filters unsettled, so ac, noise and stability figures come from a wrong bias. An unreset flop can sit metastable and draw crowbar current in the power bench.
     - Benches measure the wrong thing.
     - Every bench checks vcm against 0.361 vdd, the output against vcm and the leg enables at a rail, and voids its run when one is wrong. rst_n is low through the operating point, every flop has a reset, and the clock runs in the power bench.
     - The operating-point check in each bench, shown failing once with ibias left open (doc/design_notes.md). The reset test (row logic_reset), shown failing with the planted fault leg_on_no_reset.
   * - DR6
     - The MIM edge term moves small units a further 1 to 2 %, so RC spans 1.254 at slow_cold and 0.768 at fast_hot, and a fixed nominal leaves 2 to 4 % of margin.
     - Erodes the upper-corner margin.
     - The measured corners are centred in log instead of a fixed nominal, and the rest of the margin comes from the op-amps' drift with temperature.
     - ac bench at slow_cold and fast_hot, and `make cross`, which runs the ac, stability and function benches at five crossings (doc/cross_record.md, quoted in the README). The upper corner misses at the three crossings of RC against process and temperature, listed in signoff/pending.
   * - DR7
     - At slow_cold, a regular pfet_01v8 input pair in stage 1 has a threshold near 1.1 V against 1.035 V between vdd and vcm.
     - Blocks every row at slow_cold.
     - Both op-amp input pairs are pfet_01v8_lvt.
     - Operating point of the ac bench at slow_cold.
   * - DR8
     - At fast process, 1.62 V and 85 C (res and cap low), inside the specified range, the input pair of opamp_s1 has 25 mV of drain-source voltage against the 110 mV it needs, because the load mirror's gate-source voltage is 0.797 V. Stage 1's output sits 84 mV under vcm and every bench voids its run.
     - Blocks every row in part of the specified range.
     - The load mirror went from w=4 l=8 to w=12 l=6, which lowers its gate-source voltage to 0.63 V and leaves the pair 0.19 V of drain-source voltage there. Noise and phase margin were run again at every corner, and the offset over the mismatch run at tt.
     - The locked corner fast_low, at which every row runs, and the stage1_loop bench of signoff/pga_stage1.toml.
   * - DR9
     - At fast process, 1.62 V, -40 C (res and cap low) and 18 dB, 400 mVpp of wanted output plus a 2 MHz tone 17 dB larger brings stage 1 within 11 mV of vss, and the wanted tone's THD rises from -62 to -50 dB.
     - No margin in the adjacent-channel case.
     - Full scale with the interferer is stated from the transistors at every corner and at this pairing.
     - `make interferer` (doc/interferer_record.md, quoted in the README).
