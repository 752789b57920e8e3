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
| core | cells/core.spice | QA and QB (pnp_05v5, equal area), nine cascoded 0.4 uA unit sources, complementary 6-bit trim array |
| ota | cells/ota.spice | two-stage Miller OTA with nulling resistor, PMOS input pair at 0.3 V |
| integrator | cells/integrator.spice | MIM units (Cu, 12 Cu, Cint = 8 Cu), NMOS bottom-plate switches steered by BS, reset switch, drivers |
| comparator | cells/comparator.spice | StrongARM with PMOS inputs, SR latch preset by RST |
| phases | cells/phases.spice | clock buffer, non-overlapping phases and their delayed copies, comparator clock |
| sensor | cells/sensor.spice | the top level, which joins the cells and holds only wire-load estimates |
| driver | cells/driver.spice | a standard-cell-like buffer, used by the benches between the logic and the RST line |
| control | rtl/control.sv | length select, reset cycle, ones counter, CODE and DONE |

Every MOS device is sized by the project's gm/ID tool (gmid/), from the target written beside it. The core's netlist is typed out by cells/core_gen.py and then sized by the same tool.

## Results

All figures below come from the schematic (the transistor netlists of cells/ with estimated wire loads), from `signoff run signoff/thermometer.toml` in the CI run of 2026-12-25 on a fresh clone of commit e91426c (SIGNOFF OPEN, 8 of 21 rows met, the planted fault caught, 479 s wall time). An earlier CI run that day, at commit f5cdb4d (637 s), gave the same figures. Nothing is drawn or extracted yet, and the model is not built, so no figure comes from either.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| function_typical: code less 128 mu, counts | -2 to 2 | 0.085 | | | met |
| function: the same at every corner, counts | -2 to 2 | 0.085 | -0.364 | 0.256 | met |
| supply_current: average over 128 cycles, uA | at most 20 | 8.72 | | | met |
| ota_stability: worst phase margin, deg | at least 60 | 79.5 | 81.3 | 76.0 | met |
| bias_startup: worse of a 1 us and a 100 us ramp, us | at most 20 | 2.45 | 2.83 | 2.07 | met |
| trim_down: reading shift, word 32 to 0, C | at least 5 | 6.73 | 5.71 | 8.58 | met |
| trim_up: reading shift, word 32 to 63, C | at least 5 | 6.19 | 5.13 | 7.93 | met |
| trim_step: largest step between adjacent words, C | at most 0.25 | 0.2500 | 0.213 | 0.318 | missed at fast_hot |
| supply_sensitivity: core ratio against supply, C/V | at most 0.5 | 0.052 | 0.052 | 0.059 | met |
| trimmed_error, trimmed_error_mismatch, code_noise | model rows | | | | not built (model) |
| ratio_agreement, code_agreement | agreement rows | | | | not built (agreement bench) |
| logic_bench, logic_reset, flow_* | logic rows | | | | not built (RTL bench, flow) |

The trim rows are specified on the extracted core and run on the schematic until the core is drawn. Every row not met, and every part not built yet, is in signoff/pending with its reason; doc/datasheet.md has the other figures of the same run.

## Two commands

On a fresh machine of the project's kind (Debian with ngspice 45, Icarus Verilog 13, the sky130A kit under PDK_ROOT and the signoff command):

    make conversion     # a 128-cycle conversion at tt: prints CODE and the reading
    make test           # unit tests, the size check and signoff run on every configuration

Both install what they need first (scripts/setup: Debian and PyPI packages) and build the gm/ID tables and the counter from source. `make conversion` takes about 9 minutes.

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is in the list of open items, signoff/pending, which CI prints after every run.

## Repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a file |
| benches/ | ngspice testbenches (conversion, core, ota, bias) and a short loop check |
| rtl/ | the counter in SystemVerilog |
| gmid/ | the gm/ID tool: sweeps, tables, sizing and design curves |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | unit tests of the tool and of the benches' measurements, planted faults |
| doc/ | datasheet, production trim, design review, design failures |

## Documents

- doc/datasheet.md: pins, operation and measured figures
- doc/production_trim.md: the trim procedure and its error budget
- doc/design_review.rst: the review cases and what covers each
- doc/failures.md: every design failure met, with cause and fix
