# overload_out_in, attempt 6: PR_fb's lvt OUT half 10 um long

**Circuit.** The circuit of commit dc8b779: attempt 1 with XMF2, PR_fb's lvt half on OUT, 0.42/10 instead of 0.42/2. FA's well grows to 18.1 um2 and 29.7 um (about 69 fA at 70 C).

**Run.** From the project's root at commit dc8b779, after `make layout model`:

```
signoff sim signoff/clavarn.toml overload --corner tt,ss_cold,ff_hot -j 4
signoff sim signoff/clavarn.toml reset --corner tt,ss_cold,ff_hot --samples 0 -j 2
signoff sim signoff/clavarn.toml zin --corner tt,ff_hot --samples 0 -j 2
signoff sim benches/crossings.toml zin --corner ss_hot_high_vdd --samples 0
```

**Figure.** Change of OUT - IN from before a 10 ms step at the source to 8 ms after its end (mV), extracted core:

| Step | tt | ss_cold | ff_hot |
|---|---|---|---|
| -100 mV | 0.447 | 0.001 | 339.8 |
| -45 mV | 0.439 | -0.001 | 209.8 |
| +45 mV | -0.124 | -0.168 | -1.01 |
| +100 mV | -0.391 | -0.391 | -0.75 |

dc_inn reads -0.11 mV at tt and -0.05 mV at ff_hot and reset_follow 0.19, 1.55 and -0.42 mV, but at ss, 1.98 V, 70 C with high passives dc_inn reads -7.32 mV, since the longer lvt half at ss feeds FA's larger well with a larger drop. The kept circuit takes 5 um (attempt 4).
