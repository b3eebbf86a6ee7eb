# inj_in_gain_low, attempt 1: first cut

**Circuit.** The first cut with S_in, commit b45042e, on its schematic with the estimated wire loads. PR_in, PR_fb and PR_a2 are each two stacked back-to-back elements of pfet_01v8, W/L = 0.42/2.

**Run.** gmin of 1e-14 S (the lowest at which the first cut converged at the three corners), abstol 1e-16 A, transient-op fallback off. The bench is benches/inject.sp of commit ccd4cc3, which is unchanged since. Run in a scratch worktree, where PROJECT is a checkout of this project:

```
git worktree add /work/scratch-leak-1 b45042e
cd /work/scratch-leak-1
git show ccd4cc3:benches/inject.sp > benches/inject.sp
cp PROJECT/signoff/records/earlier/first_cut.toml signoff/scratch.toml
signoff sim signoff/scratch.toml inject --corner tt,ss_cold,ff_hot -j 2
```

**Figure.** lowest gain from 10 Hz to 10 kHz (dB) from the inject bench on the schematic, with 34 fA into IN of either sign and no current into the other nodes:

| Corner | -34 fA | +34 fA |
|---|---|---|
| tt | -91.82 | 20.01 |
| ss_cold | -84.68 | 20.21 |
| ff_hot | 20.01 | 20.01 |

The worst is -91.82 dB at tt with -34 fA, against the limit of at least 19 dB. IN ran to -2.3 V at tt and -2.4 V at ss_cold with -34 fA, since the regular PR_in returns far less than 34 fA there.
