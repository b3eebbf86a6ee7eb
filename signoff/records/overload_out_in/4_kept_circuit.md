# overload_out_in, attempt 4: kept circuit, PR_fb's lvt OUT half 10 um long

**Circuit.** The circuit of this record's commit: attempt 1 with XMF2, PR_fb's lvt half on OUT, 0.42/5 instead of 0.42/2. FA's well grows to 11.4 um2 and 19.7 um (about 45 fA at 70 C).

**Run.** From the project's root at commit dc8b779, after `make layout model`:

```
signoff sim signoff/clavarn.toml overload --corner tt,ss_cold,ff_hot -j 4
signoff sim signoff/clavarn.toml reset --corner tt,ss_cold,ff_hot --samples 0 -j 2
signoff sim signoff/clavarn.toml zin --corner tt,ff_hot --samples 0 -j 2
```

**Figure.** Change of OUT - IN from before a 10 ms step at the source to 8 ms after its end (mV), extracted core:

| Step | tt | ss_cold | ff_hot |
|---|---|---|---|
| -100 mV | 0.447 | 0.001 | 339.8 |
| -45 mV | 0.439 | -0.001 | 209.8 |
| +45 mV | -0.124 | -0.168 | -1.01 |
| +100 mV | -0.391 | -0.391 | -0.75 |

The row is met at tt and ss_cold and for positive steps at ff_hot. dc_inn reads -0.11 mV at tt and -0.05 mV at ff_hot, and reset_follow 0.19, 1.55 and -0.42 mV.

**Why the negative steps at ff_hot stay out of reach.** While a negative input holds OUT at the rail, FA stays near INN, and whatever feeds FA's well current from OUT at the operating point passes its reverse current from FA to OUT, which INN supplies and C1 keeps. For a junction or a channel at zero gate drive that current is about n kT/q times the device's conductance near zero bias, so the DC drop that FA's well current I_w puts between INN and OUT and the charge lost in a step of length T obey drop x (loss / C1) of about n (kT/q) I_w T / C1. At ff_hot that is 40 mV x 30 to 70 fA x 10 ms / 1 pF, 12 to 28 mV2, so both cannot be within 5 mV, the more so since FA's well grows with any device added to it. The regular halves (attempts 2 and 3) keep the overload within 3.3 mV and lose dc_inn and reset_follow, and the lvt half keeps those within 1.6 mV and loses the negative steps at ff_hot. We keep the lvt half, since it holds every row at tt and ss_cold.
