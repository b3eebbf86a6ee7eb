# overload_out_in, attempt 3: regular PR_fb with S_set's INN device in FA's well

**Circuit.** Attempt 2, with XMSET moved into the gain network and drawn inside PR_fb's n-well, so that its body is FA rather than sm, which S_set holds at VREF while open and which A1's offset moves INN away from. Only sm and SETB cross to the bias block. FA's well grows to 8.62 um2 and 15.5 um, 35.4 fA at 70 C (signoff/records/earlier/set_in_fb_well.patch, on commit 11e7309).

**Run.** From the project's root with the patch applied, after `make layout model` and `signoff run signoff/clavarn_core.toml --only drawn` (DRC, LVS and extraction pass):

```
signoff sim signoff/clavarn.toml overload zin enable_dc inject_own reset own_conductance --corner tt,ss_cold,ff_hot --samples 0 -j 2
signoff sim signoff/clavarn.toml zin enable_dc --corner tt -j 2
```

**Figure.** overload_out_in is met at every step and corner (-3.25 mV at worst, ff_hot, +100 mV). The circuit loses rows that the kept circuit meets: dc_inn -5.16 mV at tt and -17.67 mV at ff_hot, dc_inn_mismatch to -5.55 mV (11 of 30 samples beyond 5 mV), reset_follow -5.78, -5.98 and -16.83 mV at tt, ss_cold and ff_hot, and own_g_inn 9.71 fS at tt against 10 fS. At ff_hot OUT sits 17.9 mV above INN and FA, and XMF2's drain junction, forward-biased by that drop, carries 35.9 fA of FA's well current while its regular channel carries 0.38 fA.
