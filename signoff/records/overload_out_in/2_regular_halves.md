# overload_out_in, attempt 2: PR_fb with two regular halves

**Circuit.** The circuit of commit 11e7309 (attempt 1) with both halves of PR_fb regular pfet_01v8, 0.42/2, on one well at FA, as drawn before the well junctions were modelled (signoff/records/earlier/fb_regular_halves.patch).

**Run.** From the project's root at commit 11e7309 with the patch applied, after `make layout model` and `signoff run signoff/clavarn_core.toml --only drawn` (DRC, LVS and extraction pass):

```
signoff sim signoff/clavarn.toml overload --corner tt,ss_cold,ff_hot -j 4
signoff sim signoff/clavarn.toml reset --corner tt,ss_cold,ff_hot --samples 0 -j 4
signoff sim signoff/clavarn.toml zin --corner tt,ff_hot --samples 0 -j 2
signoff sim signoff/clavarn.toml zin --corner tt -j 8
```

**Figure.** overload_out_in is met at every step and corner, 1.64 mV at worst (ff_hot, -100 mV). The circuit loses rows that the kept circuit meets. FA's well current (29.5 fA at 70 C) reaches FA from OUT only through XMF2's drain junction and regular channel, so INN, which sits at FA, settles below OUT: dc_inn reads -3.15 mV at tt and -15.07 mV at ff_hot (limit 5 mV), dc_inn_mismatch -4.57 mV at worst in the 30 samples at tt, and reset_follow, which starts from that operating point, -2.96, -12.97 and -15.57 mV at tt, ss_cold and ff_hot.
