# toptrimthermometer

A trimmed temperature-sensor macro for a wearable health-patch chip on SKY130. It reports skin and ambient temperature from 0 to 70 C as a digital code, within 2.0 C after a two-point production trim, from a 1.8 V rail at about 10 uA.

Two substrate PNPs of equal emitter area run at a 1:8 current ratio. A first-order incremental delta-sigma converter balances charge from VBE against alpha times dVBE (alpha = 12, a capacitor ratio), so the fraction of ones in a conversion is

    mu = alpha dVBE / (VBE + alpha dVBE),    T = A mu + B

where A and B come from the production trim. The PNPs' unit current is set by a 6-bit PMOS array whose word shifts VBE by (kT/q) ln(I/Inom). That shift is PTAT, like the VBE error of a part's saturation-current spread, so one word corrects a part at every temperature.

```
 CLK ─► phases ─► PH1 PH1D PH2 PH2D CMP ───────────────────────┐
                                                                ▼
 bias ─► IREF ─► core (PNP pair, 6-bit array) ─► VEA VEB ─► integrator ◄─► ota
   │                ▲ TRIM[5:0]                                 │ OUT
   └─► VBN, VCM     │ pins                                      ▼
                                 RST ─► comparator (StrongARM, SR latch) ─► BS
                                                                │
 control (SystemVerilog): LENGTH, RST, ones counter ─► CODE[13:0], DONE
```

| cell | file | contents |
|---|---|---|
| bias | cells/bias.spice | beta multiplier in weak inversion with a res_high_po resistor, cascoded mirrors, start-up, VCM buffer |
| core | cells/core.spice | QA and QB (pnp_05v5, equal area, each split in two), nine cascoded unit sources, 6-bit trim array with temperature-shaped steps; typed out by cells/core_gen.py and drawn by layout/core.py |
| ota | cells/ota.spice | two-stage Miller OTA with nulling resistor, PMOS input pair at 0.3 V, chopped by CHOP |
| integrator | cells/integrator.spice | MIM units (Cu, 12 Cu, Cint = 8 Cu) on one shared right plate, NMOS bottom-plate switches steered by BS, reset switch, drivers |
| comparator | cells/comparator.spice | StrongARM with PMOS inputs, SR latch preset by RST |
| phases | cells/phases.spice | clock buffer, non-overlapping phases and their delayed copies, comparator clock |
| sensor | cells/sensor.spice | the top level, which joins the cells and holds only wire-load estimates |
| driver | cells/driver.spice | a standard-cell-like buffer, used by the benches between the logic and the RST and CHOP lines |
| control | rtl/control.sv | length select, reset cycle, CHOP at N/2, ones counter, CODE and DONE |

Every MOS device is sized by the project's gm/ID tool (gmid/), from the target written beside it. The core's netlist is typed out by cells/core_gen.py and then sized by the same tool.

Beside the circuit sit the parts that make it a product:

| part | files | contents |
|---|---|---|
| model | model/, benches/model_bench.py | the core's VBE(T, I) and dVBE, the array's current per word, the integrator's charge error against temperature and supply, the chopped incremental loop and its code noise from .noise, all fitted to block simulations of the same part at the same corner |
| production trim | trim/ | two reads at 25 and 60 C, the array word, A and B from production's table of the array (trim/steps_tt.csv, typed out by trim/characterize.py) |
| agreement | benches/agreement.py | the core's DC ratio, a 128-cycle conversion and its mu_eff on transistors against a model fitted away from the corner's temperature |
| counter bench | benches/control_tb.sv | self-checking RTL bench around a reference of the counter, with the reset test |
| flow | flow/ | the counter through the kit's stock OpenROAD flow, timed at slow and fast Liberty with a 5% derate, and its power at 1 MHz |

## Results

The figures below come from `make test` in the CI run of 2026-12-26 on a fresh clone of commit 9a988ba with an empty HOME: SIGNOFF PASS for the drawn core (signoff/core.toml, with its planted layout fault caught by LVS) and SIGNOFF OPEN for the macro (signoff/thermometer.toml, every failure listed in signoff/pending, the planted Miller-capacitor fault caught), in 1420 s on 8 cores. The core is the extracted layout in every bench that holds it, and the other cells are schematics. Ranges are over 8 fixed mismatch seeds, nominal figures stand alone. No figure comes from the model, which is not built yet.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| function: code less 128 mu, counts | -2 to 2 | -0.043 | -0.330 | -0.168 | met |
| supply_current: average over 128 cycles, uA | at most 20 | 8.56 | | | met |
| macro_current_word63: analog loop at word 63 with the counter's estimate, uA | at most 20 | 15.34 | | | met |
| ota_stability: worst phase margin, both chop states, deg | at least 60 | 70.0, 62.4 to 71.0 | 72.6, 61.4 to 72.4 | 67.3, 60.9 to 69.8 | met |
| bias_startup, us | at most 20 | 4.03, 3.90 to 4.42 | 4.50, 4.35 to 4.84 | 3.51, 3.39 to 3.81 | met |
| trim_down: reading shift, word 32 to 0, C | at least 5 | 5.70, 5.67 to 5.81 | 5.55, 5.49 to 5.63 | 6.28, 6.25 to 6.42 | met |
| trim_up: reading shift, word 32 to 63, C | at least 5 | 5.49, 5.44 to 5.72 | 5.28, 5.20 to 5.53 | 6.10, 6.04 to 6.32 | met |
| trim_step: largest step between adjacent words, C | at most 0.25 | 0.200, 0.213 to 0.252 | 0.202, 0.214 to 0.247 | 0.214, 0.236 to 0.276 | 1 and 3 seeds missed at tt and fast_hot |
| supply_sensitivity: core ratio against supply, C/V | at most 0.5 | 0.052 | 0.106 | 0.061 | met |
| charge_error: chopped mean against the core's DC ratio, C | -1 to 1 | -1.92 to 0.41 | -2.07 to -0.06 | -1.79 to 0.67 | missed |
| chop_residue: spread of the chopped mean, counts at 8192 cycles | at most 0.2 | 9.63 | 8.62 | 10.10 | missed |
| emitter_settling: emitter error at word 0, uV | at most 10 | 19.5 | 36.6 | 6.2 | missed at tt and slow_cold |
| preset_first_decision: first decision after reset | 1 | 1 (4 seeds) | 1 (4 seeds) | 1 (4 seeds) | met |
| trimmed_error, trimmed_error_mismatch, code_noise | model rows | | | | not built (model) |
| ratio_agreement, code_agreement | agreement rows | | | | not built (agreement bench) |
| logic_bench, logic_reset, flow_* | logic rows | | | | not built (RTL bench, flow) |

The core's own configuration reads an area of 22037 um2 and passes DRC in KLayout and Magic and LVS in netgen. Its trim array (attempt 4) has 33 fixed and 126 switched devices, and the extracted core 298 devices, against 676 before, which brought CI under 30 minutes. doc/datasheet.md has the other figures of the same run and the conversions at the end words, doc/crossings.md the crossed corners, and doc/failures.md each recorded attempt.

## Two commands

On a fresh machine of the project's kind (Debian with ngspice 45, Icarus Verilog 13, the sky130A kit under PDK_ROOT and the signoff command):

    make conversion     # a 128-cycle conversion at tt: prints CODE and the reading
    make test           # unit tests, the size check and signoff run on every configuration

Both install what they need first (scripts/setup: Debian and PyPI packages) and build the gm/ID tables and the counter from source. A conversion took about 22 minutes in the CI run above, with every core busy at first.

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is in the list of open items, signoff/pending, which CI prints after every run.

## Repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a file |
| benches/ | ngspice testbenches (conversion, charge, core, ota, bias, settling, preset), the model and agreement benches, the counter's RTL bench and a short loop check |
| rtl/ | the counter in SystemVerilog |
| layout/ | the core's layout script and its picture |
| gmid/ | the gm/ID tool: sweeps, tables, sizing and design curves |
| model/ | the Python model and its block simulations |
| trim/ | the production trim procedure and production's table of the array |
| flow/ | the counter's OpenROAD flow script, configuration, constraints and figure script |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | unit tests of the tool and of the benches' measurements, planted faults |
| doc/ | datasheet, production trim, design review, design failures |

## Documents

- doc/datasheet.md: pins, operation and measured figures
- doc/production_trim.md: the trim procedure and its error budget
- doc/design_review.rst: the review cases and what covers each
- doc/failures.md: every design failure met, with cause and fix
- doc/crossings.md: each block's shortest bench at the crossed corners
