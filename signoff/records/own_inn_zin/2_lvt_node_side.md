# own_inn_zin, attempt 2: lvt on PR_fb's node side

**Circuit.** The circuit of commit 08deff7 (S_set a T-switch, before the well junctions were modelled) with XMF1, PR_fb's device on INN, made pfet_01v8_lvt (signoff/records/earlier/lvt_fb_node_side_t_switch.patch).

**Run.** From the project's root at that commit (with the patch applied), after `make layout model`:

```
signoff sim signoff/clavarn.toml inject_own own_conductance --corner tt,ss_cold,ff_hot --samples 0 -j 2
signoff sim signoff/clavarn.toml dc_sweep zin gain noise tran enable_dc overload reset --corner tt,ss_cold,ff_hot --samples 0 -j 2
```

**Figure.** own_inn_zin is met, 4.95 GOhm or more, but the circuit loses the overload row: OUT - IN after a +45 and +100 mV step moves by -9.96 and -12.94 mV at tt and -236.9 and -580.2 mV at ff_hot, since XMF1's lvt channel at zero gate drive carries the overload's charge onto C1 whenever OUT sits above INN (signoff/records/own_inn_dc/5_lvt_fb_node_side_t_switch.md).
