# inj_in_gain_low, attempt 3: kept circuit

**Circuit.** Today's circuit at commit 15e770e (design/ last changed in 9b3ed7b), simulated from its extracted layout (capacitance only). PR_in is two stacked elements of pfet_01v8_lvt, W/L = 0.42/20, and PR_fb and PR_a2 are one back-to-back pfet_01v8 element each, W/L = 0.42/2. It landed in 9c34aa2 and was drawn afterwards.

**Run.** The sign-off configuration as it stands (gmin 1e-15 S, abstol 1e-16 A, KLU, transient-op fallback off). The bench is benches/inject.sp of commit ccd4cc3, which is unchanged since. From the project's root at 15e770e, after make layout:

```
signoff sim signoff/clavarn.toml inject --corner tt,ss_cold,ff_hot -j 2
```

**Figure.** lowest gain from 10 Hz to 10 kHz (dB) from the inject bench on the extracted core, with 34 fA into IN of either sign and no current into the other nodes:

| Corner | -34 fA | +34 fA |
|---|---|---|
| tt | 19.96 | 19.96 |
| ss_cold | -68.01 | 20.13 |
| ff_hot | 19.96 | 19.96 |

The worst is -68.01 dB at ss_cold with -34 fA, against the limit of at least 19 dB. IN moved by 52 mV at tt and 0.26 mV at ff_hot, and ran to -22.5 V at ss_cold, where PR_in returns 0.3 fA at most.
