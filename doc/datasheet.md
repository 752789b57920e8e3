# toptrimthermometer datasheet

The macro measures temperature with two substrate PNPs at a 1:8 current ratio and a first-order incremental delta-sigma converter. A conversion returns the number of ones in N decisions, and the host turns it into degrees with the part's own gain and offset from the production trim:

    mu = CODE / N,    T = A mu + B

The converter balances charge from VBE against alpha dVBE, with alpha = 12 set by a capacitor ratio, so mu = alpha dVBE / (VBE + alpha dVBE). At tt and the nominal trim word, mu moves from 0.457 at 0 C to 0.567 at 70 C, about 0.0016 a degree. One count of a 128-cycle conversion is therefore about 5 C and one count of the 8192-cycle product setting about 0.08 C.

Every figure below names the run that made it and says where it comes from. "Schematic" means the transistor netlists of cells/ with estimated wire loads. Nothing is drawn or extracted yet, and the model is not built.

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | 1 MHz conversion clock. PH2 runs while CLK is high, PH1 while it is low |
| TRIM[5:0] | input | trim word, 32 nominal. Static during a conversion |
| RST | input | integrator reset and comparator preset, from the counter |
| BS | output | the comparator's decision, 1 when the integrator output is below VCM |

The counter (rtl/control.sv) sits beside the analog top level:

| port | direction | description |
|---|---|---|
| clk | input | CLK |
| rst_n | input | asynchronous reset, active low |
| bs | input | BS from the sensor |
| length[1:0] | input | 0: 8192, 1: 2048, 2: 512, 3: 128 decisions |
| rst | output | RST to the sensor, high through the reset cycle |
| code[13:0] | output | number of ones of the last conversion |
| done | output | high for one cycle when CODE is loaded |

## Operation

A conversion starts with one reset cycle, in which RST shorts the integrating capacitor and presets the comparator's latch to BS = 1. The counter then registers BS on N rising clock edges and counts the ones. The first registered decision is the preset, so the model knows the first cycle. On the next rising edge CODE is loaded, DONE pulses, and the next conversion starts with its own reset cycle, so a conversion of N decisions takes N + 1 clock cycles.

Within a cycle the comparator fires at the start of PH1 and BS steers both phases. The selected capacitor samples VEA on PH1D and delivers its packet to the integrator in PH2:

| phase | BS = 1 (Cu) | BS = 0 (12 Cu) |
|---|---|---|
| PH1, PH1D | left plate on VEA, right plate on VCM | left plate on VEA, right plate on VCM |
| PH2, PH2D | left plate to VSS, right plate to SUM | left plate to VEB, right plate to SUM |

The idle capacitor's switches stay open, so it never loads VEA. The right plates open before the left plates at the end of each phase (bottom-plate sampling), so a packet's charge is fixed at the end of PH1 and PH2.

RST must fall within about 5 ns of the rising CLK edge that ends the reset cycle, before PH2D rises. If it falls later, the first packet lands in the shorted capacitor and is lost while the counter counts it. A counter built from standard cells meets this with its clock-to-output delay and one buffer.

## Trim

The trim word sets the unit current of the PNPs. Word 32 gives 0.4 uA a unit at tt, word 0 about a third of that and word 63 about three times. A lower current lowers VBE and raises the reading. The array is the complementary design: each TRIM bit moves 2^k unit devices from the array mirror's diode side to its output side, so the current follows (37 + c) / (87 - c). The production procedure and its error budget are in doc/production_trim.md.

![Reading shift against trim word](img/trim_shift.png)

![Step between adjacent words](img/trim_step.png)

## Characteristics

TABLE_CHARACTERISTICS

## Supply current

TABLE_CURRENT

## Sizing

Every MOS device carries a sizing target beside it (gm/ID with a drain current or gm and a length, or a fixed size for switches and logic), and the gm/ID tool writes W, L and the junction areas from tables of the kit's devices. The tables are ngspice DC sweeps of nfet_01v8 and pfet_01v8 at |VDS| = 0.9 V, W = 2 um, for L from 0.15 to 8 um, at tt, ss and ff and at 0, 27 and 70 C, built from source by `make tables`. The curves below (tt, 27 C) are drawn by `make plots`. Note the PMOS kink near gm/ID = 17 1/V, which is in the kit's model. The tool refuses a target whose gm/ID is reached at more than one gate voltage.

![ID/W against gm/ID](img/gmid_idw.png)

![gm ro against gm/ID](img/gmid_gmro.png)

![fT against gm/ID](img/gmid_ft.png)

![Vov against gm/ID](img/gmid_vov.png)

## Not yet shown

The figures above come from the schematic at three corners. The model, the trimmed error, the code noise, mismatch, the agreement of transistors and model, the counter's own bench and flow, and the drawn core are not built yet. signoff/pending lists each open item.
