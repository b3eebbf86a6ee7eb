# own_inn_dc, attempt 4: lvt on the node side, drawn

**Circuit.** The third attempt drawn and simulated from its extracted layout (capacitance only), applied with signoff/records/earlier/lvt_node_side_drawn.patch to the commit that adds this record. XMF1, the device of PR_fb whose drain is on INN, is pfet_01v8_lvt, XMF2 stays pfet_01v8, and PR_a2 is changed alike. The layout draws lvtn over the lvt device alone, 0.18 um beyond its gate (lvtn.4b) and 0.42 um short of the regular gate (lvtn.3b), so the midpoint strip of each element is 0.6 um long instead of 0.28 um, and the schematic takes the drawn as and ps (0.126 um2 and 1.02 um a device). The patch also changes the junction list of clavarn.leakage and the deck lines with it, and the copies of the element in the pr and noise benches.

**Run.** The sign-off configuration as it stands (gmin 1e-15 S, abstol 1e-16 A, KLU, transient-op fallback off). From the project's root, after applying the patch:

```
make layout
signoff run signoff/clavarn_core.toml --only drawn
signoff sim signoff/clavarn.toml inject_own --corner tt,ss_cold,ff_hot -j 2
signoff sim benches/crossings.toml inject_own --corner ss_hot,ff_hot_low_vdd,ss_cold_low_rc,ff_hot_high_rc,tt_cold_high_vdd,sf_cold_low_rc,fs_hot_high_rc -j 2
signoff sim signoff/clavarn.toml dc_sweep --corner tt,ss_cold,ff_hot --samples 0 -j 2
```

**Figure.** DRC, LVS and extraction pass. Change of the DC of INN against OUT from the operating point without injection (mV), from the inject_own bench on the extracted core, with the saturation current of INN's junctions at the corner's own temperature into INN of either sign:

| Corner | -1 Is | +1 Is |
|---|---|---|
| tt | -21.14 | 25.13 |
| ss_cold | -6.65 | 3.74 |
| ff_hot | -25.46 | 31.40 |

At the seven crossings the figure is -27.1 to +31.8 mV (both at ss_hot), so the row is met everywhere. The circuit still loses rows that the kept circuit meets. In the dc_sweep bench at tt the first point of the INN sweep (INN forced to VREF through 1 kOhm, A1's loop open) fails its operating point on the extracted core and on the schematic, so dc_state_in, dc_state_inn and dc_state_x give no value at tt, where the kept circuit gives one crossing on each node at all three corners. With XMR1 changed alone the sweep converges at tt but fails at ff_hot (see the fourth attempt of own_x_dc). Every other row of the benches run at the three corners (inject_own, enable_dc, zin, pr, gain, noise, kick, window, tran, tran_on, capsource, reset, tester, psrr, idd, mirrors and the loops) held, and the inject bench's pending rows missed as before.

**Rerun with the DC sweep started from the operating point.** The same patch with the dc_sweep bench of commit 8953505, which starts each sweep from the closed-loop operating point: `signoff sim signoff/clavarn.toml dc_sweep --corner tt,ss_cold,ff_hot --samples 0 -j 3`. tt and ss_cold then show one crossing on IN, INN and X, and at ff_hot the post refused the INN sweep, which met OUT's level three times at a point with OUT at the wrong rail. That run used the post before it took the level nearest the operating point, and the circuit stays a record.
