Design review
=============

Each fault found in the plan before design work is kept here with its failing case, its fix and the run that covers it. The second table holds the cases of a later reading of the plan, and the third the review of the first transistor cut. Results are from ``signoff run signoff/clavarn.toml`` at tt, ss_cold and ff_hot, unless the row names another run. Benches that place the whole amplifier simulate the extracted core (capacitance only), and the loop and window benches the schematic blocks. Runs outside CI are recorded in ``doc/outside_ci.md`` (``make outside``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and today's result
   * - DR1
     - high
     - PR_in in the V_D well has its junctions on IN reverse-biased by the pair's VGS. The leakage exceeds what a pseudo-resistor returns, IN runs away and every row fails. PR_fb and PR_a2 can fail the same way.
     - Every junction on IN, INN and X sits at zero DC bias. Each PR element has its well at its own midpoint, nothing on these nodes sits in the V_D well, and the switches on them are PMOS with the well at the node's level (S_a2's on AOUT), except S_set, a T-switch whose midpoint and INN-side well are held at VREF while it is open, so that an overload cannot forward-bias its drain on INN.
     - Rows dc_in, dc_inn and dc_x (zin bench, within 5 mV), now at gmin of 1e-15 S. Met at every corner on the extracted core: IN -2.9 to 0.00 mV, INN -3.7 to 0.00 mV, X -1.8 to 0.00 mV, the worst at ss_cold. The bound from the 70 C junction leakage is in the third table (CR2, RV4).
   * - DR2
     - high
     - Behind the 1 MOhm electrode IN follows V_D through Cgb above about 200 kHz, and the BCN loop gain approaches 0.8 to 0.98.
     - R_bw (640 kOhm, res_high_po) and 1.8 pF on VDR with the well capacitance band-limit the well drive to about 100 kHz. A2's feedback is taken before R_bw. The lag shows as a negative conductance.
     - Row bcn_gain_margin at 10 kOhm and 1 MOhm: worst 11.6 dB at ff_hot with 1 MOhm, against 6 dB (schematic blocks with the extracted wire loads). The zin bench prints gin_ns: -0.099 nS at tt to +0.047 nS at ff_hot, since PR_in's 0.13 nS at ff_hot now offsets the lag there.
   * - DR3
     - high
     - When EN rises, V_D falls by 0.4 to 1.0 V and MP2's Cgb moves INN, so OUT moves by Cgb·ΔV_D/C1 and recovers only through PR_fb, in seconds.
     - A settle window (50 to 100 us after EN rises) shorts INN to OUT, so C1 is discharged after V_D has settled. C1 is 1 pF. A1 is stable as a follower in the window (second stage at 8 uA, Cc 4 pF, nulling resistor).
     - Row enable_offset (tran bench, OUT 1 ms after EN against its level at 11 to 12 ms): -0.38 to -0.02 mV on the extracted core, against 20 mV. Rows function and thd met at every corner.
   * - DR4
     - high
     - A2's node X starts at VDD, so at enable A2's inputs differ by 0.4 to 1.0 V, V_D sticks low for seconds and the pair's source junction forward-biases.
     - S_a2 shorts PR_a2 in the window, so A2 is a follower and V_D settles to VS before the window ends.
     - Row well_margin (tran bench, least V_D - VS after EN): worst -2.1 mV at ss_cold on the extracted core, against -0.3 V.
   * - DR5
     - medium
     - V_D noise reaches INN through MP2's Cgb with weight Cgb/(10·C1). A small nfet pair in A2 gave 35 uVrms on V_D and 8.5 uVrms input-referred at ff_hot.
     - C1 is 1 pF, A2's pair is 200 um2 per device, and the NMOS bias units are L = 20 um, because their flicker also reaches V_D through the tails.
     - Stretch rows noise_share_a1 and noise_share_a2 (noise_shares bench, blocks on the schematic) at ss_cold and ff_hot, in uVrms: A1 4.34 and 5.30, A2 1.20 and 1.63, bias 0.91 and 1.48. The kit's pfet gives a zero-bias pseudo-resistor almost no noise in ``.noise``, so the noise bench computes their share from 4kT·G of each stack and its transfer to OUT, and its totals on the extracted core hold it (4.95 and 6.15 uVrms).
   * - DR6
     - medium
     - The same IN tracking cuts A1's phase margin to 45 to 50 degrees at ff_hot.
     - The band-limited well drive of DR2. The a1_loop bench carries the electrode on IN.
     - Row a1_phase_margin: 73.0 degrees at ff_hot, 78.7 at tt, 83.9 at ss_cold.
   * - DR7
     - medium
     - A TEST edge while enabled gives the DR3 kick in reverse and rails OUT for seconds. The .ac test bench cannot see it.
     - The settle window restarts on every TEST edge (one timing capacitor, reset by an edge pulse). The tester procedure holds the tone at its DC level for 150 us after each TEST edge and reads from 1 ms after that.
     - Window rows after TEST edges and pulses met (54.7 to 87.2 us on the bias block's schematic, 58.4 to 94.0 us in the whole extracted circuit). TEST toggled at 1 ms and 4 ms at ff_hot, outside CI, with a 50 ns step: OUT moves by 0.02 mV or less from the second to the third millisecond after each edge.
   * - DR8
     - low
     - gm/ID falls and kT rises at ff_hot, so the noise grows.
     - The noise budget is checked at tt and ff_hot.
     - Row noise on the extracted core, with the computed pseudo-resistor share: 6.15 uVrms at ff_hot, 5.41 at tt, 4.95 at ss_cold, against 8.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and today's result
   * - SR1
     - high
     - A window timed by an exclusive-or of TEST with a long-delayed TEST closes at the second edge of a short TEST pulse, just as V_D starts to move. An RC on EN has the same fault after a short low pulse.
     - One timing capacitor is discharged by MOS switches while EN is low and by a short pulse after every TEST edge. The window ends only when the capacitor has recharged through 6.9 MOhm, so the last edge always starts a full window.
     - Rows window_test_pulse30, window_test_pulse1, window_en_pulse30 and window_en_pulse1 (window bench, bias block on the schematic), timed from the last edge: 54.7 to 87.2 us at the three corners. The crossings of ``make outside`` are in ``doc/outside_ci.md``.

Review of the first cut
-----------------------

The landed first transistor cut was read and rerun with IN behind a 1 pF series capacitor and with gmin lowered (CR1 to CR3), and the revised plan was read against the specification (RV1 to RV4). Results are from ``signoff run signoff/clavarn.toml`` at tt, ss_cold and ff_hot with gmin of 1e-15 S and no fallback to a transient operating point. Benches that place the whole amplifier simulate the extracted core, and the loop benches the schematic blocks.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and today's result
   * - CR1
     - high
     - IN is driven through 1 pF with no DC path. When EN rises, V_D falls from VDD and pulls IN through MP1's gate-to-well and guard capacitance to 0.13 to 0.34 V, and PR_in takes seconds or more to return it. A TEST edge moves V_D as far.
     - S_in (pfet_01v8_lvt, W/L = 0.42/0.35, well at VREF) shorts IN to VREF in the settle window, so every window ends with IN at VREF.
     - Rows capsource_in_en, capsource_in_test, capsource_gain_en, capsource_gain_test, capsource_injection_en, capsource_injection_test, capsource_window_en and capsource_window_test (capsource bench, 10 mVpp at 1 kHz through 1 pF, EN rising at 50 us, TEST high from 3.1 to 3.3 ms, read from 1 ms after each edge). On the extracted core IN sits 2.9 to 4.3 mV below VREF, most of it the tone's value when S_in opens (RV3). The gain is 19.50 to 19.83 dB, and S_in's injection steps IN by 0.09 to 0.16 mV. The windows last 58 to 94 us. Rows tester_in_dc and tester_out_dc (tester bench, extracted core, a relay opened onto a discharged 1 pF with the tone running, then the EN reset with the tone held): IN within 0.65 mV of VREF and OUT within 6.4 mV of its direct level at every corner and stray capacitance.
   * - CR2
     - high
     - ngspice's default gmin (1e-12 S) is about a hundred times one element's conductance at 27 C, so the DC rows were gmin's. At 1e-15 S the first cut's operating point failed at ss_cold and ngspice fell back to a transient one without an error. The kit's ``.noise`` gives a zero-bias element almost no noise.
     - Every run sets gmin to 1e-15 S and abstol to 1e-16 A, uses KLU with 5000 Newton iterations, and turns the fallback off, so a failed operating point voids the run. PR_in is two lvt elements of W/L = 0.42/20, and PR_fb and PR_a2 are one regular element each. The pr bench prints each element's conductance and corner. The noise total carries each stack's 4kT·G through its transfer to OUT. A fixed current into each node bounds its DC (inject bench).
     - Rows dc_in, dc_inn and dc_x on the extracted core: IN -2.9 to 0.00, INN -3.7 to 0.00, X -1.8 to 0.00 mV (the worst at ss_cold, where gmin still holds the nodes), converged at the three corners and in the 30 samples, with no transient operating point in any log. Row pr_corner: 0.13 Hz at ff_hot, against 1 Hz. Row noise on the extracted core, with the computed share: 6.15 uVrms at ff_hot. The inject rows hold zin and gain under every current into INN and X, but IN runs away at ss_cold, the DC rows of all three nodes miss, and V_D - VS reaches -0.321 V at ss_cold with 148 fA into X. These six rows are on the pending list, with the three attempts in the design failures.
   * - CR3
     - medium
     - a2_loop breaks A2's loop with the BCN loop closed, so its open loop has a right-half-plane pole and the printed margin needs closed-loop evidence. With an open input the BCN loop's peak \|T\| is 0.98.
     - Each loop is kicked in a transient at every corner, and the open-input BCN figure is reported.
     - Rows kick_vd_overshoot and kick_vd_ratio (3 nA step into V_D, read on V_D): 0 % and 0 at every corner, a monotonic settling. Rows kick_x_overshoot and kick_x_ratio (6 fC charge step into X, read on AOUT): 2.0 % at most (ff_hot), and no later extremum above 0.2 % of the step, on the extracted core. Stretch row bcn_open_input (1e12 Ohm electrode, schematic blocks with the extracted wire loads): 0.22 to 0.23 dB.
   * - RV1
     - high
     - Ca written from AOUT to X puts its met3 bottom plate, about 1000 um2, on X. Extraction adds 18 to 42 fF there, each fF moves the net input capacitance by about -0.5 fF, and over the logic cin_net_1k fails while \|Zin\| still reads about 11 GOhm.
     - Ca runs from X (top) to AOUT and Cb from X (top) to VSS. The netlists note beside every MIM which plate faces which node.
     - Row cin_net_1k on the extracted core: 23.6, 24.6 and 30.7 fF at tt, ss_cold and ff_hot (15.9 to 16.9 fF on the schematic), with \|Zin\| of 5.0 GOhm or more. Stretch rows wiring_in and wiring_x (wiring bench, extracted netlist): 14.1 fF from X to VSS against the schematic's 5 fF estimate, and 81.8 fF on IN against 40 fF. The net capacitance stays near the plan's centre, so Cb keeps its size. The loop benches take their wire loads, X's included, from the extracted core, and bcn_loop with a 1e12 Ohm electrode gives 0.22 to 0.23 dB.
   * - RV2
     - high
     - The series-capacitor method measures everything at IN, pad, ESD, probe and board included (s). The ratio (600 + s)/(15.6 + s) falls below 5 once s exceeds about 130 fF, so a ratio screen fails every good part.
     - The screen passes on C_test - C_normal, in which s cancels, with its limit from the procedure's bench. The ratio and C_normal are reported only after an open-socket calibration.
     - Rows tester_difference, tester_ratio_cal and tester_normal_cal (tester bench, extracted core, s of 0, 0.5 and 2 pF): C_test - C_normal is 556 to 640 fF against the screen's 300 fF, the calibrated ratio 19.0 to 26.9 and the calibrated C_normal 23.9 to 31.0 fF. A scratch copy of the bench with V_D tied to VDD, not kept in the project, gave a difference within 0.03 fF of zero at tt and ff_hot.
   * - RV3
     - medium
     - A relay change from the direct path to the series capacitor is neither an EN nor a TEST edge, so no window resets IN, and IN lands 0.01 to 0.2 V off. A tone running through a window end leaves its instantaneous value on the capacitor.
     - After every relay change the tester takes EN low for at least 1 us, holds the source at its DC level until the window ends, and waits 1 ms before reading.
     - Rows tester_in_dc, tester_out_dc, tester_in_dc_test and tester_out_dc_test (tester bench, extracted core, the relay opened with the tone running, the tone held for 150 us after each edge): IN within 0.65 mV of VREF and OUT within 6.4 mV of its direct level from 1 ms after the hold. The capsource bench, whose tone runs through each window end, leaves 3.0 to 4.4 mV at IN.
   * - RV4
     - medium
     - The transient rows start from the settle window's state, never from the state that leakage leaves, and the leakage rule was stated at ff_hot, where the pseudo-resistors conduct most.
     - The transient rows also run from the operating point with EN high from the start, and a fixed current of either sign goes into IN, INN and X at every corner.
     - Rows thd_on, function_on, enable_offset_on and well_margin_on (tran_on bench, extracted core): -91.6 dBc at worst, 19.96 to 19.97 dB, OUT drift -0.05 mV at worst, V_D - VS 0.7 mV at worst. The injection rows are as in CR2.

Review of the drawn core
------------------------

The drawn core was rerun with cases that its benches did not make (LR1 to LR7), and the revised plan was read against the specification (AR1, AD1). Results are from ``signoff run signoff/clavarn.toml`` at commit 6b27553, at tt, ss_cold and ff_hot on the extracted core, unless the row names another run. The crossings of ``make outside`` have not been rerun since the staggered release, and signoff/pending says what was run there instead.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and today's result
   * - LR1
     - high
     - Behind the electrode (1 MOhm, 1 nF) S_in held IN at VREF while C1 was reset, so a 50 mV step and an EN pulse left OUT 434 mV off IN's level at tt, and every EN or TEST edge misplaced OUT when the electrode held an offset.
     - Staggered release. A copy of the window detector on a tap of the timer resistor (98 of 124 segments from EN) drives SETB_IN, so S_in opens first and S_set and S_a2 open at the window's end. The gap follows the RC alone.
     - Rows reset_follow and reset_offset (reset bench): OUT follows IN's move within -3.78 to -0.91 mV after the step and EN pulse, and start-up with 50 mV on the electrode leaves OUT - IN within 0.24 to 0.71 mV of start-up without it (the core before the change gave 386 and -373 mV at tt). Rows window_first_* and window_gap_* (window bench, schematic): first phase 41.1 to 66.4 us against a floor of 36 us, gap 13.8 to 21.0 us against 10 to 30 us, every window still within 50 to 100 us. Row reset_vd_settle: V_D settles to 2 mV within 21.8 to 25.7 us. Every capsource, tester, window, tran, tran_on and kick row met; S_in's injection behind 1 pF is now 0.42 to 0.63 mV after EN rising.
   * - LR2
     - high
     - In mismatch sample 16 at fs, 1.98 V, 70 C the zin bench's operating point put IN at 0 V (0.059 GOhm). It was no DC state: Newton accepted a point that is no solution.
     - The dc_sweep bench forces IN, INN and X in turn across the supply and counts the sign changes of the returned current. The benches that start from the operating point set .nodeset on IN, INN and the inner nets of PR_in and PR_fb, and the DC rows are read in every mismatch sample.
     - Rows dc_state_in, dc_state_inn and dc_state_x: one crossing at every corner. Rows dc_in_mismatch, dc_inn_mismatch and dc_x_mismatch: within 0.93 mV in the 30 samples at tt. The mismatch rows of dc_sweep then missed one sample (sample 9 failed its INN sweep's first point); since RR2 every sweep starts from the operating point and all 30 samples count one crossing (release run at 94adaf2). At fs, 1.98 V, 70 C with high passives (signoff sim of the crossings, outside CI) dc_sweep returns 38 to 47 pA into IN 300 mV below VREF in all 30 samples, and the steered zin bench gives 2.84 to 3.28 GOhm, sample 16 3.03 GOhm. Row dc_x missed at ss_cold (-5.12 mV), where X is unresolved at gmin, and RR2 replaced it there by the enable_dc rows.
   * - LR3
     - medium
     - The six stress rows' out_of_reach entries were sentences, and signoff printed "error" for them.
     - Three record files a row under signoff/records, each with the circuit, the run and the figure, all three attempts rerun.
     - ``signoff run`` reports the six rows as unmet and recorded as out of reach, with no error.
   * - LR4
     - medium
     - The stress rows inject the 70 C leakage at every corner, 4,800 times what exists at 0 C.
     - New rows inject at the corner's own temperature (inject_own bench, the current computed in the deck from ``temper`` by the same law as python3 -m clavarn.leakage).
     - Rows own_in_*: ten times Is into IN moves IN by 2.6 to 14.7 mV, \|Zin\| 4.99 GOhm or more, every row met. Rows own_inn_* and own_x_*: \|Zin\|, net capacitance, gain and V_D - VS met; own_inn_dc and own_x_dc miss (-631.8 and -293.3 mV at ff_hot, -236.7 and -103.9 mV at tt) and are pending with three recorded attempts.
   * - LR5
     - low
     - The high-pass corner spans 0.04 mHz to 0.13 Hz and no row or datasheet entry gave it or a way to restore the baseline.
     - The datasheet gives the corner and the recovery from the model's settling run, and the EN pulse is now a working reset (LR1).
     - ``make datasheet`` has a baseline table from build/model/settling_summary.csv. The datasheet in doc/ is regenerated from the release run at 94adaf2.
   * - LR6
     - low
     - No supply-rejection figure.
     - psrr bench, reported rows and a datasheet curve.
     - Stretch rows psrr_100, psrr_1k and psrr_10k, with IBIAS from an ideal current source alone: -59.71 to -58.62 dB at the three corners (``signoff run signoff/clavarn.toml`` at commit 34a4fda, extracted core). No bench places capacitance on the IBIAS pin, which lowers the rejection at ss_cold.
   * - LR7
     - medium
     - ``make typical`` stopped in a fresh clone.
     - It builds the layout and the model, runs every bench at tt and prints one table with each missed row's pending reason (clavarn/typical.py).
     - ``make typical`` in a fresh clone at fc72f4f printed 149 rows at tt, 5 missed, all pending; it fails only where a bench leaves no table or an unmeasured row.
   * - AR1
     - medium
     - Ten times Is into INN or X cannot stay within 50 mV, because their largest junctions sit at zero bias across their pseudo-resistors.
     - Ten times Is into IN only, once Is into INN and X.
     - As LR4. Once Is drawn out of INN or X still moves it by more than 50 mV at tt and ff_hot, against the review's estimate of +12 and -18 mV at tt, which matches the ss_cold figures (+12.6 and -15.2 mV).
   * - AD1
     - decision
     - One V_D driver following the mean VS of four channels bootstraps each channel's input by only a quarter, about 0.34 GOhm.
     - Each channel keeps its own A2, R_bw and C_BW; the array shares the bias, buffers, timer and V_D mode gates.
     - The array is not built yet and stands in signoff/pending as array4.

Review of the channel's repairs
-------------------------------

The repairs of the drawn core (staggered release, DC sweep, own-temperature injection) were rerun at the crossings and read against the tool notes on nodes below gmin (RR1 to RR5). Results are from ``signoff run signoff/clavarn.toml --release`` at commit 94adaf2, at tt, ss_cold and ff_hot on the extracted core, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and today's result
   * - RR1
     - high
     - At sf, 1.62 V, 0 C with low passives the operating point with EN low failed in the tran and capsource decks, and from the transient op that ngspice fell back to, V_D - VS dipped to -0.35 V after EN rose.
     - Newton stalled at VS. With EN low, A1's tail is off and VS was held only by the few fS that the off pair and tail leak. XMVSOFF (nfet W/L = 1/0.5, gate on the inverted EN) now pulls VS to VSS while EN is low, as XMIOFF does for IBIAS. From a converged start the old core gave -0.092 V at that crossing, so the -0.35 V came from the false start.
     - ``signoff sim benches/crossings.toml tran tester idd enable_dc test_toggle capsource reset --corner tt,ss_cold,ff_hot,sf_cold_low_rc`` with the fallback off: every row has a value, V_D - VS is -0.044 V at worst (tran, sf_cold_low_rc), and every window, capsource, tester and reset row is met there. Row well_margin at the three corners: -2.2 mV at worst. ``make outside`` gives every bench at all seven crossings (``doc/outside_ci.md``).
   * - RR2
     - medium
     - dc_x read gmin's equilibrium at ss_cold (-5.12 mV), where X's own conductance is 0.26 fS against gmin of 1e-15 S.
     - The enable_dc bench reads IN, INN and X 1 ms after the settle window of a transient from EN rising. The operating-point rows of IN, INN and X run at tt and ff_hot only, where the own_g rows (own_conductance bench) hold each node's own conductance at ten times gmin or more.
     - Rows dc_in_enable, dc_inn_enable and dc_x_enable: -0.04, 0.94 and 1.14 mV at worst over the three corners, 0.91 and 1.43 mV for INN and X in the 30 samples at tt. Operating-point rows at tt and ff_hot: within 0.032 mV. Rows own_g_in, own_g_inn and own_g_x: 688, 15.3 and 15.3 fS at tt. The node-side lvt devices of PR_fb and PR_a2, drawn, met own_inn_dc and own_x_dc at the three corners and seven crossings (-27.1 to +31.8 mV) but put a point that is no solution into the INN sweep at ff_hot, so they stay a record, and both rows stay out of reach with four records.
   * - RR3
     - low
     - The DC sweep's synthetic raw inputs were committed.
     - The tests write them into a temporary folder from tests/cases/dc_sweep/generate.py.
     - pytest from a fresh clone, with no .raw file tracked (.ci/run).
   * - RR4
     - low
     - THD from EN rising was -66.7 dBc at ff_hot against -92.2 dBc from the operating point with EN high, with no known cause.
     - None needed. S_set opens while the tone holds IN 3.2 mV above its mean, so OUT starts 29 mV below IN, and PR_fb returns it at 93 uV/ms at ff_hot (1.4 uV/ms at tt). That ramp of 0.74 mV across the analysed 8 ms alone predicts -67.1 dBc. The row and its window stay as they are, and the figure is settling, not distortion.
     - The tran bench prints the three largest bins beside DC and the harmonics and the drift of OUT's mean across the window (tail_spur and tail_drift_mv). At ff_hot the bins at 125, 250 and 375 Hz fall as 1/m (-46.4, -52.5, -56.0 dBc), and with a fitted straight line removed THD is -89.6 dBc (``signoff sim signoff/clavarn.toml tran tran_on --corner ff_hot,tt``, commit 994c219, and copies of its ff_hot deck). Row thd: -66.5 dBc at ff_hot, limit -40 dBc. The drift of about 21 uV/ms that does not follow the step is not yet split between V_D, VS, X and PR_fb.
   * - RR5
     - medium
     - The PMOS bias diode was drawn in 4 um fingers while its outputs are 8 um fingers, so A1's tail and second stage carried 18 % less on the extracted core.
     - XMPDIO is one 8 um finger as its outputs are, and the schematics list each mirror device finger by finger as drawn.
     - Rows mirror_a1_tail, mirror_a1_stage and mirror_a2_tail (mirrors bench): within 0.01 % of the schematic at the three corners. The supply current rose from 13.8 to 16.0 uA at tt (limit 20 uA) and the noise at ff_hot fell from 6.15 to 5.85 uVrms. A1's input pair is still written as W = 100 um while it is drawn in 6.25 um fingers, which lie in another bin, so the schematic loop benches model the pair in a bin that the core does not use.

Review of the margin revision, channel part
-------------------------------------------

The revised plan's review (MR2 to MR4) was worked through on the drawn core before the array copies the channel. Results are from ``signoff run signoff/clavarn.toml`` at commit 4673584 (the run of .ci/run in a fresh clone), at tt, ss_cold and ff_hot on the extracted core, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and today's result
   * - MR2
     - high
     - A negative input forward-biased S_set's drain on INN, whose well sat on OUT, and a 10 ms step of -45 mV at the source left OUT - IN 70.5 mV off at tt. With S_set as two lvt devices on their own midpoint well, +100 mV still left -48 mV through the off devices.
     - S_set is a T-switch. A small lvt pfet joins INN to the midpoint sm in a well of its own, an nfet gated by the window joins sm to OUT, and an nfet gated by SETB holds sm at VREF while the switch is open, so the INN-side pfet sees INN - VREF across it and about 1 V of reverse gate drive. S_in and S_a2 are unchanged, since the bench shows no loss through them. PR_fb's OUT half, which feeds FA's well current (MR3), is lvt and 5 um long against its off current in an overload.
     - New overload bench (10 ms steps at the source through the electrode, OUT - IN 8 ms after the step). Row overload_out_in: within 2.71 mV at tt and ss_cold for -100, -45, +45 and +100 mV, and within 1.01 mV for the positive steps at ff_hot. The negative steps at ff_hot leave 659.8 and 228.1 mV and stand out of reach with six records: while OUT sits at the low rail the OUT half passes its off current from FA, which INN supplies, and any device that feeds FA's well current within 5 mV at 70 C passes more than 0.5 pA. Two regular halves meet the row but put dc_inn at -15.1 mV and reset_follow at -15.6 mV at ff_hot, and we keep the rows that hold every corner. IN - VREF moves by 0.16 mV and X - AOUT by 0.02 mV at most (rows overload_in and overload_x). The recovery range is in the datasheet (row overload_wide, steps to 600 mV). The T-switch also removed the path that carried INN's excess current to OUT, so inj_inn_zin, inj_inn_gain_low, own_inn_zin and own_inn_gain_low, met before, now miss at one corner each and are recorded as out of reach.
   * - MR3
     - medium
     - The n-well of each pseudo-resistor midpoint leaked to the substrate in no netlist. By the kit's n-well diode card PR_in's wells leaked 201 fA each at 70 C and IN ran away at ss, 1.98 V, 70 C (-567 mV, 0.098 GOhm), and PR_fb's and PR_a2's wells put INN and X 8.8 mV below OUT and V_D at ff_hot.
     - make layout writes design/clavarn_wells.spice, one current source for each floating well that follows ngspice's diode law for the kit's card with the drawn area and perimeter, and every bench that places the core or its blocks includes it by node name (signoff rewrites the names to the extracted ones). Magic extracts each well's capacitance but no diode, so the junctions carry none. PR_in's bodies sit on VREF, so PR_in has no floating well. The AOUT half of PR_a2 and the OUT half of PR_fb are lvt, so the driven node feeds the midpoint well. clavarn.leakage lists the wells.
     - Rows dc_in, dc_inn and dc_x at tt and ff_hot: within 0.062 mV, and 0.78 mV in the 30 samples at tt. enable_dc rows, dc_sweep (one crossing on each node at the three corners and in the 30 samples at tt) and the own_in rows hold. At ss, 1.98 V, 70 C with high passives (``signoff sim benches/crossings.toml zin enable_dc dc_sweep inject_own --corner ss_hot_high_vdd --samples 0`` at a5c1590) IN holds: IN -0.0001 mV, INN -3.10 mV and X -0.63 mV at the operating point, \|Zin\| 5.21 GOhm, one crossing on each node, and the enable_dc rows within 0.55 mV. Ten times Is drawn out of IN still runs IN away there (own_in_zin 0.048 GOhm), as at ss, 1.62 V, 70 C before. The bodies on VREF let PR_in's channel load IN at ff_hot, so \|Zin\| there fell from 4.96 to 3.26 GOhm (the 1 GOhm row holds; the 5 GOhm stretch row is judged at tt, 5.64 GOhm).
   * - MR4
     - medium
     - The screen passed a part on C_test - C_normal of 300 fF, while \|Zin\| falls below 1 GOhm once C_normal passes 159.2 fF, and a well drive that lags at 1 kHz passes through its conductance alone.
     - The difference limit is 530 fF, between the largest C_test at any corner and crossing less 159.2 fF (514.9 fF) and the least good difference (545.9 fF). The tester also fits each reading's phase, takes the admittance at IN from the complex ratio of the readings, and screens a bound of \|Y\| at 1 kHz that needs no calibration at 0.92 nS. doc/tester_procedure.md gives both derivations and the reading errors that they allow.
     - Rows tester_difference (554.2 to 639.3 fF) and tester_admittance (0.386 to 0.761 nS), at three stray capacitances. The planted fault weak_well_drive (C_BW typed 300 x 300 um, the well drive's pole below 1 kHz, \|Zin\| 0.29 GOhm at tt) fails both rows at every corner and stray. No planted case yet lies between the old and the new limits.
   * - PU1
     - medium
     - EN tied high on a slow VDD ramp ended the window before biasing, leaving OUT at a rail.
     - Hold EN low until VDD settles (pins, power-up, tester sequence).
     - No bench ramps VDD; not run.
