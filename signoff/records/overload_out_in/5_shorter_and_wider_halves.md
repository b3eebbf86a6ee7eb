# overload_out_in, attempt 5: shorter or wider regular halves of PR_fb

**Circuit.** Attempt 2 (two regular halves, which meet the overload row) with both halves of W/L 0.42/1 (signoff/records/earlier/fb_short_halves.patch, FA's well 4.29 um2 and 9.08 um) or 1/2 (signoff/records/earlier/fb_wide_halves.patch, 9.98 um2 and 14.24 um), both on commit 11e7309, to raise the OUT half's conductance against FA's well current.

**Run.** From the project's root with either patch applied, after `make layout model` and `signoff run signoff/clavarn_core.toml --only drawn` (DRC, LVS and extraction pass):

```
signoff sim signoff/clavarn.toml zin --corner ff_hot,tt --samples 0 -j 2
signoff sim signoff/clavarn.toml overload --corner ff_hot,tt -j 2
signoff sim signoff/clavarn.toml inject_own --corner ff_hot -j 2
```

**Figure.** dc_inn (mV) against the limit of 5 mV, and the worst overload row (mV):

| Halves | dc_inn, tt | dc_inn, ff_hot | overload_out_in, ff_hot |
|---|---|---|---|
| 0.42/2 (attempt 2) | -3.15 | -15.07 | 1.64 |
| 0.42/1 | -2.59 | -10.61 | 1.59 |
| 1/2 | -3.79 | -12.24 | -2.24 |

Neither meets dc_inn at ff_hot. A regular pfet's current at zero gate drive at 70 C hardly grows with W or with a shorter L, so FA's well current comes through XMF2's drain junction, whose current scales with the junction and not with the channel, while the well grows with the device. The wide halves also leave own_inn_zin at 0.30 GOhm at ff_hot.
