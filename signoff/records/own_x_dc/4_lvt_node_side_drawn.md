# own_x_dc, attempt 4: lvt on the node side, drawn

**Circuit.** The third attempt drawn and simulated from its extracted layout (capacitance only), applied with signoff/records/earlier/lvt_node_side_drawn.patch to the commit that adds this record. XMR1, the device of PR_a2 whose drain is on X, is pfet_01v8_lvt, XMR2 stays pfet_01v8, and PR_fb is changed alike. The layout, the junction list and the bench copies follow it as in the fourth attempt of own_inn_dc. A variant changed PR_a2 alone (the patch without its PR_fb lines).

**Run.** The sign-off configuration as it stands (gmin 1e-15 S, abstol 1e-16 A, KLU, transient-op fallback off). From the project's root, after applying the patch:

```
make layout
signoff run signoff/clavarn_core.toml --only drawn
signoff sim signoff/clavarn.toml inject_own --corner tt,ss_cold,ff_hot -j 2
signoff sim benches/crossings.toml inject_own --corner ss_hot,ff_hot_low_vdd,ss_cold_low_rc,ff_hot_high_rc,tt_cold_high_vdd,sf_cold_low_rc,fs_hot_high_rc -j 2
signoff sim signoff/clavarn.toml dc_sweep --corner tt,ss_cold,ff_hot --samples 0 -j 2
```

**Figure.** Change of the DC of X against V_D from the operating point without injection (mV), from the inject_own bench on the extracted core, with the saturation current of X's junctions at the corner's own temperature into X of either sign:

| Corner | -1 Is | +1 Is | PR_a2 alone, -1 Is | PR_a2 alone, +1 Is |
|---|---|---|---|---|
| tt | -20.56 | 25.57 | -20.26 | 25.26 |
| ss_cold | -2.25 | 2.90 | -4.03 | 3.81 |
| ff_hot | -25.58 | 31.39 | -25.45 | 31.40 |

At the seven crossings the figure is -25.5 to +31.4 mV (both at ff, 1.98 V, 70 C with high passives), and -25.45 to +31.40 mV with PR_a2 alone, so the row is met everywhere. Both circuits lose rows of the dc_sweep bench that the kept circuit meets at all three corners. With both elements changed, the INN sweep fails its first operating point at tt. With PR_a2 alone, one point of the INN sweep at ff_hot (INN at 0.20 V) returns -0.68 pA with OUT at 0.08 V, between points that return +0.41 uA with OUT at 1.98 V, so the post finds INN at OUT's level three times, and dc_state_in, dc_state_inn and dc_state_x give no value at ff_hot.

**Rerun with the DC sweep started from the operating point.** The same patch with the dc_sweep bench of commit 8953505, which starts each sweep from the closed-loop operating point: `signoff sim signoff/clavarn.toml dc_sweep --corner tt,ss_cold,ff_hot --samples 0 -j 3`. tt and ss_cold then show one crossing on IN, INN and X, and at ff_hot the post refused the INN sweep, which met OUT's level three times at a point with OUT at the wrong rail. That run used the post before it took the level nearest the operating point, and the circuit stays a record.
