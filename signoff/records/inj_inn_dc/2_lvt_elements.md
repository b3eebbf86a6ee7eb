# inj_inn_dc, attempt 2: lvt elements

**Circuit.** The first cut (commit b45042e) with the four devices of PR_in and of PR_a2 made pfet_01v8_lvt, W/L = 0.42/2, PR_fb unchanged, on the schematic. This circuit was tried and dropped without a commit, so the run rebuilds it from signoff/records/earlier/lvt_elements.patch, which changes only the device type of XMI1 to XMI4 and XMR1 to XMR4. The rebuilt circuit gives the figures that the design failures recorded for it (IN within 4 mV at tt, -15 V at ss_cold, 0.61 GOhm at ff_hot).

**Run.** gmin of 1e-15 S, abstol 1e-16 A, transient-op fallback off. The bench is benches/inject.sp of commit ccd4cc3, which is unchanged since. Run in a scratch worktree, where PROJECT is a checkout of this project:

```
git worktree add /work/scratch-leak-2 b45042e
cd /work/scratch-leak-2
git show ccd4cc3:benches/inject.sp > benches/inject.sp
git apply PROJECT/signoff/records/earlier/lvt_elements.patch
cp PROJECT/signoff/records/earlier/lvt_elements.toml signoff/scratch.toml
signoff sim signoff/scratch.toml inject --corner tt,ss_cold,ff_hot -j 2
```

**Figure.** DC of INN against OUT (mV) from the inject bench on the schematic, with 148 fA into INN of either sign and no current into the other nodes:

| Corner | -148 fA | +148 fA |
|---|---|---|
| tt | -776 | 223 |
| ss_cold | -814 | 322 |
| ff_hot | -632 | 64.67 |

The worst is -814 mV at ss_cold with -148 fA, against the limit of -5 to 5 mV. PR_fb was unchanged, so INN moved as in the first cut.
