# own_x_dc, attempt 2: short elements

**Circuit.** Today's circuit (commit ca1e71d) with the two devices of PR_fb and of PR_a2 shortened from L = 2 um to 0.5 um (signoff/records/earlier/short_elements.patch, which shortens the pr bench's copy too), on the schematic. The aim was more channel current at zero gate drive against the same drain junction.

**Run.** The sign-off configuration of that commit, on the schematic. In a scratch worktree, where PROJECT is a checkout of this project:

```
git worktree add /work/scratch-leak-3 ca1e71d
cd /work/scratch-leak-3
git apply PROJECT/signoff/records/earlier/short_elements.patch
signoff sim signoff/clavarn.toml inject_own --corner tt,ss_cold,ff_hot --schematic -j 2
```

**Figure.** Change of the DC of X against V_D from the operating point without injection (mV), from the inject_own bench on the schematic, with the saturation current of X's junctions at the corner's own temperature into X of either sign:

| Corner | -1 Is | +1 Is |
|---|---|---|
| tt | -89.5 | 47.32 |
| ss_cold | -10.05 | 5.55 |
| ff_hot | -273.9 | 57.66 |

The worst is -273.9 mV at ff_hot with -1 Is, against the limit of -50 to 50 mV. At 70 C a regular element conducts mostly through its own junction, so the shorter channel changed little.
