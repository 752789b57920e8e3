# toptrimthermometer datasheet

The macro measures temperature with two substrate PNPs at a 1:8 current ratio and a first-order incremental delta-sigma converter. A conversion returns the number of ones in N decisions, and the host turns it into degrees with the part's own gain and offset from the production trim:

    mu = CODE / N,    T = A mu + B

The converter balances charge from VBE against alpha dVBE, with alpha = 12 set by a capacitor ratio, so mu = alpha dVBE / (VBE + alpha dVBE). At tt and the nominal trim word, mu moves from 0.457 at 0 C to 0.567 at 70 C, about 0.0016 a degree. One count of a 128-cycle conversion is therefore about 5 C and one count of the 8192-cycle product setting about 0.08 C.

Every figure below names the run that made it and says where it comes from. "Schematic" means the transistor netlists of cells/ with estimated wire loads. "Extracted" means the drawn core (layout/core.py) extracted by Magic with its capacitances, in place of cells/core.spice, and the other cells as schematics. "Model" means the Python model of model/, fitted to simulations of the same part at the same corner.

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | 1 MHz conversion clock. PH2 runs while CLK is high, PH1 while it is low |
| TRIM[5:0] | input | trim word, 32 nominal. Static during a conversion |
| RST | input | integrator reset and comparator preset, from the counter |
| CHOP | input | OTA chopper state, from the counter: 0 for the first N/2 decisions, 1 for the rest |
| BS | output | the comparator's decision, 1 when the integrator output is below VCM |

The counter (rtl/control.sv) sits beside the analog top level:

| port | direction | description |
|---|---|---|
| clk | input | CLK |
| rst_n | input | asynchronous reset, active low |
| bs | input | BS from the sensor |
| length[1:0] | input | 0: 8192, 1: 2048, 2: 512, 3: 128 decisions |
| rst | output | RST to the sensor, high through the reset cycle |
| chop | output | CHOP to the sensor |
| code[13:0] | output | number of ones of the last conversion |
| done | output | high for one cycle when CODE is loaded |

## Operation

A conversion starts with one reset cycle, in which RST shorts the integrating capacitor and presets the comparator's latch to BS = 1. The counter then registers BS on N rising clock edges and counts the ones. The first registered decision is the preset, so the model knows the first cycle. On the next rising edge CODE is loaded, DONE pulses, and the next conversion starts with its own reset cycle, so a conversion of N decisions takes N + 1 clock cycles.

Within a cycle the comparator fires at the start of PH1 and BS steers both phases. The selected capacitor samples VEA on PH1D and delivers its packet to the integrator in PH2:

| phase | BS = 1 (Cu) | BS = 0 (12 Cu) |
|---|---|---|
| PH1, PH1D | Cu's left plate on VEA, 12 Cu's on VEB | Cu's left plate on VSS, 12 Cu's on VEA |
| PH2, PH2D | Cu's left plate to VSS | 12 Cu's left plate to VEB |

Both capacitors share one right plate, which sits on VCM in PH1 and on SUM in PH2. The idle capacitor's left plate is parked (Cu on VSS, 12 Cu on VEB), so it carries no charge but every packet sees the same 13 Cu on the right plate. The OTA's offset therefore enters both packets with the same weight and the ratio is linear in it. The right plate opens before the left plates at the end of each phase (bottom-plate sampling), so a packet's charge is fixed at the end of PH1 and PH2.

The OTA is chopped. CHOP swaps its input pair, the diode side of its mirror and the second stage's gate with the Miller network, so its offset changes sign halfway through a conversion and the two halves' errors cancel in the count. CHOP changes in PH1 of the cycle after decision N/2, while only the integrating capacitor touches SUM.

The NMOS mirror loads carry about 250 kohm of poly in their sources, and the second stage the same at its shared source, so X stays at the diode's level. The degeneration cuts the mirror's 1/f noise at the input about six times in power, where longer loads would move the mirror pole into the reset cycle's crossing.

RST must fall within about 5 ns of the rising CLK edge that ends the reset cycle, before PH2D rises. If it falls later, the first packet lands in the shorted capacitor and is lost while the counter counts it. A counter built from standard cells meets this with its clock-to-output delay and one buffer.

## Trim

The trim word sets the unit current of the PNPs. A lower current lowers VBE and raises the reading. Each TRIM bit moves 2^(k+1) switched devices from the array mirror's diode side to its output side, beside 14 fixed devices on the diode side and 19 on the output side. The switched devices (W 0.75 um, L 4 um) are narrower and longer than the fixed devices (W 2.34 um, L 0.95 um), and their current falls against a fixed device's as temperature rises. That shapes the steps with temperature: the reading shift per unit of ln I is larger when hot, and smaller steps there keep trim_step within 0.25 C at fast_hot while the range still covers 5 C at slow_cold. Both sizes are held exactly, because the narrow-width effect sets the shaping. A fixed device carries about 14 times the current of the W 0.82 um, L 8 um unit that the array was first built from. No single device follows that unit from 0 to 70 C at every corner, so the switched device was resized with it. It keeps the old switched device's gate area, and the ratio of the two stays within 2.5% of the old pair's from 0 to 70 C at all three corners. The array's and the unit sources' cascodes are short (L 0.5 um), so the array and the unit sources stay saturated at word 63 when IREF is 20% low. The production procedure and its error budget are in doc/production_trim.md.

The curves below are drawn by `make plots` (doc/plot_trim.py) from the core bench on the extracted core at the three corners, run outside CI on the circuit of commit f252466. The nominal part's figures are in the table under Characteristics.

![Reading shift against trim word](img/trim_shift.png)

![Step between adjacent words](img/trim_step.png)

## Accuracy after the production trim

The accuracy rows are figures of the model (model/, run by benches/model_bench.py). At every corner and mismatch seed the model bench simulates the part's own blocks on transistors (the extracted core at DC at 0, 35 and 70 C and at 1.62 and 1.98 V, the integrator's delivered charge in both chop states, one packet of each branch in each state, at the same three temperatures (0 and 70 C at the mismatch seeds) and at both ends of the supply range at 35 C, and, for the nominal parts, .noise of the core and the OTA), fits the part's model to them, and then trims the part as production does (doc/production_trim.md). It reads two 8192-cycle codes at 25 and 60 C at word 32, chooses the word and A and B with production's table of a typical part, simulates the part again at the chosen word, and reads it from 0 to 70 C in 1 C steps, quantisation included. The die temperature at the two insertions is taken 0.4 C off in opposite directions, both ways round, and the part trimmed at 1.8 V is read at 1.62, 1.8 and 1.98 V with the same word, A and B. The error below is the largest of all those reads, and the plots show its magnitude at each temperature for every part.

Figures from the model bench in the CI run of 2026-12-26 on commit 851efb0 (model fitted to simulations with the extracted core and the other cells as schematics). Ranges are over the 8 fixed mismatch seeds.

| figure (model) | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|
| error after the two-point trim, nominal part | 1.05 | 1.13 | 1.05 | 2.0 C |
| the same over 8 seeds | 1.05 to 1.27 | 1.00 to 1.31 | 1.07 to 1.42 | 2.0 C |
| the same with exact insertion temperatures | 0.12 (0.16 to 0.34) | 0.19 (0.17 to 0.36) | 0.10 (0.13 to 0.47) | |
| read at 1.62 V, 8 seeds | 1.00 to 1.27 | 0.98 to 1.31 | 1.00 to 1.42 | |
| read at 1.98 V, 8 seeds | 0.96 to 1.23 | 0.99 to 1.22 | 1.02 to 1.23 | |
| curvature of the linear map alone (no quantisation or insertion error) | 0.02 (0.01 to 0.08) | 0.09 (0.01 to 0.07) | 0.02 (0.02 to 0.10) | |
| error after a single-point trim at 25 C, nominal A and B | 0.64 (0.59 to 1.51) | 0.69 (0.64 to 1.41) | 0.57 (0.64 to 1.36) | 3.0 C (stretch) |
| two-point trim from 128-cycle reads, a recorded miss | 4.36 (2.29 to 5.53) | 5.15 (2.19 to 5.82) | 3.71 (2.76 to 4.92) | |
| word chosen (nominal part, and over the seeds) | 29 (4 to 54) | 25 (0 to 50) | 33 (9 to 58) | |

![Error after the two-point trim](img/trimmed_error.png)

![Error after a single-point trim](img/single_point_error.png)

The two insertion errors of 0.4 C dominate. With exact insertion temperatures the trimmed error stays within 0.47 C at every corner and seed, and the insertion errors add about 0.9 C at 0 C, as the production trim document's budget expects. The stretch row of 1.0 C is therefore missed by the insertion accuracy alone. Reads at the ends of the supply range move the error by up to 0.22 C. The nominal part at tt read 1.00 C in the run before the bias's start-up capacitor and 1.05 C in this one, from its read at 1.98 V. That move was not traced. A trim from 128-cycle reads misses the row by far, because one count of a 128-cycle read is about 5 C, so production trims from 8192-cycle reads only. No part of the 27 was clamped or refused by the procedure, although one seed at slow_cold was trimmed to word 0, the end of the array.

## Code noise

The code noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The model bench runs .noise of the core (VEA, and VEB - VEA) with the bias, and of the OTA's own devices at SUM in the integrating phase. It weights each spectrum by the loop: the emitters' noise is sampled once per packet, the OTA's noise enters every packet through the 13 units on the right plate with the sign of CHOP, so its 1/f part is cancelled only below about 1/(N T), and kT/C of the right plate is added per packet. The sum is converted to degrees with the nominal gain A.

| rms of an 8192-cycle reading (model, from .noise) | tt | slow_cold | fast_hot |
|---|---|---|---|
| emitters, with the bias's noise | 0.052 | 0.052 | 0.049 |
| kT/C of the right plate | 0.014 | 0.012 | 0.017 |
| OTA, white | 0.025 | 0.025 | 0.027 |
| OTA, 1/f after the chop at N/2 | 0.071 | 0.070 | 0.072 |
| total, against the 0.1 C limit | 0.092 | 0.092 | 0.093 |

Figures from the model bench in the CI run of 2026-12-26 on commit 851efb0, nominal parts. The code noise meets the specification's 0.1 C with about 7% to spare. The OTA's 1/f noise is still the largest term. Before the mirror loads were degenerated it was 0.152 C, 88% of it from those loads, and the code noise was 0.164 C. Longer mirror loads also met the row but cost the reset cycle's phase margin or left an offset that the chop cannot cancel (doc/failures.md has the three attempts). Note that the model still reads the trim's two codes without noise, and that .noise starts at 1 Hz, so the flicker of dVBE over the months between a trim and a later reading is not counted (R26 and R29 in doc/design_review.rst). The bias's poly resistors make thermal noise in .noise (a lone res_high_po reads 4kTR), and they give 0.55% of the noise on VEA.

## Transistors against the model

The agreement bench (benches/agreement.py) checks the model against the transistors at each corner. It fits a model to block simulations of the part at three temperatures at least 15 C away from the corner's own (0, 50 and 70 C for tt at 27 C, 15, 45 and 70 C for slow_cold at 0 C, 0, 30 and 55 C for fast_hot at 70 C) and asks it for the core's DC ratio, the residue-corrected mu_eff and the 128-cycle code at the corner. The transistors give the same three from the core's DC operating point and from the conversion bench's own 128-cycle conversion. Figures from the CI run of 2026-12-26 on commit 851efb0 (extracted core, other cells schematic).

| figure | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|
| core ratio, transistors less model, relative | -0.0008% | +0.0018% | -0.0013% | 0.2% |
| 128-cycle code, transistors / model | 65 / 65 | 59 / 59 | 74 / 74 | 1 count apart |
| mu_eff, transistors less model, through the nominal gain | -0.228 C | -0.147 C | -0.165 C | 0.3 C (project row) |

The model carries the conversion's own charge error to within a quarter of a degree at temperatures it was not fitted at, which is what the accuracy figures above rely on. The conversion reads lower than the model at every corner. It runs at reltol 1e-4, while the model's charge runs use ngspice's default of 1e-3, which left a conversion's mu_eff 0.05 to 0.20 C off the tighter run (doc/failures.md), so part of the gap may be numerical. The two parts of the gap were not separated.

## Counter

The counter (rtl/control.sv) has a self-checking testbench (benches/control_tb.sv) that runs in Icarus around a reference of its behaviour. It covers every length, the reset cycle with the preset first decision, CHOP at N/2 and back to 0 in the reset cycle, back-to-back conversions, DONE, asynchronous resets at several points of a conversion and seeded random BS, and counts every unknown output after reset. In the CI run it made 570,730 checks over 88 conversions with no failure and no unknown output. A planted fault (tests/faults/chop_one_packet_late.patch) turns CHOP one packet late, and the bench must fail on it.

flow/run.sh takes the counter through the kit's stock OpenROAD flow on sky130_fd_sc_hd (204 cells, 45 of them flip-flops) and times the routed database one Liberty corner at a time with a 5% derate. The kit has no Liberty at the specification's corners, so the nearest ones outside them are used (ss at 1.60 V and -40 C, ff at 1.95 V and -40 C).

| figure (CI run, commit 851efb0) | value |
|---|---|
| detailed-route violations | 0 |
| setup / hold slack, ss_n40C_1v60 | 297.2 / 1.33 ns |
| setup / hold slack, ff_n40C_1v95 | 298.9 / 0.27 ns |
| supply current at 1 MHz, tt_025C_1v80, BS at 0.5 transitions a cycle | 2.54 uA |

The current is OpenSTA's estimate from the stated input activity, not a simulation. It replaces the 1.2 uA estimate in every supply-current figure below (benches/counter_current.inc).

## Characteristics

Figures from `signoff run signoff/thermometer.toml` in the CI run of 2026-12-26 on a fresh clone of commit 851efb0. The core is the extracted layout (trim array of attempt 4) and the other cells are schematics, and nothing in this table comes from the model. The corners are tt at 27 C and 1.8 V, slow_cold (ss, high R and C) at 0 C and 1.62 V, and fast_hot (ff, low R and C) at 70 C and 1.98 V. Ranges are over the 8 fixed mismatch seeds.

| figure | tt | slow_cold | fast_hot | unit |
|---|---|---|---|---|
| CODE of a 128-cycle conversion | 65 | 59 | 74 | ones |
| code less 128 mu (function, limit 2) | -0.044 | -0.335 | -0.167 | counts |
| mu from VEA and VEB in the same run | 0.50816 | 0.46356 | 0.57943 | |
| mu_eff, residue-corrected | 0.50704 | 0.46262 | 0.57827 | |
| VBE (VEA), dVBE in the conversion | 632.17, 54.43 | 688.08, 49.55 | 542.20, 62.25 | mV |
| supply current of the analog macro, word 32 | 8.56 | 7.48 | 10.54 | uA |
| trim_down, word 32 to 0 | 5.70 (5.43 to 5.96) | 5.55 (5.32 to 5.79) | 6.28 (5.95 to 6.54) | C |
| trim_up, word 32 to 63 | 5.49 (5.23 to 5.70) | 5.28 (5.02 to 5.58) | 6.10 (5.78 to 6.33) | C |
| trim_step, largest between adjacent words (limit 0.25) | 0.200 (0.202 to 0.260) | 0.202 (0.204 to 0.259) | 0.214 (0.218 to 0.280) | C |
| core ratio against supply | 0.052 | 0.106 | 0.061 | C/V |
| dVBE at DC, against (kT/q) ln 8 | 54.43 / 53.78 | 49.54 / 48.95 | 62.25 / 61.49 | mV |
| core current at words 0, 32, 63 | 1.97, 4.16, 9.77 | 1.57, 3.62, 9.61 | 2.65, 5.11, 10.70 | uA |
| OTA worst phase margin, both chop states | 73.1 (65.3 to 76.5) | 74.6 (65.1 to 74.9) | 69.7 (63.4 to 72.7) | deg |
| bias start-up, worst of the three supply runs (see Start-up) | 3.97 (3.83 to 4.33) | 4.39 (4.27 to 4.77) | 3.47 (3.37 to 3.76) | us |
| charge error of the chopped mean against the core's DC ratio (limit 1) | -1.42 to +0.29 | -1.31 to +0.35 | -1.55 to +0.53 | C |
| spread of the chopped mean (limit 0.2) | 8.46 | 8.65 | 10.10 | counts at 8192 cycles |
| emitter settling at word 0 (limit 10) | 27.4 | 36.7 | 6.1 | uV |
| first decision after reset, seeds 1 to 4 | 1 | 1 | 1 | |

The mismatch seeds of this run differ from the runs before the bias's start-up capacitor, because the capacitor takes a random draw of its own and every later device of a sample gets another draw (doc/failures.md), so the seed ranges moved while the nominal figures did not. The trim figures are reading shifts at DC, converted with each part's own slope of mu at word 32. trim_step over the seeds misses on one seed at tt and at slow_cold and four at fast_hot, each at a carry (words 7 to 8 or 15 to 16). The charge error is the ratio delivered as charge, averaged over the two chop states, less the core's DC ratio, converted with production's nominal line (A = 614.66 C), which is 3.3% below the first circuit's 635.5 C that earlier runs used. It misses at 4, 4 and 3 of the 8 seeds at tt, slow_cold and fast_hot. Its spread comes from the threshold mismatch of the two right-plate switches, a constant charge every cycle that the two-point trim's offset takes up but that the chop cannot cancel (doc/failures.md). The emitter settling misses at slow_cold and tt, where QA's emitter has not recovered from the last packet when it is sampled (doc/failures.md). At tt it read 19.5 uV with the OTA before its mirror loads were degenerated, and the core did not change. The cause of that move was not traced.

The range is narrowest with fast devices in the cold, and there the array falls short of the specification's 5 C either way. The rows of these cases are open in signoff/pending, and doc/failures.md records three attempts to widen the range there.

| case (0 C, extracted core) | trim_down | trim_up | trim_step |
|---|---|---|---|
| ff, low R and C, 1.62 V | 5.003 | 4.786 (short) | 0.177 |
| ff, low R and C, 1.98 V | 4.992 (short) | 4.784 (short) | 0.177 |
| ff, low R and C, both supplies, 8 seeds each | 4.78 to 5.20 (9 of 16 short) | 4.45 to 5.13 (14 of 16 short) | 0.179 to 0.230 |
| tt, 1.8 V | 5.254 | 5.023 | 0.189 |
| tt, 1.8 V, 8 seeds | 5.05 to 5.47 | 4.74 to 5.33 (3 of 8 short) | 0.191 to 0.243 |

Figures in C from `signoff sim signoff/thermometer.toml core --corner fast_hot --at temp=0 --at vdd=1.62,1.98 --samples 8` and `--corner tt --at temp=0 --samples 8` on 2026-12-26, with the array of attempt 4. In every case run the array covers at least 4.45 C up and 4.78 C down from word 32.

## Conversions at the end words

A part trimmed to word 0 or 63 is an ordinary part, so the whole loop was also run at the end words at slow_cold and fast_hot (`signoff sim signoff/thermometer.toml conversion --corner C --at word=W --samples 0`, extracted core, commit e44780d, outside CI, with the OTA before its mirror loads were degenerated and the bench's earlier time steps; not run again since). mu_eff is the residue-corrected ratio of the conversion and the DC ratio comes from the core bench of the same design. Their difference is the charge error of the nominal part, converted with the corner's slope of mu.

| corner, word | CODE | code less 128 mu | mu | mu_eff | core DC ratio | mu_eff less DC ratio | supply current |
|---|---|---|---|---|---|---|---|
| slow_cold, 0 | 60 | -0.45 | 0.47227 | 0.47077 | 0.47246 | -1.04 C | 5.43 uA |
| slow_cold, 63 | 58 | -0.23 | 0.45496 | 0.45363 | 0.45496 | -0.83 C | 13.46 uA |
| fast_hot, 0 | 75 | -0.49 | 0.58977 | 0.58924 | 0.58975 | -0.31 C | 8.08 uA |
| fast_hot, 63 | 73 | +0.11 | 0.56942 | 0.56892 | 0.56943 | -0.31 C | 16.14 uA |

The function row holds at both end words at both corners. The charge error of the nominal part moves by 0.2 C between the end words at slow_cold and not at all at fast_hot, so a part's trim word shifts it little, and the two-point trim takes the rest up as part of the offset.

## Supply current

The supply current of the macro is the analog loop's (bias, core, phases, integrator, OTA and comparator), simulated on transistors, plus the counter's 2.54 uA from the flow's power report. Figures from the CI run of 2026-12-26 on commit 851efb0, at tt and 1.8 V.

| trim word | analog loop | with the counter | bench |
|---|---|---|---|
| 0 | 6.35 uA | 8.89 uA | charge bench, average over its cycles |
| 32 | 8.56 uA | 11.10 uA | conversion bench, average over 128 cycles |
| 63 | 14.14 uA | 16.68 uA | charge bench, average over its cycles |

The conversion at word 32 reads 7.48 uA at slow_cold and 10.54 uA at fast_hot for the analog loop. The specification's 20 uA holds at every word at tt.

## Start-up

The bias is a beta multiplier, so it has a second state with no current, and its start-up pulls the mirror gate down until VBN rises. The start node also hangs on a 10 by 10 um MIM capacitor to VDD, so every rising supply kicks it, whatever charge an earlier supply left on VBN. The bias bench (benches/bias.sp) runs the bias with the extracted core and a VBN and VCM load three ways, each through 10 ohm of supply resistance: a 1 us ramp from 0 V, a 100 us ramp from 0 V, and a 1 us ramp followed 30 us later by an outage (1 us down to 0 V, 20 us at 0 V, 1 us back). Each time is measured from the end of the last ramp to the last moment the bias current is outside 2% of its running value. A bias still outside the band at the end of the outage run reads the 60 us to the end as a lower bound.

| run | tt | slow_cold | fast_hot |
|---|---|---|---|
| 1 us ramp | 3.96 (3.83 to 4.33) | 4.39 (4.26 to 4.76) | 3.47 (3.37 to 3.75) |
| 100 us ramp | settled 28.6 us before its end | 17.7 us before | 37.5 us before |
| return after the outage | 3.97 (3.79 to 4.31) | 4.34 (4.18 to 4.77) | 3.43 (3.32 to 3.76) |

Times in us, nominal part with the range over the 8 fixed mismatch seeds, from `signoff sim signoff/thermometer.toml bias --corner C --samples 8` on 2026-12-26, with the bias of cells/bias.spice as a schematic and the core extracted. The return after the outage reads 4.24, 3.73, 4.70 and 3.24 us at the crossed cases ss_hot, ff_cold_low_supply, ff_hot_high_rc and ss_cold_low_rc (`signoff sim benches/crossings.toml bias`, nominal).

Outside the bench we also ran the bias bench's circuit by hand with outages of 0.5, 2, 5, 20 and 200 us down to 0, 0.3 and 0.6 V, at tt, slow_cold, fast_hot and ff at 0 C and 1.62 V. Every case came back within 4.41 us of the return, and so did returns with 30, 100 and 300 us ramps. The whole sensor (every cell, the extracted core, word 32, CLK at 1 MHz through 1 kohm, RST held high through the driver cell, CHOP low) was run once at each corner with the same 20 us outage. Its emitters were back within 1 mV of their values before the outage by the fifth clock cycle after the return (4.45 us, sampled 0.45 us into each cycle) at tt, slow_cold and fast_hot.

## Layout

The core (PNP pair, unit sources, trim array and their bias devices) is drawn by layout/core.py, a klayout.db script that reads cells/core.spice and places every device of it. `make layout` writes build/layout/core.gds, 116.5 x 193.4 um. The array units sit in one grid inside a ring of dummies, whose four corners are left empty, and each bit's devices are dealt in point-symmetric pairs, so every bit's centroid is the array's centre (the script refuses a layout where it is not). The nine unit sources form a 3 by 3 square with QA's at the centre, and the PNPs are drawn from the kit's own cell, each split in two for a common centroid. Routing runs on metal 2 tracks along the rows and metal 3 spines down the side, and the emitters' spines sit at the edge with a supply spine on each side. signoff/core.toml checks it: DRC in KLayout and Magic, LVS in netgen, and a capacitance-only extraction, which the trim, supply and conversion benches use in place of the schematic core. A planted fault (tests/faults/array_unit_on_wrong_bit.patch) puts one array device on the wrong bit's bus, and LVS must fail on it.

![Core layout](img/core_layout.png)

## Sizing

Every MOS device carries a sizing target beside it (gm/ID with a drain current or gm and a length, or a fixed size for switches and logic), and the gm/ID tool writes W, L and the junction areas from tables of the kit's devices. The tables are ngspice DC sweeps of nfet_01v8 and pfet_01v8 at |VDS| = 0.9 V, W = 2 um, for L from 0.15 to 8 um, at tt, ss and ff and at 0, 27 and 70 C, built from source by `make tables`. The curves below (tt, 27 C) are drawn by `make plots`. Note the PMOS kink near gm/ID = 17 1/V, which is in the kit's model. The tool refuses a target whose gm/ID is reached at more than one gate voltage.

![ID/W against gm/ID](img/gmid_idw.png)

![gm ro against gm/ID](img/gmid_gmro.png)

![fT against gm/ID](img/gmid_ft.png)

![Vov against gm/ID](img/gmid_vov.png)

## Open items

Every row of the specification is met at the three corners except the project's rows on the trim step over mismatch, the charge error and its spread over the seeds, and the emitter settling. The trim range misses with fast devices at 0 C and over the seeds at tt and 0 C, and the emitter settling at some crossed corners. signoff/pending gives each with its best figure, and doc/failures.md each attempt. The third design review found that the error after trim does not yet count the noise of the trim's two reads or the large trim words' gain, and that the counter takes its length without registering it (R26 to R29 in doc/design_review.rst). Those changes are not built yet.
