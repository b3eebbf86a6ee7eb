# inj_inn_gain_low, attempt 2: lvt on PR_fb's node side

**Circuit.** The circuit of commit 08deff7 (S_set a T-switch, before the well junctions were modelled) with XMF1, PR_fb's device on INN, made pfet_01v8_lvt (signoff/records/earlier/lvt_fb_node_side_t_switch.patch).

**Run.** From the project's root at that commit (with the patch applied), after `make layout model`:

```
signoff sim signoff/clavarn.toml inject --corner tt,ss_cold,ff_hot --samples 0 -j 3
```

**Figure.** -188.30 dB at ss_cold with -1.5e-13 A, below 19 dB in 8 of the 12 values, as in attempt 1.
