# Tester procedure for TEST

In normal operation the back-gate drive cancels most of the input pair's gate-to-well capacitance, and the net capacitance at IN is 24 to 31 fF on the extracted core. TEST disconnects V_D and ties the wells to the supply, so the whole gate capacitance returns and the 1 kHz input current grows about 20 times, to a net capacitance of 590 to 670 fF. A production tester screens the neutralisation by measuring the admittance at IN in both modes.

The tester cannot reach IN's current directly. It reads the 1 kHz tone at OUT, once with the source connected straight to IN and once through a small series capacitor Cs, with TEST low and with TEST high. Each reading gives the tone's amplitude and its phase against the source. The tone is a fixed sine of time and every reading starts on a whole millisecond, so the phasors of the direct and the series reading share one phase reference. The gain from IN to OUT is the same complex number in both readings of a pair, so the complex ratio r = P_direct / P_series is the divider that Cs forms with the admittance Y at IN:

    Y = j omega Cs (r - 1)
    C = Cs * Re(r - 1)
    G = -omega Cs * Im(r - 1)

C holds every capacitance at IN, including the pad, its ESD devices, the socket and the board (together s, 0.5 to 2 pF). The stray s is a capacitance, so G is the part's own conductance and needs no calibration.

The amplitude ratio alone would not do. A conductance G raises |r| as if it added (G/omega)^2 / (2 (Cs + s + C)) to C, which is under 1 fF for a good part and 4 to 10 fF for the part that fails through conductance in the next section. Such a part is nearly invisible to the amplitude.

## Screen and calibration

With s of 0.5 pF the ratio (C_test + s)/(C_normal + s) of a good part is about 2.1, and with 2 pF about 1.3, so a screen on that ratio would fail every part. The screen is made of two figures in which s cancels, and a part passes only when it meets both:

- C_test - C_normal, with a limit of at least 530 fF. It needs only the value of Cs.
- A bound of |Y| at IN in normal mode at 1 kHz, |Y|bound, with a limit of at most 0.92 nS. It needs only the value of Cs as well.

TEST ties the wells to the supply, so C_test is the whole gate and route capacitance of any part, whatever its well drive, and it lies between the least and the largest C_test of a good part over the corners and crossings (C_test,min = 580.4 fF and C_test,max = 674.1 fF, read with s = 0). For a part with difference D the net normal capacitance therefore lies between C_test,min - D and C_test,max - D, and

    |Y|bound = sqrt((omega * max(C_test,max - D, D - C_test,min))^2 + G_normal^2)

is at least the part's real |Y|. The second term in the max covers a well drive with too much gain, which leaves a negative net capacitance.

The two figures reject these parts:

| Figure | Rejects |
|---|---|
| C_test - C_normal | every part whose normal-mode capacitance reaches 159.2 fF, whatever its conductance, and a dead or weak well drive |
| \|Y\|bound | every part whose \|Zin\| at 1 kHz is below 1 GOhm, through capacitance of either sign, conductance, or both |

A well drive whose pole lies a little above 1 kHz is the case that only the bound catches. With a pole at fp and x = 1 kHz / fp, it adds C_gb x^2/(1+x^2) of capacitance and a conductance of -omega C_gb x/(1+x^2), where C_gb is the gate-to-well capacitance that the drive cancels (about 550 fF). With the pole near 3.4 kHz and the 24 fF of a good part at tt, IN holds about 68 fF and -0.94 nS, so |Y| is 1.03 nS and |Zin| 0.97 GOhm, while its difference (618 less 68 fF, or 550 fF) passes. Its bound is at least 1.03 nS. These figures are calculated from the formula, not simulated.

The tester also reports G_normal, G_test and the open socket's G, and C_normal and C_test/C_normal after an open-socket calibration. The specification's TEST row (a current ratio of at least five) is judged on the calibrated ratio.

The open-socket calibration runs the same relay sequence with no part inserted and reads the 1 kHz tone at the socket's IN contact through a high-impedance channel. That gives C_open and G_open of the fixture alone, and then

    C_normal,cal = C_normal - C_open
    ratio,cal = (C_test - C_open) / (C_normal - C_open)

The fixture holds only capacitance, so G_open reads the tester's phase error directly, omega (Cs + s) times the error in radians. A G_open beyond 0.02 nS at s = 2 pF shows a phase error above the 1 mrad that the screen allows (see Limits).

Note that an open socket holds neither the die's pad nor its ESD devices. Their capacitance stays in the calibrated figures unless it is taken from the pad ring's extraction and subtracted as a constant. The bench below places all of s at the socket, so it calibrates it away whole.

We do not screen on the calibrated C_normal. Its window would be wider (a good part has at most 35.4 fF against the 159.2 fF bound below), but the figure still holds the pad and its ESD devices. Their capacitance and its spread over process come from the pad ring, which is not part of this core, and a spread of about 120 fF would close that window. The difference and the bound hold neither.

## Load board

| Pin | Connection |
|---|---|
| IN | relay contact and Cs of 1 pF (known to 0.5 %) in parallel, from the tone source |
| OUT | digitizer, 5 pF in all |
| VREF | 0.6 V |
| IBIAS | 1 uA into the pin |
| EN, TEST | tester logic through 1 kOhm |
| VDD, VSS | 1.62 to 1.98 V |

The relay contact closed gives the direct path and keeps Cs discharged. Opened, it leaves Cs in series with IN. The tone source gives 5 mV peak at 1 kHz on a DC level equal to VREF, from 50 Ohm, and can be held at its DC level without the tone. The digitizer runs from the source's clock, so the tone's phase is known at every sample. Cs must be known to 0.5 % on each load board, and the tester computes with that measured value (see Limits).

## Sequence

EN is held low while VDD comes up, and step 1 raises it only once VDD has settled within 1.62 to 1.98 V: with EN high while VDD ramps slowly the settle window can end before the amplifier is biased, and OUT can then stay at a rail until EN is taken low again (the datasheet, Operating conditions). IN has no DC path but PR_in, which needs seconds to days to move it. A relay change is neither an EN nor a TEST edge, so no settle window follows it, and IN keeps whatever charge the change left on it. After every relay change the tester therefore takes EN low for at least 1 us, which starts a settle window when EN rises again. In the window S_in shorts IN to VREF, so every window ends with IN at VREF. A TEST edge while enabled starts a window as well.

Cs keeps whatever the source holds at the instant the window ends. A tone running through a window end would leave up to 4.9 mV on IN and 49 mV at OUT, for minutes. The source is therefore held at its DC level from each EN or TEST edge until 150 us after it. That is half as long again as the longest window the specification allows (100 us), and on the extracted core the windows end 58 to 98 us after their edge over the corners and crossings. Each reading starts 1 ms after the hold ends, and lasts two whole tone periods.

| Step | Relay | TEST | EN | Tone | Reading |
|---|---|---|---|---|---|
| 1 | direct | low | raised | off until 150 us after EN rises, then on | P_direct,normal from 1.15 ms after EN rises |
| 2 | direct | raised | high | off from just before TEST rises until 150 us after | P_direct,test from 1.15 ms after TEST rises |
| 3 | opened onto Cs | lowered while EN is low | low for at least 1 us, then raised | off before EN falls until 150 us after EN rises | P_series,normal from 1.15 ms after EN rises |
| 4 | series | raised | high | off from just before TEST rises until 150 us after | P_series,test from 1.15 ms after TEST rises |

The relay may change with the tone running, and its operate and bounce time must end before EN is taken low. The sequence takes about 13 ms and the relay's own time. Each reading is fitted over whole periods to a constant, a linear drift, and a cosine and a sine of absolute time, which give the amplitude and the phase in one fit. OUT still drifts by up to 1.4 mV over a reading after a window, and a ramp of D over two periods that is not fitted reads as D/2pi of amplitude.

## Limits

| Figure | Limit | Use |
|---|---|---|
| C_test - C_normal | at least 530 fF | pass/fail |
| \|Y\|bound in normal mode | at most 0.92 nS | pass/fail |
| G_open | within 0.01 nS on the bench, 0.02 nS on the tester at s = 2 pF | bench row, and the tester's phase check |
| C_test / C_normal after the open-socket calibration | at least 5 | reported, the specification's TEST row |
| C_normal after the open-socket calibration | above 0 fF | reported |
| G_normal, G_test | none | reported |
| DC of OUT in step 3 against step 1 | within 20 mV | bench row, and readable by the tester |
| DC of IN against VREF in step 3 | within 5 mV | bench only |

The screen must fail every part whose |Zin| at 1 kHz is below 1 GOhm, that is every part whose |Y| reaches 1 nS. For the difference that holds for every part whose net capacitance in normal mode reaches 1/(2 pi 1 kHz 1 GOhm) = 159.2 fF, and such a part shows a difference of at most C_test,max less 159.2 fF. For the bound it holds for every such part by construction, since the bound is never below the part's real |Y|.

The figures below come from the tester bench on the extracted core. The three corners of CI are from `signoff run signoff/clavarn.toml` at commit 4673584, and the crossings from `signoff sim benches/crossings.toml tester` at the seven crossings of `make outside` at commit 14700f7, before the pseudo-resistor wells got their junctions and PR_in's bodies moved to VREF. Those changes left the corners' differences within 0.9 fF and their bounds within 0.011 nS, and the crossings have not been rerun since. C_test is read with s = 0.

| Figure | Value | Where |
|---|---|---|
| Largest C_test, corners of CI | 664.2 fF | ss_cold |
| Largest C_test, crossings | 674.1 fF | sf, 1.62 V, 0 C, low passives |
| Least C_test, corners of CI | 600.8 fF | ff_hot |
| Least C_test, crossings | 580.4 fF | fs, 1.98 V, 70 C, high passives |
| Largest difference of a failing part | 514.9 fF | 674.1 - 159.2 fF |
| Least difference of a good part, corners of CI | 554.2 fF | ff_hot, s = 2 pF |
| Least difference of a good part, crossings | 545.6 fF | fs, 1.98 V, 70 C, high passives, s = 2 pF |
| Least bound of a failing part | 1 nS | by construction |
| Largest bound of a good part, corners of CI | 0.761 nS | ff_hot, s = 2 pF |
| Largest bound of a good part, crossings | 0.848 nS | fs, 1.98 V, 70 C, high passives, s = 2 pF |

We set the difference's limit at 530 fF, midway between 514.9 and 545.6 fF, so the failing side keeps 15.1 fF and the good side 15.6 fF (25.1 fF at the corners of CI). We set the bound's limit at 0.92 nS, near the middle of 0.848 and 1 nS, so the failing side keeps 0.080 nS and the good side 0.072 nS (0.170 nS at the corners of CI). The good part with the largest bound has the least difference and the largest conductance (+0.26 nS) of all.

Three errors share those margins. The tester reads each complex ratio r as r (1 + d + j phi), with d the relative error of its amplitude and phi the error of its phase in radians. That moves C by (Cs + C + s) d + (G/omega) phi and G by G d - omega (Cs + C + s) phi. In the difference the two ratios' errors add when they have opposite signs, so at s = 2 pF the difference moves by up to 6.83 pF times d for a failing part at the capacitance bound, and 6.62 pF times d for the least good part. An error e in the value of Cs that the tester uses, of either sign, scales every C and G by 1 + e. It moves the bound most for a part with a negative net capacitance, whose difference is largest (739.6 fF at the bound).

We took the worst reading of the bound over every sign of d, phi and e in both ratios, for parts on |Y| = 1 nS at every mix of capacitance of either sign and conductance of either sign, with C_test at the end of its range that lowers the bound, and for every good part of the corners and crossings, each at s of 0, 0.5 and 2 pF.

| Cs known to | Each ratio's amplitude to | Each ratio's phase to | Failing part reads at least | Good part reads at most |
|---|---|---|---|---|
| exactly | 0.15 % | exactly | 0.936 nS | 0.907 nS |
| exactly | exactly | 3 mrad | 0.946 nS | 0.867 nS |
| 1 % | 0.07 % | 1 mrad | 0.923 nS | 0.912 nS |
| 0.5 % | 0.1 % | 1 mrad | 0.934 nS | 0.908 nS |
| 0.5 % | 0.1 % | 2 mrad | 0.926 nS | 0.915 nS |

The tester must therefore know Cs to 0.5 % and read each ratio's amplitude to 0.1 % and its phase to 1 mrad, which is 160 ns at 1 kHz. That also meets the difference's own needs (each ratio to 0.14 % with Cs known to 1 %). The phase of the tester's channel cancels in the ratio, so 1 mrad applies to the timing of each reading against the source, which a digitizer on the source's clock holds. A 1 pF capacitor's tolerance (typically 0.05 pF) does not meet 0.5 %, so Cs is measured on each load board and that value is used. The bench has no noise and reads two periods. On the tester each reading is averaged over as many periods as the 0.1 % and 1 mrad need.

A dead well drive gives a difference near zero. A scratch copy of the tester bench with V_D tied to VDD through 1 Ohm, which the project does not keep, gave -0.003 fF at tt and -0.03 fF at ff_hot with s of 0.5 pF. The planted fault weak_well_drive (C_BW typed 300 x 300 um, which puts the well drive's pole below 1 kHz) fails both rows at every corner and stray (tester and zin benches on a patched copy at commit 14700f7). The configuration's fault entry holds it to tester_difference, which keeps CI's time within its budget.

| Corner | s (pF) | Difference (fF) | G_normal (nS) | \|Y\|bound (nS) | DC of IN (mV) | DC of OUT (mV) |
|---|---|---|---|---|---|---|
| tt | 0 | 99.2 | -1.07 | 3.77 | -70.1 | -787 |
| tt | 0.5 | 153.2 | -2.14 | 3.91 | -47.4 | -684 |
| tt | 2 | 174.5 | -2.26 | 3.87 | -24.0 | -467 |
| ss_cold | 0 | 123.1 | -2.29 | 4.15 | -40.5 | -509 |
| ss_cold | 0.5 | 136.6 | -2.23 | 4.05 | -27.4 | -383 |
| ss_cold | 2 | 150.1 | -2.19 | 3.95 | -13.9 | -255 |
| ff_hot | 0 | 269.8 | -1.73 | 3.07 | -84.5 | -785 |
| ff_hot | 0.5 | 307.9 | -1.42 | 2.70 | -59.6 | -789 |
| ff_hot | 2 | 228.8 | -1.96 | 3.41 | -32.1 | -687 |

The zin bench gives the same part a net capacitance of 423.0, 486.2 and 358.3 fF with -2.237, -2.163 and -2.096 nS at tt, ss_cold and ff_hot (|Zin| of 0.288, 0.267 and 0.325 GOhm). The tester's G_normal agrees within 0.03 nS at tt and ss_cold with 2 pF, and is off by 0.07 to 1.17 nS in the other seven runs. Such a part leaves IN 14 to 85 mV below VREF and OUT 250 to 790 mV below its direct level in the series reading, so its two readings are not taken at one operating point and the gain from IN to OUT differs between them. The figures of a part that fails the DC rows therefore say only that it fails. These come from `signoff sim signoff/clavarn.toml zin --corner tt,ss_cold,ff_hot -j 2` and `signoff sim signoff/clavarn.toml tester --corner tt,ss_cold,ff_hot -j 2` in a copy with the patch applied and `make layout` rerun, extracted core. No planted case yet lies between the limit and 1 nS.

## Bench

The tester bench runs the whole sequence as one transient of 12.9 ms on the extracted core, with s at IN of 0, 0.5 and 2 pF. A bench switch with 1 Ohm on and 1e15 Ohm off stands for the relay contact, so IN keeps no DC path but PR_in once it opens. The relay opens 50 us after the last direct reading, with the tone at full amplitude. The open socket is a second fixture in the same deck (the same source, relay, Cs and s, with no part) read at its socket node. The post-processing also checks that every window ends inside its hold and fails the run otherwise.

The figures below come from the tester bench in `signoff run signoff/clavarn.toml` at commit 4673584 (the run of .ci/run in a fresh clone), on the extracted core, at each stray capacitance of the rows. C_normal and C_test include s. The DC figures are means over the step 3 reading, from 1 ms after the hold.

| Corner | s (pF) | C_normal (fF) | C_test (fF) | C_test - C_normal (fF) | G_normal (nS) | G_test (nS) | \|Y\|bound (nS) | C_normal,cal (fF) | ratio,cal | DC of IN (mV) | DC of OUT (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 23.8 | 618.2 | 594.5 | -0.093 | -0.007 | 0.509 | 23.8 | 26.0 | -0.47 | -12.39 |
| tt | 0.5 | 523.8 | 1118.3 | 594.5 | -0.093 | -0.007 | 0.509 | 23.8 | 26.0 | -0.32 | -5.76 |
| tt | 2 | 2023.9 | 2618.4 | 594.4 | -0.092 | -0.006 | 0.509 | 23.9 | 25.9 | -0.16 | -6.70 |
| ss_cold | 0 | 24.9 | 664.2 | 639.3 | -0.108 | -0.008 | 0.386 | 24.9 | 26.7 | -0.41 | -6.45 |
| ss_cold | 0.5 | 524.9 | 1164.2 | 639.3 | -0.108 | -0.008 | 0.386 | 24.9 | 26.7 | -0.27 | -2.52 |
| ss_cold | 2 | 2024.9 | 2664.2 | 639.3 | -0.108 | -0.008 | 0.386 | 24.9 | 26.7 | -0.14 | -0.91 |
| ff_hot | 0 | 46.2 | 600.8 | 554.6 | 0.110 | 0.191 | 0.758 | 46.2 | 13.0 | -0.64 | -16.59 |
| ff_hot | 0.5 | 546.2 | 1100.6 | 554.4 | 0.110 | 0.189 | 0.760 | 46.2 | 13.0 | -0.47 | -7.48 |
| ff_hot | 2 | 2046.3 | 2600.5 | 554.2 | 0.109 | 0.188 | 0.761 | 46.3 | 13.0 | -0.26 | -4.02 |

The conductance agrees with the real part of the input admittance that the zin bench's .ac run gives on the extracted core (-0.094, -0.108 and +0.111 nS at tt, ss_cold and ff_hot, from the model bench's extracted runs in the same run) within 0.002 nS. The open socket's G reads below 0.00005 nS at every corner and stray. The calibrated C_normal agrees with the zin bench's net input capacitance (23.9, 24.9 and 45.5 fF in the same run) within 0.8 fF. The DC of IN is S_in's charge injection behind Cs and s, and OUT carries it ten times. After TEST rises in step 4, IN sits within 1.52 mV of VREF and OUT within 8.8 mV of its step 1 level. The windows last 58.7 to 95.3 us over the three corners.

The bench holds the step to about 50 ns for 160 us after each edge by breakpoints, and to 1 us elsewhere, since longer steps inside a window end it early. A rerun at tt with s = 2 pF and a 50 ns step throughout moved the capacitances by 0.002 fF or less, the DC figures by 0.01 mV at most and the windows by 0.01 us at most, and took 200 s. With the breakpoints one run takes about 50 s at tt and ff_hot and 57 s at ss_cold on one thread.
