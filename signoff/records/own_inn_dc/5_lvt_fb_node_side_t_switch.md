# own_inn_dc, attempt 5: lvt on PR_fb's node side, with S_set as a T-switch

**Circuit.** The circuit of commit 08deff7, where S_set is a T-switch, with XMF1, the device of PR_fb whose drain is on INN, made pfet_01v8_lvt and XMF2 left regular (signoff/records/earlier/lvt_fb_node_side_t_switch.patch). PR_a2 is unchanged. The layout draws lvtn over XMF1's gate alone, so the midpoint strip is 0.6 um long and the schematic takes the drawn as and ps (0.126 um2 and 1.02 um a device). XMF1's lvt drain junction has the smaller sidewall current of the lvt card, so clavarn.leakage gives INN 33.9 fA at 70 C instead of 110 fA, and the patch regenerates the deck lines with it.

**Run.** The sign-off configuration as it stands (gmin 1e-15 S, abstol 1e-16 A, KLU, transient-op fallback off). From the project's root, after applying the patch:

```
make layout model
signoff run signoff/clavarn_core.toml --only drawn
signoff sim signoff/clavarn.toml inject_own own_conductance --corner tt,ss_cold,ff_hot --samples 0 -j 2
signoff sim signoff/clavarn.toml dc_sweep zin gain noise tran enable_dc overload reset --corner tt,ss_cold,ff_hot --samples 0 -j 2
signoff sim benches/crossings.toml dc_sweep inject_own --corner ff_hot_low_vdd -j 2
```

**Figure.** DRC, LVS and extraction pass. Change of the DC of INN against OUT from the operating point without injection (mV), from the inject_own bench on the extracted core, with the saturation current of INN's junctions at the corner's own temperature into INN of either sign:

| Corner | -1 Is | +1 Is |
|---|---|---|
| tt | -13.73 | 22.53 |
| ss_cold | -6.48 | -0.96 |
| ff_hot | -16.90 | 29.71 |
| ff_hot_low_vdd | -16.90 | 29.70 |

own_inn_zin (4.95 GOhm or more) and own_inn_gain_low (19.965 dB or more) are met as well. The circuit loses a row that the kept circuit meets. The overload bench gives OUT - IN after a step of +45 and +100 mV of -9.96 and -12.94 mV at tt and -236.9 and -580.2 mV at ff_hot, against 5 mV. When OUT sits above INN, XMF1 is the device at zero gate drive in either case, so the lvt channel that returns INN's own leakage also carries the overload's charge onto C1. 300 mV below its level, INN takes 307 pA through the lvt device at ff_hot (dc_sweep), where the regular one gives 82 fA at ff_hot_low_vdd, and 10 ms at 0.5 pA already moves C1 by 5 mV. dc_sweep gives one crossing on each node at the three corners and at ff_hot_low_vdd, but mismatch sample 15 at ff_hot_low_vdd counts three on INN, from one point of the lower half (INN 0.23 V) that puts OUT at 0.07 V between points with OUT at 1.62 V and +0.26 nA. zin, gain, noise (5.89 uVrms at ff_hot), THD (-74.3 dBc at ff_hot), enable_dc and reset hold.
