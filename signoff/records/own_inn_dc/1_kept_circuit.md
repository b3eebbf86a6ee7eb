# own_inn_dc, attempt 1: kept circuit

**Circuit.** Today's circuit at commit ca1e71d (design/ last changed in 9b3ed7b), simulated from its extracted layout (capacitance only). PR_fb is one back-to-back pfet_01v8 element, W/L = 0.42/2, and S_set's lvt drain (W = 2 um) sits on INN.

**Run.** The sign-off configuration as it stands (gmin 1e-15 S, abstol 1e-16 A, KLU, transient-op fallback off), with the inject_own bench of commit 9d5ba29. From the project's root, after make layout:

```
signoff sim signoff/clavarn.toml inject_own --corner tt,ss_cold,ff_hot -j 2
signoff sim benches/crossings.toml inject_own --corner ss_hot,ff_hot_low_vdd,ss_cold_low_rc,ff_hot_high_rc,tt_cold_high_vdd,sf_cold_low_rc,fs_hot_high_rc -j 2
```

**Figure.** Change of the DC of INN against OUT from the operating point without injection (mV), from the inject_own bench on the extracted core, with the saturation current of INN's junctions at the corner's own temperature into INN of either sign:

| Corner | -1 Is | +1 Is |
|---|---|---|
| tt | -236.5 | 50.62 |
| ss_cold | -16.18 | 12.61 |
| ff_hot | -631.8 | 60.05 |

At the seven crossings (ss_hot, ff_hot_low_vdd, ss_cold_low_rc, ff_hot_high_rc, tt_cold_high_vdd, sf_cold_low_rc, fs_hot_high_rc) the figure is -631.8 mV at ff_hot_high_rc and -577.8 mV at fs_hot_high_rc, and +60.1 mV at ss_hot.

The worst is -631.8 mV at ff_hot with -1 Is, against the limit of -50 to 50 mV. Pulled down by the node's own saturation current, the reverse-biased junctions on INN supply at most that current, and PR_fb's regular device at zero gate drive adds little, so INN falls until PR_fb saturates. Pushed up, the forward junctions hold it near 50 to 60 mV.
