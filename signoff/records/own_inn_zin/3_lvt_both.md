# own_inn_zin, attempt 3: lvt on both halves of PR_fb

**Circuit.** The circuit of commit 08deff7 with both devices of PR_fb pfet_01v8_lvt (signoff/records/earlier/lvt_fb_both_t_switch.patch).

**Run.** From the project's root at that commit (with the patch applied), after `make layout model`:

```
signoff sim signoff/clavarn.toml inject_own own_conductance overload gain zin --corner tt,ss_cold,ff_hot --samples 0 -j 2
```

**Figure.** own_inn_zin is met, but PR_fb conducts 3.4 nS at zero bias at ff_hot, so the gain at 10 Hz falls to 0.12 dB there and to 19.71 dB at tt (gain_low), and the overload row reads 9.7 and -11.9 mV at tt (signoff/records/own_inn_dc/6_lvt_fb_both_t_switch.md).
