# overload_out_in, attempt 1: PR_fb's OUT half lvt, 2 um long

**Circuit.** The circuit of commit 11e7309. S_set is a T-switch (XMSET, INN to sm with its well on sm; XMSETO from sm to OUT; XMSETC holding sm at VREF while open). Every floating pseudo-resistor well carries its junction to the substrate (design/clavarn_wells.spice). PR_fb is XMF1 (pfet_01v8, 0.42/2) on INN and XMF2 (pfet_01v8_lvt, 0.42/2) on OUT, both with gate and well on the midpoint FA, so that OUT feeds FA's well current (29.5 fA at 70 C) with a drop of a few uV.

**Run.** From the project's root at that commit, after `make layout model`:

```
signoff sim signoff/clavarn.toml overload --corner tt,ss_cold,ff_hot -j 2
signoff sim signoff/clavarn.toml zin --corner tt,ff_hot --samples 0 -j 2
```

**Figure.** Change of OUT - IN from before a 10 ms step at the source to 8 ms after its end (mV), extracted core:

| Step | tt | ss_cold | ff_hot |
|---|---|---|---|
| -100 mV | 9.68 | 0.005 | 720.3 |
| -45 mV | 9.06 | 0.003 | 236.6 |
| +45 mV | -0.02 | -0.15 | -1.01 |
| +100 mV | -0.03 | -0.33 | -0.74 |

The DC rows hold (dc_inn -0.51 mV at tt, -0.02 mV at ff_hot). A negative input drives OUT to the rail while FA stays near INN, and the lvt half, at zero gate drive with 0.5 V across it, passes its off current from FA to OUT (1.06 pA at tt and 259 pA at ff, 70 C, as an element alone), which INN supplies through XMF1 and C1 loses.
