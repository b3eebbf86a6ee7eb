# inj_inn_zin, attempt 2: lvt on PR_fb's node side

**Circuit.** The circuit of commit 08deff7 (S_set a T-switch, before the well junctions were modelled) with XMF1, PR_fb's device on INN, made pfet_01v8_lvt (signoff/records/earlier/lvt_fb_node_side_t_switch.patch).

**Run.** From the project's root at that commit (with the patch applied), after `make layout model`:

```
signoff sim signoff/clavarn.toml inject --corner tt,ss_cold,ff_hot --samples 0 -j 3
```

**Figure.** 0.056 GOhm at ss_cold with +1.5e-13 A, below 1 GOhm in 4 of the 6 cases. At 0 C the lvt device returns fA at most, so the fixed current still drives OUT to a rail; at the corners' own temperatures this variant meets the own-leakage rows but loses the overload row (signoff/records/own_inn_dc/5_lvt_fb_node_side_t_switch.md).
