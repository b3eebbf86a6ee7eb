# own_x_dc, attempt 3: lvt on the node side

**Circuit.** Today's circuit (commit ca1e71d) with XMR1, the device of PR_a2 whose drain is on X, made pfet_01v8_lvt, and the other device left regular (signoff/records/earlier/lvt_node_side.patch, on both PR_fb and PR_a2). When X falls, the device next to it is the one at zero gate drive, so the lvt device supplies the current, while the regular one still sets the small-signal conductance. The lvt junction also halves the node's saturation current, so the patch changes the junction list of clavarn.leakage and the deck lines with it (X takes 72 fA at 70 C instead of 148 fA). Simulated on the schematic.

**Run.** The sign-off configuration of that commit, on the schematic. In a scratch worktree, where PROJECT is a checkout of this project:

```
git worktree add /work/scratch-leak-3 ca1e71d
cd /work/scratch-leak-3
git apply PROJECT/signoff/records/earlier/lvt_node_side.patch
signoff sim signoff/clavarn.toml inject_own --corner tt,ss_cold,ff_hot --schematic -j 2
signoff sim benches/crossings.toml inject_own --corner ss_hot,ff_hot_low_vdd,ss_cold_low_rc,ff_hot_high_rc,tt_cold_high_vdd,sf_cold_low_rc,fs_hot_high_rc --schematic -j 2
signoff sim signoff/clavarn.toml zin --corner tt,ss_cold,ff_hot --schematic --samples 0 -j 2
```

**Figure.** Change of the DC of X against V_D from the operating point without injection (mV), from the inject_own bench on the schematic, with the saturation current of X's junctions at the corner's own temperature into X of either sign:

| Corner | -1 Is | +1 Is |
|---|---|---|
| tt | -20.86 | 25.2 |
| ss_cold | -5.3 | 0.52 |
| ff_hot | -25.35 | 31.59 |

At the seven crossings (ss_hot, ff_hot_low_vdd, ss_cold_low_rc, ff_hot_high_rc, tt_cold_high_vdd, sf_cold_low_rc, fs_hot_high_rc) the figure is met, 31.4 mV at worst.

Every figure is within 50 mV, at the three corners and the seven crossings. The circuit still misses: in the zin bench at ss_cold the DC of INN against OUT is -5.38 mV and of X against V_D -6.10 mV (-4.04 and -4.75 mV on today's schematic), against the dc_inn and dc_x rows' 5 mV. Those figures are set by gmin at 0 C, where either element conducts less than gmin. The pr bench, the kick bench, the noise share at the crossings and the layout were not redone for this circuit, and the noise row at the three corners holds (5.85 uVrms at ff_hot).
