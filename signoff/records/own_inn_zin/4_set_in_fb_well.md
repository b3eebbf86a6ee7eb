# own_inn_zin, attempt 4: S_set's INN-side pfet in PR_fb's well

**Circuit.** The circuit of commit 11e7309 with PR_fb's two halves regular (0.42/2) and S_set's INN-side pfet moved into PR_fb's n-well, so that its body is FA, which sits at INN's level, rather than sm (signoff/records/earlier/set_in_fb_well.patch).

**Run.** From the project's root at that commit (with the patch applied), after `make layout model`:

```
signoff sim signoff/clavarn.toml inject_own --corner tt,ss_cold,ff_hot --samples 0 -j 2
```

**Figure.** 0.087 GOhm pushed in and 0.180 GOhm drawn out at ff_hot (met at tt and ss_cold). The circuit also loses dc_inn (-5.16 mV at tt, -17.67 mV at ff_hot) and reset_follow (signoff/records/overload_out_in/3_set_in_fb_well.md).
