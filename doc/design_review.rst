Design review
=============

Each fault found in the plan before design work is kept here with its failing case, its fix and the run that covers it. The second table holds the cases of a later reading of the plan. Results are from ``signoff run signoff/clavarn.toml`` on the schematic (estimated wire loads, no layout yet) at tt, ss_cold and ff_hot, unless the row names another run. Runs outside CI are recorded in ``doc/outside_ci.md`` (``make outside``).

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
     - Every junction on IN, INN and X sits at zero DC bias. Each PR element has its well at its own midpoint, nothing on these nodes sits in the V_D well, and the switches on them are PMOS with the well at the node's level (S_set's well on OUT, S_a2's on AOUT).
     - Rows dc_in, dc_inn and dc_x (zin bench, within 5 mV). Met at every corner: IN -0.087 to 0.009 mV, INN -0.015 to 0.021 mV, X -0.037 to 0.003 mV. Also met at ff, 1.62 V, 70 C and the other crossings outside CI.
   * - DR2
     - high
     - Behind the 1 MOhm electrode IN follows V_D through Cgb above about 200 kHz, and the BCN loop gain approaches 0.8 to 0.98.
     - R_bw (640 kOhm, res_high_po) and 1.8 pF on VDR with the well capacitance band-limit the well drive to about 100 kHz. A2's feedback is taken before R_bw. The lag shows as a negative conductance.
     - Row bcn_gain_margin at 10 kOhm and 1 MOhm: worst 11.7 dB at ff_hot with 1 MOhm, against 6 dB. The zin bench prints gin_ns: -0.079 to -0.100 nS.
   * - DR3
     - high
     - When EN rises, V_D falls by 0.4 to 1.0 V and MP2's Cgb moves INN, so OUT moves by Cgb·ΔV_D/C1 and recovers only through PR_fb, in seconds.
     - A settle window (50 to 100 us after EN rises) shorts INN to OUT, so C1 is discharged after V_D has settled. C1 is 1 pF. A1 is stable as a follower in the window (second stage at 8 uA, Cc 4 pF, nulling resistor).
     - Row enable_offset (tran bench, OUT 1 ms after EN against its level at 11 to 12 ms): -1.09 to -0.38 mV, against 20 mV. Rows function and thd met at every corner.
   * - DR4
     - high
     - A2's node X starts at VDD, so at enable A2's inputs differ by 0.4 to 1.0 V, V_D sticks low for seconds and the pair's source junction forward-biases.
     - S_a2 shorts PR_a2 in the window, so A2 is a follower and V_D settles to VS before the window ends.
     - Row well_margin (tran bench, least V_D - VS after EN): worst -0.087 V at ss_cold (-0.20 V at sf, 1.62 V, 0 C with low passives, outside CI), against -0.3 V.
   * - DR5
     - medium
     - V_D noise reaches INN through MP2's Cgb with weight Cgb/(10·C1). A small nfet pair in A2 gave 35 uVrms on V_D and 8.5 uVrms input-referred at ff_hot.
     - C1 is 1 pF, A2's pair is 200 um2 per device, and the NMOS bias units are L = 20 um, because their flicker also reaches V_D through the tails.
     - Noise bench shares (uVrms) at ss_cold and ff_hot: A1 4.34 and 5.31, A2 1.25 and 1.72, bias 0.95 and 1.56, pseudo-resistors 0.000 and 0.000. The kit's pfet gives a zero-bias pseudo-resistor no noise in ``.noise``, so their share is taken from the plan's estimate (0.6 to 1.1 uVrms), which keeps the total under 6.0 uVrms.
   * - DR6
     - medium
     - The same IN tracking cuts A1's phase margin to 45 to 50 degrees at ff_hot.
     - The band-limited well drive of DR2. The a1_loop bench carries the electrode on IN.
     - Row a1_phase_margin: 73.4 degrees at ff_hot, 79.1 at tt, 84.3 at ss_cold.
   * - DR7
     - medium
     - A TEST edge while enabled gives the DR3 kick in reverse and rails OUT for seconds. The .ac test bench cannot see it.
     - The settle window restarts on every TEST edge (one timing capacitor, reset by an edge pulse). The tester procedure is to state the wait, and it is not written yet.
     - Window rows after TEST edges and pulses met (56.4 to 90.1 us). TEST toggled at 1 ms and 4 ms at ff_hot, outside CI: OUT moves by 0.07 mV or less from the second to the third millisecond after each edge.
   * - DR8
     - low
     - gm/ID falls and kT rises at ff_hot, so the noise grows.
     - The noise budget is checked at tt and ff_hot.
     - Row noise: 5.79 uVrms at ff_hot, 5.09 at tt, 4.62 at ss_cold, against 8.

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
     - One timing capacitor is discharged by MOS switches while EN is low and by a short pulse after every TEST edge. The window ends only when the capacitor has recharged through 7.15 MOhm, so the last edge always starts a full window.
     - Rows window_test_pulse30, window_test_pulse1, window_en_pulse30 and window_en_pulse1 (window bench), timed from the last edge: 56.5 to 90.1 us at the three corners, and 53.1 to 95.7 us at the seven crossings of ``make outside``.
