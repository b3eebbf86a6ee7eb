# inj_inn_zin, attempt 1: kept circuit with S_set as a T-switch

**Circuit.** The circuit of commit dc8b779 with the DC sweep's steering: S_set is a T-switch whose INN-side pfet (0.42/0.35, lvt) has its well on the midpoint sm, which XMSETC holds at VREF while the switch is open; PR_fb is XMF1 (pfet_01v8, 0.42/2) on INN and XMF2 (pfet_01v8_lvt, 0.42/10) on OUT on one well at FA; every floating pseudo-resistor well carries its junction to the substrate.

**Run.** From the project's root at that commit (with the patch applied), after `make layout model`:

```
signoff sim signoff/clavarn.toml inject --corner tt,ss_cold,ff_hot --samples 0 -j 3
signoff run signoff/clavarn.toml
```

**Figure.** |Zin| at 1 kHz with a fixed 1.5e-13 A into or out of INN, extracted core: 0.056 GOhm at ss_cold with +1.5e-13 A, below 1 GOhm in 4 of the 6 cases (signoff run at commit dc8b779 with the steered DC sweep). Before S_set became a T-switch its drain on INN sat in a well on OUT, and that junction carried INN's excess current to OUT once INN moved a few tens of mV from OUT. The same junction is what a negative overload forward-biased (the overload bench), so no switch junction on INN may sit on OUT again, and PR_fb alone returns INN's current, which it does only up to its off current at zero gate drive.
