# inj_inn_zin, attempt 3: S_set's INN-side pfet in PR_fb's well

**Circuit.** The circuit of commit 11e7309 with PR_fb's two halves regular (0.42/2) and S_set's INN-side pfet moved into PR_fb's n-well, so that its body is FA, which sits at INN's level, rather than sm (signoff/records/earlier/set_in_fb_well.patch).

**Run.** From the project's root at that commit (with the patch applied), after `make layout model`:

```
signoff sim signoff/clavarn.toml inject --corner tt,ss_cold,ff_hot --samples 0 -j 3
```

**Figure.** 0.051 GOhm at tt with +1.5e-13 A, below 1 GOhm in all 6 cases. The junction on INN now follows FA, which follows INN, so it no longer carries INN's excess current to OUT either.
