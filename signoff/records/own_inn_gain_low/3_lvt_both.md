# own_inn_gain_low, attempt 3: lvt on both halves of PR_fb

**Circuit.** The circuit of commit 08deff7 with both devices of PR_fb pfet_01v8_lvt (signoff/records/earlier/lvt_fb_both_t_switch.patch).

**Run.** From the project's root at that commit (with the patch applied), after `make layout model`:

```
signoff sim signoff/clavarn.toml inject_own gain --corner tt,ss_cold,ff_hot --samples 0 -j 2
```

**Figure.** The gain at 10 Hz falls to 0.12 dB at ff_hot and 19.71 dB at tt even without injection, so own_inn_gain_low and gain_low both miss.
