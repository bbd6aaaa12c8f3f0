Design review
=============

The plan was reviewed before any circuit was designed, against the specification and the plan alone. Each finding below was worked as a concrete case, fixed in the design, and is covered by a bench or test of the project. Where the covering run is not built yet, the table says so. DR8 and DR9 come from a second review, of the first circuit as built, with its netlists, benches and waveforms. DR10 to DR16 come from a third review, of the signed-off chain and of the corner trim added to the plan. DR17 to DR24 come from a fourth review, of the trimmed chain as signed off and of the Q channel and gain-control loop added to the plan. DR16 is superseded by DR18, and DR20 to DR23 concern the gain-control loop, which is not built yet.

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
     - opamp_s1 is designed for about 20 MHz. Cf, C1 and C2 are sized on the extracted block so that the slow_cold and fast_hot corners sit in log about 466 kHz.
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
     - ac bench at slow_cold and fast_hot, and `make cross`, which runs the ac, stability and function benches at five crossings (doc/cross_record.md, quoted in the README). Untrimmed, the upper corner misses at the three crossings of RC against process and temperature (signoff/pending), and the corner trim of DR11 brings it back there.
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
   * - DR10
     - tt, as first signed off: the model bench's fit read stage 1's real pole at 381 kHz at 18 dB and 445 kHz at 0 dB and the Sallen-Key pair at 529 kHz with a Q of 0.945, so the response was not the specified Butterworth and the corner moved from 456 to 484 kHz with the gain code.
     - The main figure's shape is not the one specified.
     - Leg 0's Cf unit is smaller than the units of legs 1 to 3, and C1/C2 is raised to 4.7 for Q = 1 with the parasitics at the Sallen-Key nodes counted. Both were sized on the extracted block, because the drawn Rf strings add about 100 ns to the 18 dB time constant.
     - The model bench's fit at tt, stage 1 extracted, and the fitted poles at every code and locked corner in the datasheet (Pole placement).
   * - DR11
     - The crossings of the specified ranges (ss, 1.62 V, -40 C with RC low, and ff, 85 C with RC high): the upper corner read 628 and 338 to 341 kHz against 350 to 620 kHz, because RC spans 0.735 to 1.31 of nominal there.
     - Blocks the upper corner at reachable pairings.
     - A three-bit corner trim scales every low-pass capacitor by 0.70 + 0.10 t through switched MIM units, reset to code 3.
     - The trim bench (`trim` in signoff/knitpga.toml) at every crossing, with the rows trim_f_high, trim_f_low, trim_gain_100k and trim_atten_2m of records/records.toml (`make cross`, doc/cross_record.md).
   * - DR12
     - fast_low, 18 dB, 400 mVpp wanted and the 2 MHz tone 17 dB larger, once the 18 dB real pole moves up to the pair: stage 1 passes more of the interferer and its trough nears vss.
     - Erodes the adjacent-channel margin.
     - Stated at the reset trim code and at the code that the trim bench picks at each corner, which brings the pole back.
     - `make interferer` at every locked corner and at fast_cold, at both codes (doc/interferer_record.md).
   * - DR13
     - slow_cold, 400 mVpp at out: a 1 um NMOS switch in series with a C1 trim unit reads about 335 kohm at 0.785 V, three times the unit's reactance at 2 MHz, so C1 loses its trim units at each positive peak.
     - Distorts tones near the band edge, unseen by the small-signal rows.
     - Each C1 trim switch is a transmission gate with an lvt PMOS, under 0.07 of its units' reactance at 2 MHz over the whole swing at slow_cold and cross_slow (DC sweep of the switch on the schematic).
     - `make thd-trim`, 250 kHz at 400 mVpp at slow_cold and cross_slow, trim codes 3 and 7 (doc/thd_trim_record.md).
   * - DR14
     - tt, trim code 0: the trim moves each pole by less than the capacitor factor, because the op-amp and wiring part of each time constant stays fixed, so a model with one shared ratio misplaces the corner away from the reset code.
     - The model is unchecked away from the reset code.
     - The model bench fits each pole, at each gain code, as a fixed time plus a part proportional to the trim factor, from ac runs at trim codes 0, 3 and 7.
     - The model bench prints the model's upper corner and 2 MHz attenuation against the transistors' at trim codes 0 and 7.
   * - DR15
     - Reset released with the pins at gain 3 and trim 3, if a synchroniser flop resets to 000: leg_on or trim_on loads code 0 on the first edges and the right code only on the fourth, 3 us with the corner 30 % high.
     - Start-up transient.
     - Every synchroniser flop resets to the reset codes (gain 3, trim 3).
     - tb/reset_release_tb.sv in Icarus, on the RTL and the mapped cells (tests/test_gain_ctrl.py), whose failures the logic bench also counts (row logic_bench).
   * - DR16
     - The plan tied every input pair's n-well to its tail, but opamp_sk's pair had its bulk on vdd, so a drawn pga_sk would fail LVS against its schematic.
     - Blocks pga_sk's LVS.
     - Superseded by DR18: opamp_sk's pair has an n-well of its own tied to its tail in the schematic and in the drawn block.
     - LVS of the drawn pga_sk in `signoff run signoff/pga_sk.toml` (53 devices and 9 ports match, the pair's bulk on its tail), whose planted fault sk_pair_unit_swapped, one pair unit drawn as the other device, LVS catches.
   * - DR17
     - gain_ctrl was simulated from the kit's standard-cell netlists, which carry no junction areas and no node capacitance. gain_ctrl alone at fast_hot, with gear at the default tolerance, lost leg_on0's stored 1 at every falling clock edge, and the function bench passed only at a relative tolerance tightened to 5e-4.
     - The only whole-circuit transient row passed by a tolerance tuned until the simulator stopped losing a bit.
     - The rtl build step extracts each cell that gain_ctrl maps to from the kit's layout with Magic, and the netlist writer uses those cells. leg_on and trim_on carry estimated wire loads. The function bench runs at ngspice's default tolerance, and its post script checks every leg and trim enable once a clock period.
     - Function bench at the four corners (rows function and function_tt, 0.07 to 0.20 dB) and at the five crossings (`make cross`, doc/cross_record.md, 0.12 to 0.31 dB), failing on a wrong enable. gain_ctrl alone on the extracted cells still raced at fast_hot with 2 ns clock edges, so the bench drives clk with 200 ps edges and the datasheet asks for edges inside the Liberty range (doc/design_notes.md).
   * - DR18
     - Supply to out - vcm at 18 dB and trim code 3 read -15.4 dB at 470 kHz at tt, almost all of it through the n-well of opamp_sk's input pair, which sat on vdd next to the 400 kohm node n2.
     - No row covered it, and the chain was a poor neighbour for the 1 MHz logic on its supply.
     - opamp_sk's pair has an n-well of its own tied to its tail, and C2's fixed unit is retuned for the changed input capacitance.
     - `make psrr` at the four corners with pga_stage1, pga_sk and pga_vcm drawn and extracted (doc/psrr_record.md, quoted in the datasheet): 33.4 to 37.5 dB of rejection at 470 kHz, where the schematic of the same pair read 32.0 to 36.4 dB. It falls to 24.7 to 28.8 dB at 18 kHz, through the vcm divider, short of the 30 dB aimed at. LVS of the drawn pga_sk (`signoff run signoff/pga_sk.toml`) matches the pair's bulk on its tail. The stability rows.
   * - DR19
     - At a slow-process pairing inside the specified range, cold, the Sallen-Key margin was 57.3 deg nominal and 51.8 to 62.9 deg over 30 mismatch samples, and 55.0 to 57.9 deg at fast_hot and trim code 7.
     - Thin margin where the mismatch rows do not look.
     - opamp_sk is given 60 deg or more at every locked corner and trim code.
     - The stability rows with pga_sk extracted (pm_sk 64.9 deg or more at every locked corner and trim code), pm_sk_drawn of `signoff run signoff/pga_sk.toml` (the same lowest, 64.9 deg at fast_hot), and `make stability-mismatch`, the stability bench's 30 mismatch samples at slow_cold and fast_hot (doc/stability_mismatch_record.md, lowest Sallen-Key sample 63.4 deg at fast_hot).
   * - DR20
     - The detector samples with the 1 MHz symbol clock, so at a modulation index of 0.5 the larger of abs(I) and abs(Q) can stay at 0.707 of the envelope for a whole packet, and a loop whose attack threshold is full scale settles up to 3 dB over it.
     - Breaks the gain-control loop's own promise.
     - Attack threshold at 0.75 of full scale and decay threshold at an eighth, from a 72-unit divider.
     - Not built yet: the gain-control loop (agc bench with a 250 kHz tone at the 45 deg sampling phase, and the model record).
   * - DR21
     - An agc stimulus 12 dB over full scale leaves out exactly at the attack threshold after two steps, so the settled code depends on the corner's gain error.
     - The agc bench's main row would pass or fail by chance.
     - Every stimulus sits at least 2 dB from both thresholds after each step, with the full scale taken from the bench's own vdd.
     - Not built yet: the agc bench at every corner.
   * - DR22
     - The thresholds lie between 0.405 and 0.935 V, and at ss, 1.62 V, -40 C an NMOS pair at 0.40 V passes about 4 nA per um, too little to decide within half a clock period.
     - The detector fails at the slow corner.
     - Every comparator pair is pfet_01v8_lvt.
     - det bench of signoff/knitpga.toml at the four corners and over 30 mismatch samples at tt (rows det_trip_hi, det_trip_lo, det_low_hi, det_low_lo and their mismatch rows), pga_det on its schematic with pga_vcm's taps extracted: every trip point within 0.5 mV of its ideal tap, and -4.31 to +3.95 mV at 3 sigma over the samples, slow_cold included. pga_det is not yet placed in pga_iq.
   * - DR23
     - The det and agc benches at every corner could add well over 30 minutes to CI.
     - CI past its aim.
     - det ramps only 25 mV about each threshold, and agc runs about 40 us a case, each timed on its first deck.
     - det is built as planned, and its run times are in the README. agc is not built yet.
   * - DR24
     - The I/Q phase match at 470 kHz also rests on the op-amps' bandwidth, and each path's op-amps take their currents from their own mirror devices, so a 1 % current mismatch moves the phase by about 0.06 deg.
     - The I/Q phase target unmet.
     - pga_bias's outputs and the op-amps' bias diodes and tails are sized for a current mismatch between the paths under 2.5 % at 1 sigma.
     - iq_ac bench over 30 mismatch samples at tt (rows iq_gain_mismatch_100k, iq_gain_mismatch_470k, iq_phase_mismatch_100k and iq_phase_mismatch_470k of signoff/knitpga.toml). The 100 kHz rows are met, and so is the gain row at 470 kHz (0.073 dB at 3 sigma) since stage 1's Rin was drawn as four units. The phase row at 470 kHz misses after four attempts (1.12 deg at 3 sigma with the three blocks extracted), because the passive units alone spend more than the target, and is listed in signoff/pending.
