# own_inn_dc, attempt 6: both devices of PR_fb lvt, with S_set as a T-switch

**Circuit.** The circuit of commit 08deff7 with both devices of PR_fb, XMF1 on INN and XMF2 on OUT, made pfet_01v8_lvt (signoff/records/earlier/lvt_fb_both_t_switch.patch). The layout draws the element with lvtn over both gates, as PR_in's elements are drawn, so the junctions stay those of the kept circuit. PR_a2 is unchanged. INN's junction list and deck lines change as in the fifth attempt (33.9 fA at 70 C).

**Run.** As in the fifth attempt, after applying this patch instead:

```
make layout model
signoff run signoff/clavarn_core.toml --only drawn
signoff sim signoff/clavarn.toml inject_own own_conductance overload --corner tt,ss_cold,ff_hot --samples 0 -j 2
signoff sim signoff/clavarn.toml gain zin --corner tt,ss_cold,ff_hot --samples 0 -j 2
```

**Figure.** DRC, LVS and extraction pass. Change of the DC of INN against OUT from the operating point without injection (mV), from the inject_own bench on the extracted core:

| Corner | -1 Is | +1 Is |
|---|---|---|
| tt | -0.017 | 0.017 |
| ss_cold | -0.13 | 0.14 |
| ff_hot | -0.010 | 0.010 |

The row is met with a wide margin, but the element's own conductance at zero bias rises to 3.4 nS at ff_hot (own_conductance), which puts the gain network's corner near 550 Hz. The gain bench gives 0.12 dB at 10 Hz and 18.76 dB at 1 kHz at ff_hot, and 19.71 dB at 10 Hz at tt, against 19 dB, and own_inn_gain_low misses the same way. The overload bench gives 9.75 and -11.88 mV after steps of -100 and +100 mV at tt, against 5 mV. zin holds (5.26 GOhm at ff_hot). The remaining benches were not run, since the circuit already loses the gain rows.
