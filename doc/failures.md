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
