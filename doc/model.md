# Behavioural model

model/clavarn.va is a continuous-time Verilog-A model of the amplifier, compiled by OpenVAF (`make model` writes build/model/clavarn.osdi). Its pins are `clavarn_model IN OUT VREF EN TEST VDD VSS`, the core's less IBIAS. It holds the closed-loop gain with its low and high poles, the input admittance from its own BCN equation, a cubic term with the output swing, input-referred white and flicker noise, the settle window after EN, and the supply current. We use it for records too long for CI (the dynamic-range sweep and seconds of baseline settling) and to check that the input admittance is understood, not merely simulated.

## Equations

The input current is the sum over the nets that IN couples to, each weighted by how far that net follows IN:

    I(IN) = s [C_fixed V + C_well (V - V_D) + C_source (V - V_S) + C_inn (V - V_OUT/G) + C_out (V - V_OUT)] + G_in V

    V_S = t V / (1 + s/w_source)
    V_D = k V_S / (1 + s/w_a2) / (1 + s/w_well)      (EN high, TEST low; 0 otherwise)

where V is IN - VREF. With TEST high the well carries no signal, so C_well returns whole. The gain path is

    H(s) = (1 + s G/w_low) / (1 + s/w_low) / (1 + s/w_high)

which is unity at DC, as the gain network with PR_fb across C1 is. OUT - VREF is y + c y^3, bent smoothly into levels swing_low above VSS and swing_high below VDD. The input-referred noise is white plus flicker (S = white + flicker/f) at the input of the gain path. While EN is low and for the window after it rises, OUT is held at VREF and IN is shorted to VREF, and at the window end OUT steps by step_window and then settles with the low pole.

## Parameters

The model bench (`benches/model/`, run by `python3 -m clavarn.model_bench` as the command bench `model` of signoff/clavarn.toml) fits every parameter from block runs of the extracted core at the corner. It never reads the zin bench's figure.

| Parameter | Block run on the extracted core |
|---|---|
| t, w_source | VS/IN at 1 kHz in an .ac run, as one pole |
| k, w_a2 | AOUT/VS at 1 kHz in the same run, as one pole |
| w_well | VD/AOUT at 1 kHz, as one pole (R_bw with C_BW, the well and the guard) |
| C_well, C_source, C_inn, C_out, C_fixed | the extracted wiring from IN to each net, plus the capacitance that each device with a terminal on IN (MP1, S_in) gives to each of its other nets, from copies of those devices at the core's operating point with one net driven at a time |
| G_in, part of C_fixed | PR_in copied from the core with the wiring of its inner nets, its conductance at 1 mHz and its capacitance at 1 kHz |
| w_low | one PR_fb element copied from the core, on 1 pF (C1), at 1 mHz |
| G, w_high | OUT/IN from 100 Hz to 10 MHz |
| c | THD of OUT for a 100 mVpp input at 1 kHz, in a transient from the operating point with EN high |
| swing_low, swing_high | OUT's extremes with a 300 mVpp input |
| white, flicker | a fit of the .noise input-referred density from 10 Hz to 10 kHz |
| window, step_window | SETB and OUT in a transient with EN rising |

The nets are grouped by name: VD, VDR and AOUT follow the well drive, VS and X the pair's source, and every other net counts as held. MP1's gate-to-drain capacitance therefore counts as held, although its drain (the first-stage output) moves by about -0.05 of IN, and so adds about 0.7 fF that the model leaves out.

## Agreement with the transistors

From the model bench in `signoff run signoff/clavarn.toml` at commit 4673584 (the bench that `make model-parameters` runs alone), model against the extracted core:

| Corner | \|Zin\| model (GOhm) | \|Zin\| extracted (GOhm) | Error (%) | C_net model (fF) | C_net extracted (fF) | G model (nS) | G extracted (nS) |
|---|---|---|---|---|---|---|---|
| tt | 5.75 | 5.70 | 0.8 | 23.2 | 23.6 | -0.095 | -0.094 |
| ss_cold | 5.38 | 5.25 | 2.5 | 24.1 | 24.9 | -0.108 | -0.108 |
| ff_hot | 3.37 | 3.26 | 3.4 | 46.7 | 45.5 | 0.044 | 0.111 |

The row model_zin_agreement allows 25 %. The fitted parameters at tt are k = 1.0076, a well pole of 96 kHz, C_well = 617 fF, C_source = 459 fF and C_fixed = 24 fF. The model's TEST current ratio is 23.2 / 22.4 / 13.5 (the transistors give 21.9 / 21.9 / 12.3), because it keeps the normal-mode gate capacitances with TEST high. Its noise is 5.11 / 4.64 / 5.81 uVrms, the kit's .noise total without the pseudo-resistor share that the noise row adds. At ff_hot the model's conductance is less than half the extracted core's, since PR_in's channels now load IN against their bodies on VREF, which the model's PR_in admittance does not hold, and |Zin| still agrees within 3.4 %.

Two earlier fits were worse, and both are in doc/failures.md. With the well pole taken where VD/AOUT is 3 dB down (65 kHz at tt) and PR_in as a plain conductance, the error was 4.2 / 5.6 / 19.3 %. PR_in's admittance at 1 kHz brought ff_hot to 0.1 %, since PR_in's inner nets follow IN through its channels at 70 C, and the well pole from VD/AOUT's phase at 1 kHz brought tt and ss_cold to about 2 %, since VD/AOUT falls faster than one pole above 100 kHz.

## The model under a planted fault

The fault cb_length (tests/faults/cb_length.patch) types Cb as 2 x 20 um instead of 2 x 2 um. Under it, `signoff sim signoff/clavarn.toml model` on the patched copy gives the following (model figures, extracted core of the patched layout):

| Corner | k | C_net model (fF) | C_net extracted (fF) | \|Zin\| model (GOhm) | \|Zin\| extracted (GOhm) |
|---|---|---|---|---|---|
| tt | 1.0459 (from 1.0077) | -12.2 | -11.5 | 7.55 | 7.74 |
| ss_cold | 1.0459 (from 1.0063) | -12.6 | -11.9 | 6.86 | 6.96 |
| ff_hot | 1.0461 (from 1.0092) | -2.5 | -2.9 | 27.5 | 22.6 |

k rises by 3.8 %, which is the 76 fF added to Cb over Ca's 2 pF, and the model follows the transistors into negative net capacitance. |Zin| rises, so the row cin_net_1k catches the fault, not zin_1k.

## Model targets

`make dynamic-range` and `make settling` run the model alone with the fitted parameters and write doc/dynamic_range.md and doc/settling.md, failed corners included, with the curves' data in build/model/ for the datasheet.
