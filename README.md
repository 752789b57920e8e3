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

The figures below come from `make test` in the CI run of 2026-12-26 on a fresh clone of commit 851efb0 with an empty HOME, which exited 0 in 2181 s on 8 cores: SIGNOFF PASS for the drawn core (signoff/core.toml, its planted layout fault caught by LVS) and SIGNOFF OPEN for the macro (signoff/thermometer.toml, 33 of 42 rows met, every failure listed in signoff/pending, and the three planted faults in the OTA, the integrator and the counter caught). The table is typed out by doc/results.py from that run's values and report. Nominal figures stand alone and ranges are over the fixed mismatch seeds, and a row judged under several conditions shows its worst. The core is the extracted layout in every bench that holds it, and the other cells are schematics. The model rows (trimmed_error, single_point_error, code_noise) come from the model fitted to those simulations, the agreement rows compare it with the transistors, and the logic and flow rows come from Icarus and OpenROAD. signoff labels every row of a configuration of kind models "schematic" in its own table, the extracted core's rows too.

| row | limit | unit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|---|
| trimmed_error | at most 2 | C | 1.051 | 1.133 | 1.055 | met |
| trimmed_error_mismatch | at most 2 | C | 1.055 to 1.271 (8 seeds) | 0.9982 to 1.307 (8 seeds) | 1.073 to 1.416 (8 seeds) | met |
| trimmed_error_stretch | at most 1 (stretch) | C | 1.051 | 1.133 | 1.055 | printed (stretch) |
| single_point_error | at most 3 (stretch) | C | 0.6389 | 0.6871 | 0.5678 | printed (stretch) |
| code_noise | at most 0.1 | C rms | 0.09238 | 0.09176 | 0.09301 | met |
| trim_down | at least 5 | C | 5.704 | 5.547 | 6.283 | met |
| trim_up | at least 5 | C | 5.49 | 5.283 | 6.101 | met |
| trim_step | at most 0.25 | C | 0.1999 | 0.2021 | 0.2141 | met |
| supply_sensitivity | at most 0.5 | C/V | 0.05198 | 0.1056 | 0.0609 | met |
| supply_current | at most 20 | uA | 8.561 |  |  | met |
| function_typical | -2 to 2 | counts | -0.04434 |  |  | met |
| function | -2 to 2 | counts | -0.04434 | -0.3352 | -0.1675 | met |
| ota_stability | at least 60 | deg | 73.09 | 74.61 | 69.72 | met |
| bias_startup | at most 20 | us | 3.974 | 4.394 | 3.475 | met |
| ratio_agreement | -0.2 to 0.2 | % | -0.0008032 | 0.00176 | -0.001306 | met |
| code_agreement | -1 to 1 | counts | 0 | 0 | 0 | met |
| logic_bench | at most 0 | checks | 0 |  |  | met |
| logic_reset | at most 0 | outputs | 0 |  |  | met |
| flow_route | at most 0 | violations | 0 |  |  | met |
| flow_setup_slow | at least 0 | ns | 297.2 |  |  | met |
| flow_hold_slow | at least 0 | ns | 1.332 |  |  | met |
| flow_setup_fast | at least 0 | ns | 298.9 |  |  | met |
| flow_hold_fast | at least 0 | ns | 0.271 |  |  | met |
| trim_step_mismatch | at most 0.25 | C | 0.2024 to 0.2601 (8 seeds) | 0.2041 to 0.2585 (8 seeds) | 0.218 to 0.2801 (8 seeds) | open (signoff/pending) |
| trim_down_mismatch | at least 5 | C | 5.43 to 5.955 (8 seeds) | 5.323 to 5.794 (8 seeds) | 5.954 to 6.536 (8 seeds) | met |
| trim_up_mismatch | at least 5 | C | 5.226 to 5.7 (8 seeds) | 5.019 to 5.576 (8 seeds) | 5.784 to 6.328 (8 seeds) | met |
| trim_down_fast_cold | at least 5 | C |  |  | 4.992, worst of temp=0 vdd=1.62, temp=0 vdd=1.98 | open (signoff/pending) |
| trim_down_fast_cold_mismatch | at least 5 | C |  |  | 4.779 to 5.2 (8 seeds), worst of temp=0 vdd=1.62, temp=0 vdd=1.98 | open (signoff/pending) |
| trim_down_typical_cold_mismatch | at least 5 | C | 5.045 to 5.474 (8 seeds), temp=0 |  |  | met |
| trim_up_fast_cold | at least 5 | C |  |  | 4.784, worst of temp=0 vdd=1.62, temp=0 vdd=1.98 | open (signoff/pending) |
| trim_up_fast_cold_mismatch | at least 5 | C |  |  | 4.455 to 5.131 (8 seeds), worst of temp=0 vdd=1.62, temp=0 vdd=1.98 | open (signoff/pending) |
| trim_up_typical_cold_mismatch | at least 5 | C | 4.737 to 5.334 (8 seeds), temp=0 |  |  | open (signoff/pending) |
| trim_step_fast_cold | at most 0.25 | C |  |  | 0.1774, worst of temp=0 vdd=1.62, temp=0 vdd=1.98 | met |
| trim_step_fast_cold_mismatch | at most 0.25 | C |  |  | 0.1791 to 0.2297 (8 seeds), worst of temp=0 vdd=1.62, temp=0 vdd=1.98 | met |
| trim_step_typical_cold_mismatch | at most 0.25 | C | 0.1907 to 0.243 (8 seeds), temp=0 |  |  | met |
| bias_startup_mismatch | at most 20 | us | 3.827 to 4.332 (8 seeds) | 4.265 to 4.77 (8 seeds) | 3.366 to 3.758 (8 seeds) | met |
| ota_stability_mismatch | at least 60 | deg | 65.3 to 76.54 (8 seeds) | 65.14 to 74.88 (8 seeds) | 63.4 to 72.68 (8 seeds) | met |
| charge_error | -1 to 1 | C | -1.422 to 0.2926 (8 seeds) | -1.308 to 0.3473 (8 seeds) | -1.554 to 0.5335 (8 seeds) | open (signoff/pending) |
| chop_residue | at most 0.2 (sigma) | counts | sigma 8.457 | sigma 8.647 | sigma 10.1 | open (signoff/pending) |
| emitter_settling | at most 10 | uV | 27.4 | 36.7 | 6.1 | open (signoff/pending) |
| macro_current_word63 | at most 20 | uA | 16.68, word=63 |  |  | met |
| macro_current_word0 | at most 20 | uA | 8.892, word=0 |  |  | met |
| preset_first_decision | at least 1 |  | 1 to 1 (4 seeds) | 1 to 1 (4 seeds) | 1 to 1 (4 seeds) | met |
| mu_eff_agreement | -0.3 to 0.3 | C | -0.2278 | -0.1466 | -0.1653 | met |

The core's own configuration (signoff/core.toml) holds the supply row on the extracted core alone, reads an area of 22037 um2, and passes DRC in KLayout and Magic and LVS in netgen:

| row | limit | unit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|---|
| supply_sensitivity | at most 0.5 | C/V | 0.05198 | 0.1056 | 0.0609 | met |

The CI run took 2181 s. Within it signoff judged the macro's rows in 1761 s, in which each of the six 128-cycle conversions (three of the conversion bench, three of the agreement bench) took 760 to 1023 s of ngspice, and the planted faults after them in 331 s. On this machine the tt conversion alone took 834 s on an otherwise idle machine, against 423 s in the CI run of 03ae9ca on another machine of the same kind, and the same conversion without the bias's start-up capacitor took 897 s beside it, so the longer run is the machine's. A second CI run, on a clean clone of c911d7b (which changes only documents and the reasons of open items), exited 0 in 1560 s with the same figures, its conversions taking 579 to 629 s. The start-up capacitor shifted every later mismatch draw of the samples by one, which moved the seeds' figures (doc/failures.md). doc/datasheet.md has the other figures of the same run, doc/crossings.md the crossed corners, and doc/failures.md each recorded attempt.

## Two commands

On a fresh machine of the project's kind (Debian with ngspice 45, Icarus Verilog 13, OpenROAD and Yosys with the OpenROAD flow scripts under FLOW_HOME, the sky130A kit under PDK_ROOT and the signoff command):

    make conversion     # a 128-cycle conversion at tt: prints CODE and the reading
    make test           # unit tests, the size check and signoff run on every configuration

Both install what they need first (scripts/setup: Debian and PyPI packages, and a check for ngspice, Icarus, OpenROAD, Yosys, signoff, the kit and the OpenROAD flow scripts) and build the gm/ID tables, the layout and the counter from source. The conversion's transient took 853 s at tt in the CI run above, on a full machine, and it reads 26.8 C for the die at 27 C.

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
