# overload_out_in, attempt 4: kept circuit, PR_fb's lvt OUT half 5 um long

**Circuit.** The circuit of commit 2f93ce7: attempt 1 with XMF2, PR_fb's lvt half on OUT, 0.42/5 instead of 0.42/2. FA's well grows to 11.4 um2 and 19.7 um (about 45 fA at 70 C).

**Run.** `signoff run signoff/clavarn.toml --release` at commit 2f93ce7 (the overload bench's rows), and from the project's root at that commit, after `make layout model`:

```
signoff sim benches/crossings.toml zin --corner ss_hot_high_vdd --samples 0
```

**Figure.** Change of OUT - IN from before a 10 ms step at the source to 8 ms after its end (mV), extracted core:

| Step | tt | ss_cold | ff_hot |
|---|---|---|---|
| -100 mV | 2.71 | 0.004 | 659.8 |
| -45 mV | 2.59 | 0.001 | 228.1 |
| +45 mV | -0.02 | -0.16 | -1.01 |
| +100 mV | -0.10 | -0.35 | -0.74 |

The row is met at tt and ss_cold and for positive steps at ff_hot. dc_inn reads -0.06 mV at tt and -0.005 mV at ff_hot, and -3.10 mV at ss, 1.98 V, 70 C with high passives, and reset_follow 0.35, 2.00 and -0.46 mV.

**Why the negative steps at ff_hot stay out of reach.** While a negative input holds OUT at the rail, FA stays near INN, and whatever feeds FA's well current from OUT at the operating point passes its reverse current from FA to OUT, which INN supplies and C1 keeps. For a junction or a channel at zero gate drive that current is about n kT/q times the device's conductance near zero bias, so the DC drop that FA's well current I_w puts between INN and OUT and the charge lost in a step of length T obey drop x (loss / C1) of about n (kT/q) I_w T / C1. At ff_hot that is 40 mV x 30 to 70 fA x 10 ms / 1 pF, 12 to 28 mV2 (FA's well carries about 45 fA here), so both cannot be within 5 mV, the more so since FA's well grows with any device added to it. The regular halves (attempts 2 and 3) keep the overload within 3.3 mV and lose dc_inn and reset_follow, and the lvt half keeps those within 1.6 mV and loses the negative steps at ff_hot. We keep the lvt half, since it holds every row at tt and ss_cold, at 5 um rather than 2 um (attempt 1, 9.7 mV at tt) or 10 um (attempt 6, dc_inn -7.3 mV at ss, 1.98 V, 70 C).
