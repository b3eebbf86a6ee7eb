# inj_inn_dc, attempt 3: kept circuit

**Circuit.** Today's circuit at commit 15e770e (design/ last changed in 9b3ed7b), simulated from its extracted layout (capacitance only). PR_in is two stacked elements of pfet_01v8_lvt, W/L = 0.42/20, and PR_fb and PR_a2 are one back-to-back pfet_01v8 element each, W/L = 0.42/2. It landed in 9c34aa2 and was drawn afterwards.

**Run.** The sign-off configuration as it stands (gmin 1e-15 S, abstol 1e-16 A, KLU, transient-op fallback off). The bench is benches/inject.sp of commit ccd4cc3, which is unchanged since. From the project's root at 15e770e, after make layout:

```
signoff sim signoff/clavarn.toml inject --corner tt,ss_cold,ff_hot -j 2
```

**Figure.** DC of INN against OUT (mV) from the inject bench on the extracted core, with 148 fA into INN of either sign and no current into the other nodes:

| Corner | -148 fA | +148 fA |
|---|---|---|
| tt | -776 | 224 |
| ss_cold | -816 | 322 |
| ff_hot | -633 | 60.53 |

The worst is -816 mV at ss_cold with -148 fA, against the limit of -5 to 5 mV. Only gmin holds INN, because the one PR_fb element returns 0.6 fA at tt and 66 fA at ff_hot.
