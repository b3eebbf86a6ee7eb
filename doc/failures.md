# Design failures

Each entry is a failure met while the first transistor cut was built, with its cause and its fix. Figures come from the schematic at the named corner, in runs of the bench named (`signoff sim signoff/clavarn.toml BENCH --corner C`).

## A2's pair loaded X with its gate-to-bulk capacitance

The zin bench gave |Zin| of 0.61 GOhm and a net input capacitance of -260 fF at tt. A2's input pair (200 um2 each, body at VSS) put about 1 pF of Cgb on X, which made the divider ratio Cb/Ca, and so the well-drive gain, far above the intended 1 + ε. The input was then over-neutralised.

We moved the pair's body to its own tail node (the pair sits in an isolated p-well), so Cgb is bootstrapped like Cgs. The net capacitance became -13 fF. Ca grew from 1 to 2 pF and Cb became a small MIM trim, which gives +17 fF and 7.7 GOhm at tt.

## A1's NMOS mirror set the noise

The noise bench gave 14.3 uVrms at tt against the 8 uVrms row. The mirror devices (nfet_01v8, L = 8 um) carried 9.5 uVrms each, nearly all flicker. The input-referred flicker of a mirror falls as 1/L^2 at a fixed current density, and widening alone did not help (L = 20 um gave 4.6 uVrms at both W = 10 and W = 20 um).

The kit's nfet_01v8 bins end at L = 20 um, so a device of L = 40 um fails to find a model. Each mirror device is now two L = 20 um devices in series, which gave 6.2 uVrms in all.

## The NMOS bias units added noise through V_D

With the mirror fixed, the IBIAS diode and the PMOS-branch mirror (nfet_01v8, W/L = 4/4) contributed 2.6 and 2.0 uVrms. Their flicker reaches A1's tail and A2's tail, moves VS and so V_D, and MP2's Cgb writes V_D onto INN. The NMOS unit became W/L = 4/20, which brought the total to 5.4 uVrms at tt and 6.2 uVrms at ff_hot.

## MP1 lost its drain headroom at ff_hot

At ff_hot VS sat at 0.91 V and MP1's drain (the first-stage output) at 0.77 V, only 0.14 V apart. That drain level is the gate voltage that the second-stage NMOS needs for its 4 uA. A wider second-stage device (W/L = 10/8) brought it to 0.65 V, so MP1 keeps 0.25 V.

A longer input pair (W/L = 50/8 at the same area) raised VS by 0.1 V as well, but lowered gm, and the noise grew to 8.1 uVrms at ff_hot. We kept W/L = 100/4.

## A1 oscillated as a follower in the settle window

The first transient at tt left OUT at 0.39 V, and after the window OUT sat near the lower rail. In the window S_set shorts INN to OUT, so A1 runs at unity feedback. With Cc = 2 pF and a 4 uA second stage it had 2 degrees of phase margin there (a copy of the a1_loop bench with INN tied to OUT through 16 kOhm), and it rang through the whole window. C1 was then released holding the ringing.

The second stage now carries 8 uA, which puts its pole near 2.3 MHz, Cc grew to 4 pF and a 100 kOhm nulling resistor moved the Miller zero into the left half-plane. The follower margin is 42 to 48 degrees over the three corners and the main loop's 73 to 84 degrees, in the final cut. OUT is then within 1.1 mV of its later level 1 ms after EN rises, and the supply current is 16.0 uA at tt.

## S_set's well at VREF biased the INN junction

With the bias block in place, the zin bench gave 2.7 mV of DC error between INN and OUT at tt. S_set's well was tied to VREF, but A1's offset and the output level put INN a few mV away from VREF. The junction then conducted through ngspice's gmin as strongly as PR_fb (about 2.5e-13 S), and INN settled between the two.

S_set's well is now on OUT, which INN follows through PR_fb, so the junction sits at zero bias. The error fell to 0.004 mV at tt and 0.014 mV at ss_cold.

## MP2 entered triode at ff_hot and raised the gain

The gain bench gave 20.57 dB at ff_hot against 20.04 dB at tt, flat across the band, although the loop gain at 1 kHz was 41 dB. VS sat at 0.90 V at ff_hot and the mirror diode at 0.77 V, so MP2 had 0.13 V across it and its gate-to-drain capacitance loaded INN. The mirror devices went from W = 10 to 20 um at the same stacked length, which brought the diode to 0.68 V and the gain at ff_hot to 20.03 dB.

## A2 rang with only its divider as load

A2's output sees Ca in series with a small Cb, and R_bw isolates the well capacitance, so its loop crossed over at 5.8 MHz with 48 degrees of margin. A 1 pF MIM on AOUT brought the crossover to 1.7 MHz and the margin to 77 degrees at every corner.

## Settle window logic

These came from the window bench at the three corners and, for the Schmitt trigger, at sf and fs corners with the opposite passives, run outside CI.

- S_vd as a pfet_01v8_lvt with L = 0.35 um leaked 308 nA at ff_hot when open, which TEST mode pushed into A2's output through R_bw. L = 1 um gives 2.7 nA and still 14 kOhm on at ss_cold.
- Minimum-length logic leaked about 0.32 uA at ff_hot with EN low. All logic devices are now L = 0.5 um, which brings the leakage to 3 nA.
- A Schmitt trigger of minimum-length devices tripped between 0.63 and 0.68 VDD over skewed corners, so the window ran from 49.8 to 99.2 us with the opposite passives. With 1 um devices and the resistor re-centred it runs from 53.1 to 95.7 us over the seven crossings of `make outside`.
- With ngspice's default time step the Schmitt trigger switched up to 0.8 us early on the slow timer ramp. The window bench limits the step to 50 ns.
- A reset device of W/L = 1/1 left 7.6 mV on the timer after the shortest edge pulse at ff_hot, and a 50 ns EN glitch gave a 38 us window. The reset devices are now W/L = 4/1.

## Source stepping gave a wrong .ac solution

One mismatch sample at tt (seed 14) reported 0.12 GOhm and 1380 fF in the zin bench. Its operating point had been reached by ngspice's source stepping after both gmin-stepping methods failed. Every node and device current agreed with a normal operating point to within a few mV, and a transient from that same point gave 7.2 GOhm. The `.ac` solution after source stepping was wrong, not the circuit.

The configuration now sets stricter pivoting (`pivrel=0.1`) and gives Newton 1000 iterations (`itl1`) before ngspice falls back to stepping. No run of the whole sign-off has used source stepping since. Runs that still go through gmin stepping (33 in the last whole sign-off) can give a |Zin| up to 4% away from a run that converges directly (6.84 against 7.08 GOhm in mismatch sample 10 of an earlier cut), which is the accuracy that the pseudo-resistor nodes allow.

## The skewed corners lost the neutralisation

The first run of the benches at the crossings outside CI (`make outside`) failed the TEST ratio at fs, 1.98 V, 70 C with high passives: 4.78 against 5. There |Zin| was 1.37 GOhm with 115 fF of net capacitance, and the gain was 20.16 dB. The fast lvt pair put VS at 0.85 V while the slow NMOS mirror held its diode at 0.72 V, so MP1 and MP2 had 0.13 V across them and their gate-to-drain capacitance was no longer bootstrapped. At sf, 1.62 V, 0 C the slow lvt mirror of A2 left its pair 0.11 V of drain headroom.

A1's mirror and second stage became nfet_01v8_lvt with the mirror devices at W = 40 um, which brings the mirror to 0.55 V and the pair's headroom at fs to 0.30 V. A2's mirror grew to W/L = 32/8, which gives its pair 0.20 V at sf. The net capacitance now lies between 15.2 and 19.1 fF over the seven crossings and the three corners of CI, the TEST ratio is 21.8 or more, and the noise fell to 5.8 uVrms at ff_hot.

## gmin set the DC of the pseudo-resistor nodes

ngspice puts gmin (1e-12 S by default) across every MOS junction, about a hundred times the conductance of one pseudo-resistor element at 27 C. The DC rows of the first cut (within 0.09 mV) were therefore gmin's. With abstol at 1e-16 A and the fallback to a transient operating point turned off (`optran 1 1 1 0 1u 0`), the first cut converged at a gmin of 1e-14 S at the three corners (IN -2.1, INN -2.3 and X -3.3 mV at ss_cold, zin bench) and failed at 1e-15 S at ss_cold.

The pr bench puts one regular element (pfet_01v8, W/L = 0.42/2) at 0.26 fS at ss_cold, 8.0 fS at tt and 0.82 pS at ff_hot. The rounding of the matrix leaves about 1e-17 A at each MOS body node (one device with all four terminals held at 0.6 V showed it in its body source), so a node held by a fraction of a fS is unresolved by tens of mV and Newton cannot settle. With abstol at 1e-18 A or less even a lone element fails to converge at ss_cold. We tried three circuits, each at the three corners in the zin bench:

- PR_in and PR_a2 of lvt elements (pfet_01v8_lvt, 0.42/2). The operating point converged at 1e-15 S (INN -4.7 mV at ss_cold) and failed at 1e-16 S on INN. At ff_hot PR_in's 1.7 nS cut |Zin| to 0.61 GOhm, and PR_a2's 1.7 nS on Ca put A2's DC corner near 135 Hz.
- PR_in of lvt elements of L = 8 um, with PR_fb and PR_a2 unchanged. |Zin| at ff_hot was 3.34 GOhm, but the operating point at ss_cold failed at 1e-15 S.
- PR_in of lvt elements of L = 20 um, and PR_fb and PR_a2 cut to one regular element each, which doubles their conductance and halves their body nodes. This converges at 1e-15 S at the three corners and in the 30 samples with KLU (Sparse 1.3 failed the a2_loop operating point at ss_cold), and fails at 1e-16 S at ss_cold. With two-element stacks it still fails at 1e-15 S with KLU.

We kept the third. The DC rows give IN -1.09 mV, INN -0.97 mV and X -0.07 mV at worst. At sf, 1.62 V, 0 C, outside CI, the operating point with EN high needed more than 1000 Newton iterations (tran_on and kick failed, and 9 of 30 zin samples), so every run now allows 5000. PR_in's 0.13 nS at ff_hot about cancels the well-drive lag conductance, so |Zin| there rose to 8.5 GOhm and the TEST ratio to 30.1, and PR_fb's corner is 0.13 Hz at ff_hot. At ss_cold the regular elements still conduct less than gmin, so the DC figures at 0 C remain gmin's, and the leakage runs below bound them.

## The leakage bound moves every pseudo-resistor node

The inject bench drives each of IN, INN and X in turn with a fixed current of either sign, the saturation current at 70 C of every junction on the node. It comes from the kit's diode parameters (jss times the drain area plus jsws times the whole drawn perimeter, scaled by BSIM4's temperature law with xtis = 5.2 and njs = 1.3632, about 81 times from 30 to 70 C) and `python3 -m clavarn.leakage` prints it. IN carries two lvt junctions of 17 fA (PR_in's drain and S_in's), 34 fA in all. INN and X each carry a regular pseudo-resistor drain of 93 fA and a lvt switch drain of 55 fA (S_set, S_a2), 148 fA in all. Counting the whole perimeter is an upper bound, since the kit leaves the gate edge out (a 0.3 V reverse bias at ff_hot gave 39 fA per junction where the bound gives 55 fA).

| Circuit | IN, 34 fA | INN, 148 fA | X, 148 fA |
|---|---|---|---|
| First cut, gmin 1e-14 S | IN ran to -2.3 V at tt and ss_cold, \|Zin\| 0.05 GOhm | -0.81 to +0.32 V | -0.28 to +0.32 V, V_D - VS -0.32 V at ss_cold |
| lvt 0.42/2 in PR_in and PR_a2 | within 4 mV at tt, ran to -15 V at ss_cold | -0.81 to +0.32 V | within 18 mV at tt and 0.09 mV at ff_hot, +0.32 V and V_D - VS -0.32 V at ss_cold |
| Kept circuit | 52 mV at tt (\|Zin\| 7.4 GOhm), 0.26 mV at ff_hot, ran to -22.5 V at ss_cold (\|Zin\| 0.048 GOhm) | -0.81 to +0.32 V | -0.28 to +0.32 V, V_D - VS -0.321 V at ss_cold |

On INN and X only gmin holds the node at tt and ss_cold. The zin and gain rows still hold under every INN and X current. An element returns at most its saturation current, which the pr bench gives at 0.3 V across it: 0.018 fA at ss_cold, 0.56 fA at tt and 66 fA at ff_hot for the regular element, and 0.3 fA, 69 fA and 14 pA for PR_in's. It spans four to five decades over the corners, while the bound stays at its 70 C value. An element that returns 34 fA at 0 C conducts 1.5 nS or more at ff_hot, which |Zin| cannot carry, and one that returns 148 fA at tt conducts 0.2 nS or more at ff_hot, which puts the corner of the gain network above 30 Hz and A2's above 15 Hz. The least conductance at ff_hot comes from a regular element scaled up, whose conduction is mostly its own junction leakage, but its drain junction on the node then leaks as much more. The rows inj_in_zin, inj_in_gain_low, inj_in_dc, inj_inn_dc, inj_x_dc and inj_x_well stand on the pending list. Each carries a record of the three attempts, rerun with the inject bench: the first cut at b45042e, the lvt elements rebuilt on b45042e from their description (they were never committed, and the rebuilt circuit gives the figures above), and the kept circuit on the extracted core.

## Leakage at each corner's own temperature held IN but not INN or X

The inject_own bench injects, at the corner's own temperature and of either sign, ten times the saturation current of IN's junctions into IN and once that of INN's and X's into them (`python3 -m clavarn.leakage` gives 7.1 aA, 0.29 fA and 34 fA on IN at 0, 27 and 70 C, and 31 aA, 1.25 fA and 148 fA on INN and X). Each B source computes its current from the kit's temperature law at `temper`, and every run compares it with clavarn.leakage (within 0.0003 %). Each DC figure is the change from an operating point without injection in the same deck. On the extracted core at the three corners of CI (`signoff sim signoff/clavarn.toml inject_own --corner tt,ss_cold,ff_hot -j 2`):

| Node | tt | ss_cold | ff_hot |
|---|---|---|---|
| IN, ten times | -4.16 to +4.13 mV | -14.5 to +14.5 mV | -2.60 to +2.60 mV |
| INN, once | -236.5 to +50.6 mV | -16.2 to +12.6 mV | -631.8 to +60.1 mV |
| X, once | -103.6 to +50.3 mV | -7.9 to +10.3 mV | -293.3 to +60.0 mV |

|Zin| (4.90 GOhm or more), the net capacitance, the gain and V_D - VS held in every case. INN and X miss their 50 mV at tt and ff_hot. Pulled down by their own saturation current, the reverse-biased junctions on the node supply at most that current, and the regular device of PR_fb or PR_a2 at zero gate drive adds little, so the node falls until the element saturates. Pushed up, the forward junctions hold it at 50 to 60 mV. Shortening both devices of each element to L = 0.5 um changed little (-618 mV at ff_hot on the schematic), because at 70 C a regular element conducts mostly through its own junction. Making only the device on the node lvt (XMF1 and XMR1) held INN and X within 32 mV at the three corners and the seven crossings on the schematic, and halved their saturation current, but moved the ss_cold DC rows of the zin bench to -5.38 mV (INN) and -6.10 mV (X), which are gmin's at 0 C. The circuit was left as it was, and the attempt was later drawn (below).

At the crossings (`signoff sim benches/crossings.toml inject_own --corner ss_hot,ff_hot_low_vdd,ss_cold_low_rc,ff_hot_high_rc,tt_cold_high_vdd,sf_cold_low_rc,fs_hot_high_rc -j 2`) IN ran away to -142 V with -339 fA at ss_hot (0.048 GOhm, -50.1 dB) and rose by 125 mV with +339 fA there, since the slow lvt PR_in cannot return ten times IN's saturation current at 70 C. It held within 38 mV at the other crossings. No circuit was tried for it. INN and X missed as at ff_hot at each hot crossing.

## lvt on the node side of PR_fb and PR_a2, drawn

Once the DC rows at ss_cold were read from the enable_dc transient, we drew the third attempt of own_inn_dc and own_x_dc (XMF1 and XMR1 lvt, XMF2 and XMR2 regular) and ran it on the extracted core with `signoff sim signoff/clavarn.toml BENCH --corner tt,ss_cold,ff_hot --samples 0 -j 2` for each bench that the elements feed, and inject_own at the seven crossings. signoff/records/earlier/lvt_node_side_drawn.patch holds it, and each row records it as its fourth attempt.

- `make layout` stopped with "drops of INN and VDD collide". The merge of the redrawn bias mirror and the VS pull-down left the bias block 203.3 um wide, and at a gap of 7 um A2's VDD drop met the gain network's INN riser in the channel. A2 now sits 10 um east of the bias block, since 7 and 8 um collide and 6 um leaves little margin, and DRC, LVS and extraction pass.
- lvtn must enclose the lvt gate by 0.18 um (lvtn.4b) and keep 0.415 um from the regular gate across the shared strip (lvtn.3b). The decks here do not hold the lvtn edge to either rule, so the script draws both, and a mixed element's midpoint strip is 0.6 um long instead of 0.28 um. Magic splits that strip between the two devices, 0.126 um2 and 1.02 um each, and the schematic takes the same.
- INN and X then stayed within -27.1 to +31.8 mV with one Is at the three corners and the seven crossings, and every other row of the benches that the elements feed held. The noise at ff_hot rose from 5.85 to 5.90 uVrms and the element's corner from 0.13 to 0.26 Hz, since the lvt device conducts far more than the regular one, which then sets the element's conductance alone. At tt V_D's settling after EN rising went from 26.7 to 32.3 us (36 us allowed) and the capsource bench's IN from -3.94 to -4.42 mV (5 mV allowed).
- The dc_sweep bench lost its rows. With both elements changed, the first point of the INN sweep (INN forced to VREF, A1's loop open) fails its operating point at tt, on the extracted core and on the schematic, as it does in mismatch sample 9. With PR_a2 alone, one point of the INN sweep at ff_hot lands at OUT = 0.08 V between points at 1.98 V, a false point like the one on X in sample 23, and the post counts three level crossings. The core before the change gives one crossing on each node at all three corners, so the circuit is not kept until the INN sweep converges.
- With XMF1's and XMR1's drains lvt, the 70 C leakage of INN and X halves to 72 fA, and the test that holds the inject rows to it within 5 % fails. The patch keeps those stress rows at the 148 fA that their records were made with.
- The leakage tests compared fA with pytest.approx and a relative tolerance alone, so its default absolute tolerance of 1e-12 passed any value: the expected 1.25 fA on INN at 27 C also passed against 0.61 fA. They now give abs=0.

## The window after a TEST edge ended early with a 1 us step

With a time step of 1 us in the capsource bench, the window after the TEST pulse ended 49.9 us after its falling edge at tt and 45.6 us at ff_hot, where the window bench, which holds its step to 50 ns, gives 71 us and 56 us. At tt it was 50.3 us with 500 ns, 71.3 us with 200 ns and 71.4 us with 50 ns, so the whole-circuit transient, not the timer, was wrong. With 200 ns the run at sf, 1.62 V, 0 C with low passives still gave 25.2 us against 53.4 us with 50 ns. The capsource and TEST-toggle benches now hold the step to 50 ns, and the capsource bench times both windows as rows.

## The kit gave the pseudo-resistors almost no noise

The kit's `.noise` gives a zero-bias element far less than 4kT·G, and the noise bench showed 0.0006 uVrms for all pseudo-resistors at tt. The post-processing now takes each stack's conductance from the operating point (channel and drain junction of each device, gmin included, which overstates it at ss_cold) and its transfer from a current at its high-impedance end to OUT, and integrates 4kT·G over the band. The computed share is 0.065 uVrms at tt, 0.016 at ss_cold and 0.80 at ff_hot (PR_fb 0.70, PR_a2 0.33, PR_in 0.18), and the noise row's total, which holds it, is 5.85 uVrms at ff_hot.

## Misses at the crossing corners

The benches ran once more at the seven crossings of `make outside` with the drawn core, the extracted core in every bench that places the whole amplifier, and every operating point converged. These rows were missed there, and only the first is mended:

- In mismatch sample 16 at fs, 1.98 V, 70 C with high passives, the zin bench found IN at 0 V and 0.059 GOhm, and a rerun at the same commit found it in sample 28 as well (`signoff sim benches/crossings.toml zin --corner fs_hot_high_rc`, extracted core). We first explained it as a second DC state, with S_in's junction leakage balancing PR_in's saturation current. That was wrong. Newton had accepted a point that is no solution at a node held near gmin, and no convergence message showed it. The dc_sweep bench at that corner (`signoff sim benches/crossings.toml dc_sweep --corner fs_hot_high_rc`, extracted core) forces IN from VSS to VDD and finds one sign change of the returned current in the nominal run and in all 30 samples, with 37.8 to 47.2 pA returned into IN 300 mV below VREF. IN at 0 V is therefore no DC state. The benches that start from the operating point with EN high now start IN, INN and the inner nets of PR_in and PR_fb at VREF (.nodeset), and the DC rows, read in every sample, check where they end. The zin bench then gives 2.84 to 3.28 GOhm in the 30 samples (3.03 GOhm in sample 16, 3.15 GOhm in sample 28), with IN within 0.04 uV, INN within 0.47 mV and X within 0.07 mV of their levels.
- The leakage-bound rows miss as at the corners of CI, and at sf, 1.62 V, 0 C with low passives IN runs away as at ss_cold. INN moves by up to -1.05 V and X by up to -0.47 V at tt, 1.98 V, 0 C, where V_D - VS stays positive. They are the pending rows of the CI corners.
- dc_x gives -5.19 mV at tt, 1.98 V, 0 C, against 5 mV. At 0 C PR_a2 conducts less than gmin, so the figure is gmin's (CR2 in the design review).
- dc_state_x_mismatch counts three sign changes on X in sample 23 at fs, 1.98 V, 70 C with high passives (dc_sweep, extracted core). One point of the sweep, with X 0.50 V below AOUT, returns -309 pA where its neighbours return +2.8 and +40 pA, while X and V_D pass smoothly through it. It looks like a point that Newton accepted without its being a solution, this time inside the sweep, but we have not shown that, and the row stays missed there.
- The stretch row gives 3.07 GOhm at fs, 1.98 V, 70 C with high passives, where it is not stated, since the specification states it at typical only. The well-drive lag conductance is positive there, so PR_in's conductance adds to it instead of cancelling it. The binding 1 GOhm row holds there with 3.07 GOhm.

The whole-circuit settle window reaches 97.8 us at fs, 1.98 V, 70 C with high passives and the bias block's own 51.6 us at sf, 1.62 V, 0 C with low passives, both inside 50 to 100 us.

## Layout

These came from the drawn checks (`signoff run signoff/clavarn_core.toml`, and block-level runs of each block against its own netlist) while the core was drawn.

- A via stack was split into halves of 0.1625 um, which the 5 nm grid then shrank, and both decks refused the via (via.1a, "Via1 width < 0.26"). The stack now takes its centre and rounds each half up to the grid.
- A stack with its own mcons placed on a contacted tap strip overlapped the strip's contacts (ct.1, ct.2, mcon.2). A stack on a strip that already has contacts starts at met1.
- Two C2 units came out on nets of their own in LVS, because the VSS met2 line began east of the first column's bottom-plate via. The line now starts at the tab.
- The VS and INM pins of A1 were 0.7 um apart, so their 1 um squares overlapped and shorted. The pin wires moved to a 1.2 um pitch, and the script checks pin spacing.
- A hand-written offset of 1.37 um, where the drawn load needs 1.71 um, would have left the VDD well 1.23 um from the V_D well, under the 1.27 um rule. The offset is now taken from the drawn device.
- The bias block's track band refused two drops exactly one track pitch apart, because the float sum rounded above the gap. The drop pitch is 0.65 um.
- The first bias block stacked its resistors and MIMs over the logic and was 113 um tall against A2's 45 um. They now sit beside the logic, and the core is 164 um tall instead of 200 um.
- A2's n-well and deep n-well keepouts reached 1.2 and 3.0 um beyond its south edge, into the channel. The pair was raised by 3 um.
- With S_a2 in the pfet row, X dropped 26 um through the bias block and carried about 2.4 fF. S_a2 moved to the nfet row in its own well, and X there is 1.0 fF.
- Magic extracts the resistors as res_high_po_0p35 segments, and each drawn segment adds its own end resistance, while Magic also puts about 4.3 % of every MIM beside it as wiring. The settle window in the whole circuit then ran 7 % longer than on the bias block's schematic, 96.7 us at ss_cold against 100 us. The timer resistor went from 16 x 480 um to 16 x 465 um (drawn as 124 segments of 60 um), which gives 58.4 to 94.0 us in the whole circuit and 54.7 to 87.1 us on the schematic.

## The noise bench read device names that extraction renumbers

On the extracted core the noise bench stopped with "no such device or model name m.xdut.xfb.xmi1", since it read each pseudo-resistor's conductance from the core's own devices. One element of each kind now sits beside the core in the bench, its ends held at the DC level of the node it serves, and gives the conductance. The shares of A1, A2 and the bias block come from a second bench, noise_shares, which places the blocks one by one on the schematic, so that each device keeps its block's name.

## Model

These came from the model bench (`signoff sim signoff/clavarn.toml model --corner tt,ss_cold,ff_hot`), model against the extracted core.

- The first fit took the well pole where VD/AOUT is 3 dB down (65 kHz at tt) and PR_in as its conductance at 1 mHz, with its junction on IN counted as held. |Zin| was off by 4.2, 5.6 and 19.3 %. VD/AOUT falls faster than one pole above 100 kHz, so the pole that gives its phase at 1 kHz is 96 kHz at tt, and the first fit put 20 % too much negative conductance on IN. At ff_hot PR_in's inner nets follow IN through its channels (its midpoint moves by 0.74 of IN at 1 kHz), so PR_in is no plain conductance there and the model's net capacitance was 4.5 fF short. PR_in is now copied with the wiring of its inner nets and taken at 1 kHz for its capacitance, and the well pole comes from the phase at 1 kHz. The error is 1.7, 2.2 and 0.5 %.
- The integrated noise came out empty, because the deck selected the noise plot by the name noise2, and earlier analyses in the same run had moved the numbering. The deck now reads the plot that is current after the analysis.
- A cubic fitted at 50 mVpp, where THD is -88 dBc at tt, would by its square law put THD of -40 dBc beyond 10 Vpp at the input. The fit now uses 100 mVpp, where OUT swings 1 Vpp, and the model bends OUT into the levels that the core reaches at 300 mVpp.
- A 10 mV input step rang by about 15 % over the first 20 us in the model, where its one-pole fits at 1 kHz no longer hold. The settling table starts 1 ms after the step. The transistors were not run through that step.

## Planted faults

A quarter of R_bw (6 of its 24 segments, in the netlist and the layout) moved the well pole four times higher, but the BCN gain margin was still 7.3 dB at ff_hot with 1 MOhm (row at 6 dB), so the slip was not caught and was not planted. The faults planted are Cb typed 2 x 20 um (caught by cin_net_1k, -11.9 to -2.9 fF) and the timer MIM typed 35 x 35 um (caught by window_en, 14.5 to 23.8 us).

## Tester bench

These came from the tester bench (`signoff sim signoff/clavarn.toml tester --corner tt,ss_cold,ff_hot`) on the extracted core.

- With a 50 ns step throughout, one run took about 200 s. A 1 us step ends the settle window early, as in the capsource bench. Breakpoint sources now hold the step near 50 ns for 160 us after each edge and leave 1 us elsewhere, and a rerun with 50 ns throughout at tt with 2 pF moved the capacitances by less than 0.002 fF. A run takes 50 to 61 s.
- OUT drifts by up to 1.4 mV over a reading after a window, and a fit of the tone alone read about 0.5 % of that drift as amplitude. The fit now carries a constant and a linear term beside the tone.

## Datasheet generator

- values.csv holds some rows twice under one corner, once from a measure and once from an echo at another precision. The generator keeps the first.
- noise.raw held only the integrated totals. The noise bench now also writes the density, and the generator adds the computed pseudo-resistor share to it, as the noise row does, so the curve integrates to within 2 % of the row.

## DC-sweep bench

These came from the dc_sweep bench (`signoff sim signoff/clavarn.toml dc_sweep --corner tt,ss_cold,ff_hot`) on the extracted core.

- The forcing source first reached its node through 1 Ohm. The drop across it rounds the source current to about 1e-16 A, as coarse as abstol, so Newton stalled at most points, fell back to gmin stepping and took minutes a sweep, and at ss_cold the sweep of IN from 0 V stopped at its first point. Through 1 kOhm the current is resolved to about 1e-19 A, and the drop stays below 1 mV except where a switch junction conducts near a rail.
- With the default vntol of 1 uV the sweep of IN from VREF downwards stopped near 0.14 V at ss_cold, and the sweep from 0 V upwards near 0.12 V. Nothing in the circuit changes there (OUT, V_D and X follow IN on either side). With vntol at 100 uV for this deck alone both directions converge, and nodes away from 0 V keep reltol's tolerance.
- X forced against VSS broke A2's own loop, and the well-to-source loop that was left has a gain far above one, so V_D latched at either rail and the current into X changed sign from one step to the next (at 1.15 V at ss_cold, and from 0.8 to 1.05 V at ff_hot). X is now forced against AOUT, across PR_a2 and S_a2, from -VDD to VDD, which keeps A2's loop closed.
- A sweep in steps of 20 mV took 60 to 85 s a run. Steps of about 50 mV, chosen so that each half ends on its rail, give 31 to 63 s a run at the corners of CI, and one sample at fs, 1.98 V, 70 C took about 4 minutes. The currents 300 mV from the level are interpolated in log magnitude between points of one sign.
- The .nodeset lines first named the extracted nets (xdut.xfb_ia). A run with --schematic then stopped with a .nodeset syntax error, because those nets exist only in the flat netlist. They now name the schematic's nets (xdut.xfb.ia), which signoff maps onto the extracted ones.
- In mismatch sample 9 at tt the INN sweep stopped at its first point, INN forced to VREF through 1 kOhm, so the run gave no value for IN, INN or X. A dc solves its first point from scratch. In that sample VREF lies 34 uV below INN's own level, where A1's open loop puts OUT on its slope of about 14 mV per uV, and Newton, both gmin steppings and source stepping all failed there. The same sample converged with INN forced 20 uV or 50 uV below its level (OUT at 1.00 and 1.65 V), and a sweep that started at INN's own level had failed in 12 of the 30 samples. Each half now starts at the closed-loop operating point, where the forcing conductance is zero and a source at the node's level would carry no current. The node is then forced one step of about 50 mV away, where OUT sits at a rail, and each point starts from the one before. All 30 samples at tt now give a value, with one crossing on IN and INN in each. Sample 9 gives one crossing on all three nodes, with 66 fA returned into IN and 6.9 nA into INN 300 mV below their levels. A run takes 39 to 342 s (289 s for sample 9).
- X then counted three crossings in sample 16 at tt. One point of its upper half, X 0.24 V above AOUT, returned +3.8 nA between -65 fA and -1.0 pA, while X and V_D passed smoothly through it. An operating point solved afresh at that level gives -0.26 pA. Newton had accepted a point that is no solution. Its nodes lay within 0.7 mV of the fresh solution, inside reltol's tolerance, but X sat 3.9 uV off the source that forces it through 1 kOhm. With reltol at 1e-4 the sweep of that sample gives -0.26 pA there and one crossing, but the operating point then fails at ss_cold, and with .nodeset lines the IN or INN sweep stops at its first forced point. The deck keeps the default reltol, and dc_state_x_mismatch stays missed. The three crossings of X in sample 23 at fs, 1.98 V, 70 C with high passives look like the same kind of point.
- In mismatch sample 19 at tt, after the rest of the core had changed, the first point of INN's lower half (46 mV below its level) put OUT at the low rail, between the operating point and points with OUT at the high rail, and the post refused the run because INN met OUT's level three times. The same sample with the first forced point 4.6 mV from the level puts OUT at the high rail there and returns +9.5 nA, so the point is no solution. Starting every sweep with a tenth of a step moved the fault instead of removing it (tt gave the same kind of point at 0.46 V, and two samples at ss_cold failed their first point), so the bench keeps whole steps. The post now takes the node's level at the meeting nearest the operating point, where both halves begin, and the crossings row counts what the sweep returns. In sample 19 that is one crossing on INN.

## Staggered release

These came from the reset bench (`signoff sim signoff/clavarn.toml reset`), the window bench and the drawn checks, while S_in was given its own, earlier release.

- Behind the electrode (1 MOhm, 1 nF) an EN pulse left OUT off IN's level by 386 mV at tt, and a start-up with 50 mV on the electrode's capacitor left OUT - IN 373 mV away from a start-up without it (reset bench on the core before the change, extracted). S_in held IN at VREF while S_set reset C1, so IN's step back at the window's end reached OUT ten times. S_in now opens at a tap of the timer resistor, read by a copy of the window detector, and S_set and S_a2 open 12 to 25 us later. The same bench gives -3.8 to -0.9 mV and 0.2 to 0.7 mV at the three corners.
- The release detector was first placed before the bias mirror in the bias block's row, which moved the block's pins, and A2, pushed east by the wider block, brought its VDD drop onto the gain network's INN riser in the channel. The detector now follows the mirror, so the bias pins keep their places, and A2 sits 7 um east of the bias block.
- The reset bench first held its three cases as three amplifiers in one deck, and the operating point failed at ss_cold, where gmin stepping and source stepping both gave up. The cases now run one after another with alterparam.
- With the release detector drawn, the operating point with EN low failed at sf, 1.62 V, 0 C with low passives. We first blamed PR_in's inner node and the ordering of the matrix, and steered IN with a .nodeset, which did not help. The node that stalls Newton is VS. With EN low A1's tail is off, and VS is held only by the few fS that the off pair and tail leak, so its level is set by gmin and a nodeset on VS converged or failed depending on its value. From the transient op that ngspice then fell back to, V_D - VS dipped to -0.35 V 2.7 us after EN rose. Started from a converged point the same crossing gives -0.092 V, so that dip was an artefact of the start. VS is now pulled to VSS while EN is low by a small NMOS (XMVSOFF, W/L = 1/0.5, gate on the inverted EN), as IBIAS already is. The tran, capsource, tester, idd, enable_dc, test_toggle and reset benches then converge with the fallback off at tt, ss_cold, ff_hot and that crossing (`signoff sim benches/crossings.toml tran tester idd enable_dc test_toggle capsource reset --corner tt,ss_cold,ff_hot,sf_cold_low_rc`, extracted core), with V_D - VS at -0.044 V at worst in the tran bench.
- The step case reads OUT - IN before the step from the operating point with EN high. At ss_cold that point holds INN on gmin, and the reset row gave -5.15 mV there, against a reset that itself leaves OUT - IN within 0.5 mV of A1's offset. With IN started at VREF, the operating point lands 1.3 mV elsewhere (OUT - IN 3.4 mV instead of 4.7 mV) and the row gives -3.8 mV. Both are solutions that Newton accepted at nodes near gmin, so the figure at ss_cold carries about 1.4 mV of that uncertainty.
- The first phase's floor was first set at 30 us from V_D's settling at the three corners (21.8 to 25.7 us). At the crossings V_D takes up to 35.2 us (ff, 1.98 V, 70 C with high passives), where the timer's high passives also stretch the first phase to 73 us. The floor is 36 us, and a row holds the first phase at least 10 us longer than V_D's settling at each corner (18.4 us at least).

## make typical

In a fresh clone `make typical` stopped at the first bench, because the layout and the model had not been built, and once they were it stopped after the inject bench, because `signoff sim` exits non-zero wherever a row misses, pending rows included. It now builds both first, runs every bench of the configuration at tt, and prints one table with the pending reason of each missed row (clavarn/typical.py). It fails only where a bench leaves no table, or a row unmeasured that signoff/pending does not list. Two locked rows, function_typical and function, print the same words, so the table takes such rows in the configuration's order.

## Bias mirror drawn in another finger than its outputs

These came from the mirrors bench (`signoff sim signoff/clavarn.toml mirrors --corner tt,ss_cold,ff_hot`) on the extracted core, and from a comparison of each fet's drawn fingers in build/extracted/clavarn.spice with the flattened schematic.

- The layout drew the PMOS bias diode XMPDIO as two fingers of W = 4 um, while A1's tail and load units, which mirror it, are drawn in fingers of W = 8 um, as the schematic's diode is. The kit's pfet_01v8 bins split at W = 5 and 7 um, so the drawn diode took another model than its outputs. With 1.0 uA in the diode, A1's tail carried 3.28 uA against 3.98 on the schematic (-17.7 % at tt, -18.8 % at ss_cold, -16.0 % at ff_hot) and its second stage 6.58 against 7.99 uA, 13.8 against 16.0 uA of supply in all. LVS merges parallel fingers and so passed, and no row looked at a current. The diode is now drawn as one finger of 8 um, and three rows (mirror_a1_tail, mirror_a1_stage, mirror_a2_tail) hold each output's current on the extracted core within 5 % of the schematic's at every corner. They read -0.009 to +0.001 % now, and -17.7 % on the core before the change.
- The same comparison found four more devices whose schematic instance is wider than the drawn finger: A1's mirror MN3A/B and MN4A/B (W = 40 um, drawn as two fingers of 20 um), A1's second stage MN5/MN6 (two of W = 16 um, drawn as one device of four fingers of 8 um) and A2's mirror MP3/MP4 (W = 32 um, drawn as two units of 16 um). Each mirror's reference and outputs were drawn alike, and all of these widths lie in the kit's top bin (7 to 100 um), so no current moved, but the schematic did not take the model of the drawn finger. The schematics now write them finger by finger as repeated instances, with each finger's share of the drawn junctions, and A2's mirror units are drawn under those names.
- XMPDIO's ad, as, pd and ps described the two 4 um fingers. They are the one 8 um finger's now, and tests/test_drawn_junctions.py holds the schematic's junctions of A2 and the bias block equal to those the layout script draws; the old schematic line fails it.
- The first version of the bench read SIGNOFF_NETLIST as a flat subcircuit. Under `--schematic` that file holds the blocks, and the bench found no device on pbias. Both netlists are now flattened the same way, with the extractor's net names (xa2_tl).
- Not changed, since they are no mirrors: A1's input pair MP1/MP2 is written as W = 100 um but drawn in fingers of 6.25 um, which lie in the 5 to 7 um bin, so the schematic benches (a1_loop, noise_shares) model the pair in another bin than the core; A2's pair MN1/MN2 (W = 20 um, drawn as 2 x 10 um) stays in one bin.
- With the restored currents the supply current at tt rose from 13.8 to 16.0 uA (row at most 20), the noise at ff_hot fell from 6.15 to 5.85 uVrms, and dc_x at ss_cold moved from -5.12 to -4.41 mV, inside its 5 mV. `signoff sim --corner tt,ss_cold,ff_hot` judges zin_stretch at all three corners, although the row names tt alone: at ff_hot it gave 4.95 GOhm (5.04 before), at tt 5.67 GOhm (5.61 before).

## DC rows at nodes below gmin

- dc_x read -5.12 mV at ss_cold, where X sees 0.26 fS through PR_a2 against gmin of 1e-15 S, so the operating point gave gmin's equilibrium. The enable_dc bench now reads IN, INN and X 1 ms after the settle window of a transient from EN rising, as a part does after power-up. The operating-point rows of IN, INN and X run only at tt and ff_hot, where the pr bench gives each node's own conductance (the PR stacks and the off switch) at ten times gmin or more, and the transient rows run at the three corners and in the 30 samples at tt.

## Crossings after the repairs

These came from `make outside` on the extracted core, with every bench of the configuration at the seven crossings.

- The copies of IN, INN and X that give each node's own conductance first shared the pr bench's deck. At sf, 1.62 V, 0 C with low passives that deck's operating point failed (gmin 1e-19 S), while the elements alone and each copy alone converged. The copies now have a deck of their own (own_conductance), which converges at every crossing and gives IN 0.77 fS and INN and X 0.48 fS there.
- At the same crossing the noise bench's operating point with EN high fails, and an op placed before the noise analysis fails as well. The zin, gain, tran_on and kick benches converge there from the same .nodeset lines. The noise row has no value at that crossing and stands in signoff/pending.
- At ff, 1.62 V, 70 C with low passives, the DC sweep of INN met OUT's level three times. One point of the lower half (INN 0.37 V) put OUT at 0.03 V and returned -0.13 nA, between points with OUT at 1.62 V and +0.3 uA. Whether it is a point that is no solution or a state held by S_set's junction on INN, whose well sits on OUT, has not been settled. The crossings row stands at 3 there, in signoff/pending.

## Tester screen and power-down current

- The screen passed a part on C_test - C_normal of 300 fF or more. A part whose net capacitance in normal mode reaches 159.2 fF already has |Zin| below 1 GOhm at 1 kHz, and with C_test of 674.1 fF (tester bench at sf, 1.62 V, 0 C with low passives, extracted core) its difference can be 514.9 fF, which passed. The limit is now 530 fF, midway between that and the least good difference of 545.9 fF (fs, 1.98 V, 70 C with high passives), and doc/tester_procedure.md gives the budget that it leaves for Cs and the amplitude ratios. Good parts pass it at the three corners of CI and the seven crossings (`signoff sim signoff/clavarn.toml tester --corner tt`, `--corner ss_cold,ff_hot`, and `signoff sim benches/crossings.toml tester` at the crossings).
- The planted weak well drive (C_BW typed 300 x 300 um) came out stronger than a pole near 1.3 kHz suggests. At tt its net capacitance is 423 fF with -2.24 nS (zin bench), so the pole lies below 1 kHz, and its difference of 80.7 to 293.7 fF fails the old 300 fF limit as well as the new one. A drive whose difference lies between 300 and 530 fF needs its pole near 2 kHz, and that case is not planted.
- The idd bench printed 1000 nA with EN low, which was its own IBIAS source, fed from VDD and sunk by the chip through XMIOFF. The VDD pin and the IBIAS pin now have 0 V sources of their own, and the bench prints the VDD pin's current with EN low (3.0 pA at ss_cold, 11.7 pA at tt, 56.0 pA at ff_hot, `signoff sim signoff/clavarn.toml idd --corner tt,ss_cold,ff_hot`, extracted core). The supply_current figure still takes VDD and IBIAS together, enabled.
- The row power_down_current holds that current at 85 pA at most. That is the sum of the kit's off currents of the devices that block VDD's paths with EN low, each alone at VGS = 0 with 1.98 V across it at ff and 70 C, from a single-device deck that the project does not keep. A1's twelve 8/4 um PMOS units give 48.7 pA, the off halves of the static gates (seven 2/0.5 um PMOS and four 1/0.5 um NMOS) 28.9 pA, the Schmitt triggers' off devices 3.0 pA, and the three 4/20 um NMOS of the PMOS bias branch and A2's tail 4.3 pA. S_vd (4.0 nA alone) is not counted, since it sits in series with A2's off tail.

## Overload through S_set's junction on INN

S_set was one lvt pfet from INN to OUT with its well on OUT. A negative input moves OUT - INN by nine times the input, so a -45 mV step of 10 ms at the source forward-biased S_set's drain on INN and left OUT - IN 70.6 mV off its level 8 ms after the step at tt (overload bench, extracted core). A +100 mV step left -89.1 mV, because OUT near VDD left the pfet only 0.1 V of reverse gate drive.

S_set is now a T-switch. A small lvt pfet (W/L = 0.42/0.35) joins INN to the midpoint sm and has its well on sm, an nfet gated by the window joins sm to OUT, and an nfet gated by setb holds sm at VREF while the switch is open. INN's drain then sees only INN - VREF, and the worst step of ±100 mV leaves 1.55 mV at ff_hot.

- The well on sm puts INN's drain against VREF rather than OUT at DC, as the first cut's well did (above), so A1's offset now reaches INN through that junction and its gmin. With the smallest drain the zin bench's INN error stays within 1 mV at tt and ff_hot, and reset_follow reads -4.3 mV at ss_cold, whose step case starts from the operating point that gmin sets there (-2.4 mV before, -6.1 and -7.5 mV on the schematic with W = 0.42 and 1 um).
- The first drawing put the drain drop of the clamp and the source drop of the pfet, both on sm, 0.03 um apart on met2, and both DRC decks flagged the notch. Band now joins two drops of one net that run closer than the track spacing.
- The T-switch took away the path that the old S_set gave between INN and OUT, its drain junction and its off channel. With one saturation current at the corner's own temperature into or out of INN, PR_fb alone now carries it, and at ff_hot OUT leaves its range (inject_own bench, extracted core: INN - OUT -1531 and +647 mV, |Zin| 0.18 and 0.098 GOhm, lowest gain -110 and -39 dB). The rows own_inn_zin and own_inn_gain_low, met before, now miss at ff_hot and stand in signoff/pending with own_inn_dc.

## The pseudo-resistor wells had no junction to the substrate

Each pseudo-resistor element has its n-well at its midpoint, reverse-biased by about 0.6 V to the substrate. No netlist held that junction, since the MOS body pin has no well diode and Magic's extraction gives the well only its capacitance. The wells are now a cell of their own (clavarn_wells), written by `make layout` from each drawn well's area and perimeter, and every bench that places the core or its blocks places it beside them. The figures below come from `signoff sim signoff/clavarn.toml BENCH --corner C --samples 0` on the extracted core, and from `signoff sim benches/crossings.toml BENCH --corner ss_hot_high_vdd` for ss, 1.98 V, 70 C with high passives.

- The first version used ngspice diodes with the kit card's DC parameters. ngspice puts gmin across every diode, and at 0.6 V of reverse bias 1e-15 S draws 0.6 fA, about ten times a PR_fb well's own current at 27 C. The zin bench then gave INN -15.8 mV and X -24.5 mV at tt with the card's saturation currents set to zero. Each junction is now a current source that follows ngspice's diode law for the card (tests/test_wells.py holds it within 0.1 % of the kit's diode at 27 and 70 C), and its exponential goes on as a straight line beyond about 0.28 V of forward bias, because Newton overflowed it once (X at -34 kV in the zin bench at tt).
- PR_fb's and PR_a2's wells (7.0 um2, 13.1 um, 29.5 fA at 70 C) put INN and X one element drop below OUT and AOUT, since INN and X have no other DC path and the well's current came through the OUT-side or AOUT-side half. dc_inn and dc_x read -8.78 and -8.77 mV at ff_hot, against 5 mV, and -1.65 and -1.93 mV at tt.
- A well on OUT or AOUT was not taken, because the drain on INN or X would then sit in a well on a node that the signal moves away from. The midpoint well stays, and the driven half of each element (XMF2, XMR2) is now a pfet_01v8_lvt of the same W/L, which conducts 6.2 nS at ff and 70 C against 1.6 pS for the regular half. A shorter regular half was not enough, because at ss, sf and tt and 70 C a regular pfet_01v8 of 0.42/0.35 conducts no more than one of 0.42/2 (1.7 pS, its junction floor). The node-side halves stay regular, since lvt there put a false point into dc_sweep. The lvt gate needs 0.6 um of diffusion between the two gates (lvtn 0.18 um around the gate and 0.415 um from the regular one), so the wells grew to 7.4 um2 and 31 fA at 70 C. dc_inn and dc_x now read -0.26 and +0.02 mV at tt, -0.13 and -0.47 mV at ss_cold, and -0.003 and -0.003 mV at ff_hot.
- The lvt half has a cost that no row holds yet. With INN above OUT (a negative step at the input) it passes its off current, 1.06 pA at tt and 197 pA at ff_hot with 0.45 V across the element, where two regular halves passed 0.56 and 65 fA. The overload row in signoff/pending carries it.
- PR_in's wells (55.2 um2, 85.1 um, 201 fA each at 70 C) held at the three corners of CI, but at ss, 1.98 V, 70 C IN ran away to -567 mV and |Zin| fell to 0.098 GOhm. The well at IA could only be fed through the half of an element that conducts from its midpoint, whose current at ss and 70 C was below the 201 fA. Both PR_in elements now have their wells on VREF, as S_in has, so PR_in has no floating well, IN's junctions still sit at zero bias, and the wells' current goes to VREF. At ss, 1.98 V, 70 C IN now sits at -0.0001 mV with |Zin| at 5.22 GOhm.
- With the body on VREF the gate of each PR_in half sees its channel's capacitance to VREF instead of to its own well. At ff_hot, where PR_in conducts 0.13 nS, that load comes through the channel to IN, and |Zin| at 1 kHz fell to 3.27 GOhm (cin 45 fF, gin +0.11 nS), where the release run of commit 94adaf2 gave 4.97 GOhm. It is 5.72 GOhm at tt and 5.27 GOhm at ss_cold, where the channels are too weak to carry it.

## lvt in PR_fb with S_set as a T-switch

We tried to give INN its own-leakage rows back by making PR_fb's devices lvt, first the one on INN (XMF1) and then both. Neither variant is kept, because each loses a row that the kept circuit meets (inject_own, overload, gain and dc_sweep benches at tt, ss_cold and ff_hot, and inject_own and dc_sweep at ff, 1.62 V, 70 C with low passives, extracted core). Both are recorded under own_inn_dc.

- With XMF1 alone as lvt every own row of INN is met at the three corners and that crossing (INN - OUT -16.9 to +29.7 mV, |Zin| 4.95 GOhm, lowest gain 19.965 dB), but OUT - IN after a +100 mV overload reads -12.9 mV at tt and -580 mV at ff_hot. While OUT sits above INN, XMF1 is the device at zero gate drive, so the channel that returns INN's leakage also carries the overload's charge onto C1. 300 mV below its level INN takes 307 pA through the lvt device at ff_hot, against 82 fA through the regular one. The overload row allows about 0.5 pA for 10 ms on C1's 1 pF, and INN's own leakage needs 34 fA at 70 C, so the element's current one way must sit inside that window at every corner. Neither device type at W/L = 0.42/2 does so, the regular one returning too little and the lvt one far too much.
- With both devices lvt the own DC row holds within 0.14 mV, but PR_fb then conducts 3.4 nS at zero bias at ff_hot, and the gain at 10 Hz falls to 0.12 dB. The overload row also reads 9.7 and -11.9 mV at tt.
- XMF1's lvt drain has the lvt card's smaller sidewall current, so in both variants INN's saturation current falls from 110 to 33.9 fA at 70 C, and the stress that the rows apply falls with it.
- In mismatch sample 15 at ff, 1.62 V, 70 C with low passives the INN sweep of the first variant counts three crossings, from one point of the lower half (INN 0.23 V) with OUT at 0.07 V between points with OUT at 1.62 V and +0.26 nA. S_set's old junction on INN is gone in that circuit, so this points to a point that is no solution, as in sample 19 at tt above. The kept circuit gives one crossing on INN at that crossing without mismatch.

## Tester screen blind to conductance

- The screen read only the amplitude of each reading and passed a part on C_test - C_normal of 530 fF or more. A part can reach |Y| of 1 nS at 1 kHz through conductance as well. A well drive whose pole lies near 3.4 kHz lags at 1 kHz and leaves about 68 fF with -0.94 nS at IN by calculation, so |Zin| is 0.97 GOhm, while its difference of about 550 fF at tt passed. The conductance moved the amplitude ratio only as (G/omega)^2 / (2 (Cs + s + C)) of capacitance would, 4 to 10 fF. Each reading is now fitted as a phasor against the source, and the complex ratio of the direct and the series reading gives the conductance at IN with no calibration. The new row tester_admittance holds a bound of |Y| in normal mode, made from the difference and that conductance, at 0.92 nS or less, which every part with |Zin| below 1 GOhm exceeds.
- The difference also passed an over-neutralised part. A net normal capacitance of -159.2 fF or less gives |Zin| below 1 GOhm as well, and raises the difference above C_test. The bound therefore takes the net normal capacitance as at least the least C_test (580.4 fF, fs, 1.98 V, 70 C with high passives) less the difference, as well as at most the largest C_test less it.
- The tester's conductance agrees with the real part of the zin bench's input admittance within 0.002 nS at tt, ss_cold and ff_hot (`signoff sim signoff/clavarn.toml tester --corner tt,ss_cold,ff_hot -j 2` and the same for zin, extracted core). The planted weak well drive gives a difference of 99.2 to 307.9 fF and a bound of 2.70 to 4.15 nS over the three corners and strays, so it fails both rows.
- The weak well drive's conductance does not agree with its zin figure at every stray. At tt the tester reads -2.26 nS with 2 pF against zin's -2.237 nS, but -2.14 nS with 0.5 pF and -1.07 nS with none, and at ff_hot -1.42 to -1.96 nS against -2.096 nS. That part leaves IN 14 to 85 mV below VREF and OUT 250 to 790 mV below its direct level in the series reading, so its two readings are taken at different operating points and the gain from IN to OUT is not the same in both. It fails tester_in_dc and tester_out_dc as well. This stays open: the conductance of a part that fails the DC rows is not a measurement (zin and tester benches in a copy with the patch applied and `make layout` rerun, `--corner tt,ss_cold,ff_hot -j 2`, extracted core).

## PR_fb's OUT half between the well current and the overload

- With the OUT half of PR_fb lvt and 2 um long, FA's well current cost INN under 0.6 mV, but a negative step of 10 ms left OUT - IN 9.7 mV off at tt and 720 mV at ff_hot. While OUT sits at the low rail the lvt half passes its off current from FA to OUT, and INN supplies it. At 10 um tt came to 0.45 mV, but the weaker half then left INN 7.3 mV below OUT at ss, 1.98 V, 70 C. The half is now 5 um long, which gives 2.7 mV at tt and -3.1 mV there. At ff_hot the negative steps still leave hundreds of mV, and the row stands out of reach there (signoff/records/overload_out_in).
- Two regular halves met the overload row, but FA's well current then reached FA only through XMF2's drain junction, and INN settled 15 mV below OUT at ff_hot, which dc_inn and reset_follow refuse. Shorter or wider regular halves (0.42/1, 1/2) did not help, since a regular pfet's current at zero gate drive at 70 C hardly grows with W or a shorter L, and the well grows with the device.
- Moving S_set's INN-side device into FA's well, so that its junction on INN follows FA rather than VREF, kept the overload row with regular halves, but FA's larger well took dc_inn to -5.2 mV at tt and -17.7 mV at ff_hot. It is kept only as a record.

## EN tied high while VDD ramps

In a case outside the project's benches (extracted core, EN tied to VDD through 1 kOhm, VDD ramping from 0 V over milliseconds), the settle window ended before A1 and the bias block were biased, S_set released INN far from IN, and OUT stayed at a rail until EN was taken low. The timer is fed from the buffered EN, which follows VDD while EN is high, and every bench of the project starts at full supply, so none showed it. The specification sets no supply ramp, and EN raised once VDD has settled meets every row, so the circuit stays. The README's ports, the datasheet's operating conditions and the tester procedure's sequence say to hold EN low until VDD has settled. No bench of the project ramps VDD, and the case was not rerun here.
