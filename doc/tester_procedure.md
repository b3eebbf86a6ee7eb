# Tester procedure for TEST

In normal operation the back-gate drive cancels most of the input pair's gate-to-well capacitance, and the net capacitance at IN is 24 to 31 fF on the extracted core. TEST disconnects V_D and ties the wells to the supply, so the whole gate capacitance returns and the 1 kHz input current grows about 20 times, to a net capacitance of 590 to 670 fF. A production tester screens the neutralisation by measuring the capacitance at IN in both modes and passing the part on the difference.

The tester cannot reach IN's current directly. It reads the 1 kHz amplitude at OUT, once with the source connected straight to IN and once through a small series capacitor Cs, with TEST low and with TEST high. The gain from IN to OUT is the same in both readings of a pair, so the ratio of the two amplitudes is the divider that Cs forms with everything at IN:

    C = Cs * (A_direct / A_series - 1)

The conductance at IN (|Zin| above 1 GOhm) is small against that of Cs (159 MOhm at 1 kHz), so the amplitude ratio alone is enough. C holds every capacitance at IN, including the pad, its ESD devices, the socket and the board (together s, 0.5 to 2 pF).

## Screen and calibration

With s of 0.5 pF the ratio (C_test + s)/(C_normal + s) of a good part is about 2.1, and with 2 pF about 1.3, so a screen on the ratio would fail every part. We screen on the difference instead, in which s cancels:

- C_test - C_normal is the pass/fail figure, with a limit of 530 fF. It needs no open-socket calibration, only the value of Cs.
- C_normal and C_test/C_normal are reported only after an open-socket calibration has removed s. The specification's TEST row (a current ratio of at least five) is judged on this calibrated ratio.

The open-socket calibration runs the same relay sequence with no part inserted and reads the 1 kHz amplitude at the socket's IN contact through a high-impedance channel. That gives C_open = Cs * (A_direct / A_series - 1) of the fixture alone, and then

    C_normal,cal = C_normal - C_open
    ratio,cal = (C_test - C_open) / (C_normal - C_open)

Note that an open socket holds neither the die's pad nor its ESD devices. Their capacitance stays in the calibrated figures unless it is taken from the pad ring's extraction and subtracted as a constant. The bench below places all of s at the socket, so it calibrates it away whole.

We do not screen on the calibrated C_normal. Its window would be wider (a good part has at most 35.4 fF against the 159.2 fF bound below), but the figure still holds the pad and its ESD devices. Their capacitance and its spread over process come from the pad ring, which is not part of this core, and a spread of about 120 fF would close that window. The difference holds neither, because both the pad and the socket cancel in it.

## Load board

| Pin | Connection |
|---|---|
| IN | relay contact and Cs of 1 pF (known to 1 %) in parallel, from the tone source |
| OUT | digitizer, 5 pF in all |
| VREF | 0.6 V |
| IBIAS | 1 uA into the pin |
| EN, TEST | tester logic through 1 kOhm |
| VDD, VSS | 1.62 to 1.98 V |

The relay contact closed gives the direct path and keeps Cs discharged. Opened, it leaves Cs in series with IN. The tone source gives 5 mV peak at 1 kHz on a DC level equal to VREF, from 50 Ohm, and can be held at its DC level without the tone. Cs must be known to 1 % on each load board, and the tester computes with that measured value (see Limits).

## Sequence

IN has no DC path but PR_in, which needs seconds to days to move it. A relay change is neither an EN nor a TEST edge, so no settle window follows it, and IN keeps whatever charge the change left on it. After every relay change the tester therefore takes EN low for at least 1 us, which starts a settle window when EN rises again. In the window S_in shorts IN to VREF, so every window ends with IN at VREF. A TEST edge while enabled starts a window as well.

Cs keeps whatever the source holds at the instant the window ends. A tone running through a window end would leave up to 4.9 mV on IN and 49 mV at OUT, for minutes. The source is therefore held at its DC level from each EN or TEST edge until 150 us after it. That is half as long again as the longest window the specification allows (100 us), and on the extracted core the windows end 58 to 94 us after their edge. Each reading starts 1 ms after the hold ends, and lasts two whole tone periods.

| Step | Relay | TEST | EN | Tone | Reading |
|---|---|---|---|---|---|
| 1 | direct | low | raised | off until 150 us after EN rises, then on | A_direct,normal from 1.15 ms after EN rises |
| 2 | direct | raised | high | off from just before TEST rises until 150 us after | A_direct,test from 1.15 ms after TEST rises |
| 3 | opened onto Cs | lowered while EN is low | low for at least 1 us, then raised | off before EN falls until 150 us after EN rises | A_series,normal from 1.15 ms after EN rises |
| 4 | series | raised | high | off from just before TEST rises until 150 us after | A_series,test from 1.15 ms after TEST rises |

The relay may change with the tone running, and its operate and bounce time must end before EN is taken low. The sequence takes about 13 ms and the relay's own time. The amplitude is fitted over whole periods with a constant and a linear drift. OUT still drifts by up to 1.4 mV over a reading after a window, and a ramp of D over two periods that is not fitted reads as D/2pi of amplitude.

## Limits

| Figure | Limit | Use |
|---|---|---|
| C_test - C_normal | at least 530 fF | pass/fail |
| C_test / C_normal after the open-socket calibration | at least 5 | reported, the specification's TEST row |
| C_normal after the open-socket calibration | above 0 fF | reported |
| DC of OUT in step 3 against step 1 | within 20 mV | bench row, and readable by the tester |
| DC of IN against VREF in step 3 | within 5 mV | bench only |

The screen must fail every part whose |Zin| at 1 kHz is below 1 GOhm. That holds for every part whose net capacitance at IN in normal mode reaches 1/(2 pi 1 kHz 1 GOhm) = 159.2 fF, whatever its conductance. TEST ties the wells to the supply, so C_test is the whole gate and route capacitance and does not depend on the well drive. A failing part therefore shows a difference of at most the largest C_test of any part less 159.2 fF.

A weak well drive lags at 1 kHz, which gives IN a negative conductance. That conductance raises the amplitude ratio as a capacitance would, so such a part reads a larger C_normal and a smaller difference than its capacitance alone. The bound stays on the safe side.

The figures below come from the tester bench on the extracted core of this revision (build/gds/clavarn.gds from `make layout`). The three corners of CI are from `signoff sim signoff/clavarn.toml tester --corner tt`, then `--corner ss_cold,ff_hot`, and the crossings from `signoff sim benches/crossings.toml tester` at the seven crossings of `make outside`. C_test is read with s = 0.

| Figure | Value | Where |
|---|---|---|
| Largest C_test, corners of CI | 664.2 fF | ss_cold |
| Largest C_test, crossings | 674.1 fF | sf, 1.62 V, 0 C, low passives |
| Largest difference of a failing part | 514.9 fF | 674.1 - 159.2 fF |
| Least difference of a good part, corners of CI | 555.1 fF | ff_hot, s = 2 pF |
| Least difference of a good part, crossings | 545.9 fF | fs, 1.98 V, 70 C, high passives, s = 2 pF |

We set the limit at 530 fF, midway between 514.9 and 545.9 fF, so the failing side keeps 15.1 fF and the good side 15.9 fF (25.1 fF at the corners of CI).

Two errors share those margins. A relative error d in one amplitude ratio moves C by (Cs + C + s) d. In the difference the two ratios' errors add when they have opposite signs, so the difference moves by up to (2 Cs + C_test + C_normal + 2 s) d. At s = 2 pF that is 6.83 pF times d for a failing part at the bound and 6.62 pF times d for the least good part. An error e in the value of Cs that the tester uses, of either sign, scales every figure by 1 + e.

| Cs known to | Each ratio read to | Failing part reads at most | Least good part reads at least |
|---|---|---|---|
| exactly | 0.22 % | 529.9 fF | 531.3 fF |
| 1 % | 0.14 % | 529.6 fF | 531.1 fF |
| 2.9 % | exactly | 529.8 fF | 530.0 fF |

The tester must therefore read each ratio to 0.14 % and know Cs to 1 %. At s = 0.5 pF the factors fall to 3.83 and 3.62 pF, and with Cs known to 1 % each ratio may be off by 0.26 %. A 1 pF capacitor's tolerance (typically 0.05 pF) does not meet 1 %, so Cs is measured on each load board and that value is used. The bench has no noise and reads two periods. On the tester each reading is averaged over as many periods as the 0.14 % needs.

A dead well drive gives a difference near zero. A scratch copy of the tester bench with V_D tied to VDD through 1 Ohm, which the project does not keep, gave -0.003 fF at tt and -0.03 fF at ff_hot with s of 0.5 pF. The planted fault weak_well_drive (C_BW typed 300 x 300 um, which puts the well drive's pole below 1 kHz) gives 80.7 to 293.7 fF over the three corners of CI and the three values of s, so the old limit of 300 fF caught it too. No planted case yet lies between 300 and 530 fF. At tt its zin bench gives |Zin| of 0.29 GOhm with a net capacitance of 423 fF and -2.24 nS. These come from `signoff sim signoff/clavarn.toml zin --corner tt` and `signoff sim signoff/clavarn.toml tester --corner tt,ss_cold,ff_hot` in a copy with the patch applied and `make layout` rerun, extracted core.

## Bench

The tester bench runs the whole sequence as one transient of 12.9 ms on the extracted core, with s at IN of 0, 0.5 and 2 pF. A bench switch with 1 Ohm on and 1e15 Ohm off stands for the relay contact, so IN keeps no DC path but PR_in once it opens. The relay opens 50 us after the last direct reading, with the tone at full amplitude. The open socket is a second fixture in the same deck (the same source, relay, Cs and s, with no part) read at its socket node. The post-processing also checks that every window ends inside its hold and fails the run otherwise.

The figures below come from the tester bench in `signoff run signoff/clavarn.toml --release` at commit 94adaf2, which simulates the extracted core (build/gds/clavarn.gds from `make layout`) at each stray capacitance of the rows. C_normal and C_test include s. The DC figures are means over the step 3 reading, from 1 ms after the hold.

| Corner | s (pF) | C_normal (fF) | C_test (fF) | C_test - C_normal (fF) | C_normal,cal (fF) | ratio,cal | DC of IN (mV) | DC of OUT (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 23.9 | 618.1 | 594.2 | 23.9 | 25.9 | -0.66 | -10.33 |
| tt | 0.5 | 524.0 | 1118.1 | 594.0 | 24.0 | 25.7 | -0.45 | -6.93 |
| tt | 2 | 2024.4 | 2618.0 | 593.6 | 24.4 | 25.3 | -0.22 | -3.49 |
| ss_cold | 0 | 24.9 | 664.2 | 639.3 | 24.9 | 26.7 | -0.41 | -6.82 |
| ss_cold | 0.5 | 524.8 | 1164.2 | 639.3 | 24.8 | 26.7 | -0.27 | -4.49 |
| ss_cold | 2 | 2024.8 | 2664.2 | 639.4 | 24.8 | 26.8 | -0.14 | -2.27 |
| ff_hot | 0 | 31.2 | 586.6 | 555.4 | 31.2 | 18.8 | -0.47 | -9.17 |
| ff_hot | 0.5 | 531.2 | 1086.5 | 555.3 | 31.2 | 18.8 | -0.34 | -6.46 |
| ff_hot | 2 | 2031.3 | 2586.4 | 555.1 | 31.3 | 18.8 | -0.19 | -3.40 |

The calibrated C_normal agrees with the net input capacitance of the zin bench's .ac run on the extracted core (23.6, 24.7 and 31.0 fF in the same run) within 0.8 fF. The DC of IN is S_in's charge injection behind Cs and s, and OUT carries it ten times. After TEST rises in step 4, IN sits within 0.72 mV of VREF and OUT within 1.9 mV of its step 1 level. The windows last 73.8 to 74.2 us at tt, 94.0 to 94.4 us at ss_cold and 58.6 to 58.9 us at ff_hot.

The bench holds the step to about 50 ns for 160 us after each edge by breakpoints, and to 1 us elsewhere, since longer steps inside a window end it early. A rerun at tt with s = 2 pF and a 50 ns step throughout moved the capacitances by 0.002 fF or less, the DC figures by 0.01 mV at most and the windows by 0.01 us at most, and took 200 s. With the breakpoints one run takes about 50 s at tt and ff_hot and 57 s at ss_cold on one thread.
