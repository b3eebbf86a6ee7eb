# Clavarn

Clavarn is a neural recording front-end amplifier for SKY130, delivered as a hard analog IP block for an implantable neural-monitoring chip. It amplifies the electrode signal by 20 dB from 10 Hz to 10 kHz into a 5 pF sampling load. Its input impedance stays above 1 GOhm at 1 kHz at every corner by back-gate current neutralisation (BCN). The n-well of the PMOS input pair is driven from the pair's common source at a gain just above one, so the pair's gate-to-bulk capacitance returns a current that cancels the fixed parasitics on the input. A TEST mode ties that well to the supply, so a production tester can see the full gate capacitance return and screen the neutralisation.

The design is at its first transistor cut. Every block is hand-written SPICE on the kit's devices, and all figures below come from the schematic with estimated wire loads. The drawn core, the Verilog-A model, the planted faults, the tester procedure and the datasheet are not built yet (see signoff/pending).

## Block diagram

```
             electrode (bench)
  source --[rel]--[cel]--+-- IN ---------------------+
                         |                           |
                     [PR_in]-- VREF             MP1 gate (A1 +)
                                                     |
            +----------- A1, two-stage Miller OTA ---------+-- OUT --[cload]
            |     MP1/MP2 in the V_D well, common source VS |
  INN (A1 -)+--[C1 1 pF]-------------------------------------+
            +--[PR_fb]-----------------------------------+
            +--[S_set, settle window]--------------------+
            +--[C2 9 pF]-- VSS

  VS --> A2 (k = 1 + Cb/Ca) --> R_bw --> S_vd --> V_D (well of MP1/MP2, input guard)
                                      VDD --> S_tie --> V_D  (EN low or TEST high)
  IBIAS --> bias mirror --> A1 tail and second stage, A2 tail
  EN, TEST --> timing capacitor, edge detector, Schmitt trigger --> settle window
```

## Ports

| Port | Direction | Function |
|---|---|---|
| IN | input | electrode input, DC set to VREF through PR_in |
| OUT | output | amplified signal into a 5 pF load, DC near VREF |
| VREF | input | 0.6 V reference |
| IBIAS | input | 1 uA bias current, sunk by an NMOS diode |
| EN | input | 1 enables, 0 powers down |
| TEST | input | 1 disconnects V_D and ties the wells to VDD |
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground and substrate |

The subcircuit is `clavarn IN OUT VREF IBIAS EN TEST VDD VSS` in design/clavarn.spice.

## Results

From `signoff run signoff/clavarn.toml` at the three corners of CI (tt at 1.8 V and 27 C, ss_cold at 1.62 V and 0 C with high R and C, ff_hot at 1.98 V and 70 C with low R and C). Every figure comes from the schematic with estimated wire loads, not from an extracted layout.

| Row | Limit | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| \|Zin\| at 1 kHz | at least 1 | 7.49 | 6.86 | 8.51 | GOhm |
| Net input capacitance at 1 kHz | at least 0 | 15.9 | 16.8 | 16.9 | fF |
| \|Zin\|, worst of 30 mismatch samples at tt | at least 0.5 | 7.47 | | | GOhm |
| \|Zin\| at tt (stretch) | at least 5 | 7.49 | | | GOhm |
| Lowest gain, 10 Hz to 10 kHz | at least 19 | 20.01 | 20.01 | 20.01 | dB |
| Highest gain, 10 Hz to 10 kHz | at most 21 | 20.07 | 20.07 | 20.07 | dB |
| THD, 10 mVpp at 1 kHz, transient | at most -40 | -102.8 | -102.5 | -80.3 | dBc |
| Input-referred noise, 10 Hz to 10 kHz | at most 8 | 5.09 | 4.62 | 5.85 | uVrms |
| Supply current, enabled and idle | at most 20 | 16.0 | | | uA |
| TEST input current ratio at 1 kHz | at least 5 | 28.4 | 28.0 | 30.1 | |
| Transient gain at 1 kHz | 19 to 21 | 20.01 | 20.01 | 20.01 | dB |
| A1 phase margin | at least 45 | 79.1 | 84.3 | 73.4 | deg |
| A2 phase margin | at least 45 | 66.7 | 67.1 | 67.7 | deg |
| BCN gain margin, worst of 10 kOhm and 1 MOhm electrode | at least 6 | 12.5 | 13.1 | 11.7 | dB |
| Model against transistors, \|Zin\| | at most 25 | not built | | | % |

Every run sets gmin to 1e-15 S and abstol to 1e-16 A, and a failed operating point voids the run instead of falling back to a transient one. The noise row's total holds the thermal noise of the pseudo-resistors, computed from each element's conductance at the corner (0.80 uVrms at ff_hot), because the kit's model gives a zero-bias element almost none.

The project's own rows hold the settle window between 50 and 100 us after the last EN or TEST edge (56 to 90 us), the DC levels of IN, INN and X within 5 mV (1.1 mV at most), OUT within 20 mV of its later level 1 ms after EN rises (0.19 mV at most), and V_D no more than 0.3 V below VS after EN (2.5 mV at most). The transient rows also hold from the operating point with EN high. With the source behind 1 pF and no DC path, IN is within 4.4 mV of VREF and the gain within 19.66 to 19.93 dB from 1 ms after EN rising and after a TEST pulse, and S_in steps IN by 0.36 mV at most. One pseudo-resistor element has its corner at 0.13 Hz at ff_hot. After a small kick into V_D or X each loop settles with 2.2 % overshoot at most. A fixed current of the 70 C junction leakage into IN, INN or X leaves |Zin| and the gain met, except at ss_cold for IN, and six of those rows are pending. Runs at the crossing corners outside CI are in doc/outside_ci.md.

## Use

The project needs ngspice, the sky130A kit under `$PDK_ROOT` (default /opt/pdk), Python 3 with venv, and `signoff`, the project's sign-off tool. Only the last line of `signoff run`, SIGNOFF PASS, counts as signed off. While a part stands in signoff/pending the verdict is SIGNOFF OPEN.

```
make typical   # every bench at tt, then the results table
make test      # pytest, then signoff run on each configuration in signoff/
```

Both targets set up a Python environment in build/venv first. `make sizing` writes the gm/ID tables under build/gmid and prints the sizing table, `make outside` reruns the benches at the crossing corners and rewrites doc/outside_ci.md, and `make layout` draws the core with gdstk into build/gds/clavarn.gds.

## Repository

| Folder | Contents |
|---|---|
| design/ | one block a file: clavarn (top), clavarn_a1, clavarn_a2, clavarn_fb, clavarn_bias |
| benches/ | ngspice testbenches, the gm/ID sweep, the configuration of the crossing corners |
| layout/ | the gdstk script that draws the core, with its device and wiring primitives |
| clavarn/ | Python measurement (raw reader, tone, THD, gain, admittance, ring-down, worst case, noise shares, junction leakage) and gm/ID sizing |
| signoff/ | the locked limits, the configuration, the pending list |
| tests/ | pytest, with inputs in tests/cases/ |
| doc/ | design review, design failures, runs outside CI |
