# own_inn_gain_low, attempt 1: kept circuit with S_set as a T-switch

**Circuit.** The circuit of commit dc8b779 with the DC sweep's steering: S_set is a T-switch whose INN-side pfet (0.42/0.35, lvt) has its well on the midpoint sm, which XMSETC holds at VREF while the switch is open; PR_fb is XMF1 (pfet_01v8, 0.42/2) on INN and XMF2 (pfet_01v8_lvt, 0.42/10) on OUT on one well at FA; every floating pseudo-resistor well carries its junction to the substrate.

**Run.** From the project's root at that commit (with the patch applied), after `make layout model`:

```
signoff sim signoff/clavarn.toml inject_own --corner tt,ss_cold,ff_hot --samples 0 -j 2
signoff run signoff/clavarn.toml
```

**Figure.** Lowest gain from 10 Hz to 10 kHz with one saturation current of INN's junctions at the corner's own temperature, extracted core: -103.09 dB at ff_hot drawn out (met at tt and ss_cold). Same cause as own_inn_zin, attempt 1.
