# THD of the tran bench at ff_hot

The tran bench raises EN with the 1 kHz tone already running, and the thd row reads OUT over the last 8 ms of 12 ms. At ff_hot it gives -66.7 dBc, 25 dB worse than the tran_on bench, which starts from the operating point with EN high. We find that the difference is the settling of OUT's baseline inside the analysed 8 ms and not distortion. The row holds by 27 dB either way, and its limit and window stay as they are.

## Cause

S_set opens at 108.5 us, when the tone holds IN 3.2 mV above its mean. The 9:1 ratio of C2 to C1 keeps that as a step at OUT, so OUT sits 29.1 mV below IN from 1 ms on. PR_fb returns the step slowly. At ff_hot, where PR_fb conducts most, OUT rises by 93 uV/ms, or 0.744 mV across the analysed 8 ms. At tt it rises by 1.4 uV/ms.

A straight drift of D across the P = 8 whole periods of the window puts D/(pi m) into the bin at m f0/8, and D/(8 pi k) into the bin of harmonic k. The 0.744 mV drift alone predicts -67.1 dBc of THD against the -66.7 dBc that the row reads.

## Runs

Every figure is from the extracted core. The bench figures come from `signoff sim signoff/clavarn.toml tran tran_on --corner ff_hot,tt -j 2` at commit 994c219, whose post prints the three largest bins beside DC and the harmonics and the change of OUT's mean from the window's first period to its last. That change, tail_drift_mv, spans the 7 ms between the periods' centres. The other runs are ngspice runs of copies of that run's ff_hot tran deck. One saves IN, INN, V_D, VS, X, SETB and SETB_IN as well. The other also sets the source's phase to -39.06 degrees, so that S_set opens where IN is at its mean. For the last column a straight line is fitted to OUT over the analysed 8 ms together with the ten harmonics, subtracted, and thd_dbc read again.

| Run | thd_dbc (dBc) | Bin at 125 Hz (dBc) | tail_drift_mv | THD with the line removed (dBc) |
|---|---|---|---|---|
| tran, ff_hot | -66.67 | -46.44 | 0.651 | -89.56 |
| tran, tt | -100.60 | -82.88 | 0.0099 | -103.63 |
| tran_on, ff_hot | -92.17 | -77.28 | 0.0187 | -96.65 |
| tran, ff_hot, S_set opening at IN's mean | -79.19 | -59.15 | 0.151 | -96.40 |

## Evidence

- The largest bins beside the harmonics at ff_hot lie at 125, 250 and 375 Hz, at -46.44, -52.46 and -55.99 dBc. They fall by 6.0 and 9.5 dB, as 1/m does, and the first is what the fitted 0.744 mV predicts.
- Removing a straight line takes THD from -66.67 to -89.56 dBc. A quadratic or cubic baseline changes this by less than 0.02 dB, so the window holds no step and no bend. The release ends 3.9 ms before the window, and the drift falls smoothly from 94.9 to 91.8 uV per period from 1 to 12 ms.
- V_D's settling is not the main cause. V_D falls by 28 uV/ms, and V_D - VS from 1.74 to 1.52 mV between 1 and 12 ms, while IN and INN stay within 0.5 uV/ms. With S_set opening at IN's mean, V_D falls just as fast, but OUT sits only 1.1 mV below IN and rises by 22 uV/ms instead of 93 uV/ms.
- Once the line is removed, what remains is a second harmonic. It is -89.6 dBc with OUT 29 mV below IN, and -96.6 and -96.8 dBc with OUT within 1.1 mV of IN (S_set opening at IN's mean, and tran_on). This is real distortion, about 50 dB inside the limit.

## Open

The two ff_hot tran runs give a drift of about 2.5 uV/ms for each mV of step, a time constant of about 0.4 s, and about 21 uV/ms that does not depend on the step. We have not split that remainder between the settling of V_D, VS and X, which both runs share, and the settling of PR_fb itself. In use, any input present when S_set opens leaves the same kind of step, and at ff_hot it decays over about a second after EN.
