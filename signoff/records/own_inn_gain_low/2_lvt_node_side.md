# own_inn_gain_low, attempt 2: lvt on PR_fb's node side

**Circuit.** The circuit of commit 08deff7 (S_set a T-switch, before the well junctions were modelled) with XMF1, PR_fb's device on INN, made pfet_01v8_lvt (signoff/records/earlier/lvt_fb_node_side_t_switch.patch).

**Run.** From the project's root at that commit (with the patch applied), after `make layout model`:

```
signoff sim signoff/clavarn.toml inject_own own_conductance --corner tt,ss_cold,ff_hot --samples 0 -j 2
signoff sim signoff/clavarn.toml overload --corner tt,ss_cold,ff_hot --samples 0 -j 2
```

**Figure.** own_inn_gain_low is met, 19.965 dB or more, but the overload row is lost (-12.94 mV at tt, -580.2 mV at ff_hot for +100 mV), as in own_inn_zin, attempt 2.
