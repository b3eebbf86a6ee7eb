# inj_x_well, attempt 2: lvt elements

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

**Figure.** V_D - VS at the operating point (V) from the inject bench on the schematic, with 148 fA into X of either sign and no current into the other nodes:

| Corner | -148 fA | +148 fA |
|---|---|---|
| tt | 0.0184 | -0.0168 |
| ss_cold | 0.2034 | -0.3204 |
| ff_hot | 0.0030 | 0.0028 |

The worst is -0.3204 V at ss_cold with +148 fA, against the limit of at least -0.3 V. The lvt PR_a2 held X within 18 mV at tt and 0.09 mV at ff_hot, but not at ss_cold, and its 1.7 nS on Ca put A2's DC corner near 135 Hz at ff_hot.
