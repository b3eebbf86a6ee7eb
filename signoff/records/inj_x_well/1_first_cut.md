# inj_x_well, attempt 1: first cut

**Circuit.** The first cut with S_in, commit b45042e, on its schematic with the estimated wire loads. PR_in, PR_fb and PR_a2 are each two stacked back-to-back elements of pfet_01v8, W/L = 0.42/2.

**Run.** gmin of 1e-14 S (the lowest at which the first cut converged at the three corners), abstol 1e-16 A, transient-op fallback off. The bench is benches/inject.sp of commit ccd4cc3, which is unchanged since. Run in a scratch worktree, where PROJECT is a checkout of this project:

```
git worktree add /work/scratch-leak-1 b45042e
cd /work/scratch-leak-1
git show ccd4cc3:benches/inject.sp > benches/inject.sp
cp PROJECT/signoff/records/earlier/first_cut.toml signoff/scratch.toml
signoff sim signoff/scratch.toml inject --corner tt,ss_cold,ff_hot -j 2
```

**Figure.** V_D - VS at the operating point (V) from the inject bench on the schematic, with 148 fA into X of either sign and no current into the other nodes:

| Corner | -148 fA | +148 fA |
|---|---|---|
| tt | 0.2754 | -0.2205 |
| ss_cold | 0.2049 | -0.3203 |
| ff_hot | 0.2853 | -0.0612 |

The worst is -0.3203 V at ss_cold with +148 fA, against the limit of at least -0.3 V. Only gmin holds X, because PR_a2 returns 0.6 fA at tt and 66 fA at ff_hot. +148 fA at ss_cold lifts X until A2 takes V_D 0.32 V below VS.
