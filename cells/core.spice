* PNP core with 6-bit complementary, temperature-shaped trim array
* typed out by core_gen.py (diode 14, out 19, fixed W 2.34 L 0.95, 2 per LSB, switched W 0.75 L 4),
* then sized by the gm/ID tool
.subckt core VDD VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VEA VEB

* trim complements
XINVP0 trim_bar0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | trim inverter
XINVN0 trim_bar0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | trim inverter
XINVP1 trim_bar1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | trim inverter
XINVN1 trim_bar1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | trim inverter
XINVP2 trim_bar2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | trim inverter
XINVN2 trim_bar2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | trim inverter
XINVP3 trim_bar3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | trim inverter
XINVN3 trim_bar3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | trim inverter
XINVP4 trim_bar4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | trim inverter
XINVN4 trim_bar4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | trim inverter
XINVP5 trim_bar5 TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | trim inverter
XINVN5 trim_bar5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | trim inverter

* array, fixed diode-side units
XAD0 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=2.34 L=0.95 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ size w=2.34 l=0.95 | fixed device, about 14 old units, short for its current
XAD1 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=2.34 L=0.95 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ size w=2.34 l=0.95 | fixed device, about 14 old units, short for its current
XAD2 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=2.34 L=0.95 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ size w=2.34 l=0.95 | fixed device, about 14 old units, short for its current
XAD3 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=2.34 L=0.95 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ size w=2.34 l=0.95 | fixed device, about 14 old units, short for its current
XAD4 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=2.34 L=0.95 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ size w=2.34 l=0.95 | fixed device, about 14 old units, short for its current
XAD5 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=2.34 L=0.95 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ size w=2.34 l=0.95 | fixed device, about 14 old units, short for its current
XAD6 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=2.34 L=0.95 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ size w=2.34 l=0.95 | fixed device, about 14 old units, short for its current
XAD7 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=2.34 L=0.95 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ size w=2.34 l=0.95 | fixed device, about 14 old units, short for its current
XAD8 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=2.34 L=0.95 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ size w=2.34 l=0.95 | fixed device, about 14 old units, short for its current
XAD9 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=2.34 L=0.95 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ size w=2.34 l=0.95 | fixed device, about 14 old units, short for its current
XAD10 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=2.34 L=0.95 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ size w=2.34 l=0.95 | fixed device, about 14 old units, short for its current
XAD11 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=2.34 L=0.95 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ size w=2.34 l=0.95 | fixed device, about 14 old units, short for its current
XAD12 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=2.34 L=0.95 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ size w=2.34 l=0.95 | fixed device, about 14 old units, short for its current
XAD13 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=2.34 L=0.95 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ size w=2.34 l=0.95 | fixed device, about 14 old units, short for its current

* array, fixed output-side units
XAO0 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=2.34 L=0.95 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ size w=2.34 l=0.95 | fixed device, about 14 old units, short for its current
XAO1 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=2.34 L=0.95 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ size w=2.34 l=0.95 | fixed device, about 14 old units, short for its current
XAO2 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=2.34 L=0.95 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ size w=2.34 l=0.95 | fixed device, about 14 old units, short for its current
XAO3 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=2.34 L=0.95 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ size w=2.34 l=0.95 | fixed device, about 14 old units, short for its current
XAO4 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=2.34 L=0.95 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ size w=2.34 l=0.95 | fixed device, about 14 old units, short for its current
XAO5 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=2.34 L=0.95 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ size w=2.34 l=0.95 | fixed device, about 14 old units, short for its current
XAO6 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=2.34 L=0.95 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ size w=2.34 l=0.95 | fixed device, about 14 old units, short for its current
XAO7 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=2.34 L=0.95 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ size w=2.34 l=0.95 | fixed device, about 14 old units, short for its current
XAO8 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=2.34 L=0.95 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ size w=2.34 l=0.95 | fixed device, about 14 old units, short for its current
XAO9 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=2.34 L=0.95 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ size w=2.34 l=0.95 | fixed device, about 14 old units, short for its current
XAO10 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=2.34 L=0.95 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ size w=2.34 l=0.95 | fixed device, about 14 old units, short for its current
XAO11 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=2.34 L=0.95 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ size w=2.34 l=0.95 | fixed device, about 14 old units, short for its current
XAO12 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=2.34 L=0.95 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ size w=2.34 l=0.95 | fixed device, about 14 old units, short for its current
XAO13 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=2.34 L=0.95 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ size w=2.34 l=0.95 | fixed device, about 14 old units, short for its current
XAO14 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=2.34 L=0.95 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ size w=2.34 l=0.95 | fixed device, about 14 old units, short for its current
XAO15 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=2.34 L=0.95 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ size w=2.34 l=0.95 | fixed device, about 14 old units, short for its current
XAO16 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=2.34 L=0.95 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ size w=2.34 l=0.95 | fixed device, about 14 old units, short for its current
XAO17 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=2.34 L=0.95 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ size w=2.34 l=0.95 | fixed device, about 14 old units, short for its current
XAO18 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=2.34 L=0.95 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ size w=2.34 l=0.95 | fixed device, about 14 old units, short for its current

* array, bit 0
XAB0_0 bit0 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB0_1 bit0 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XSD0 bit0 TRIM0 array_diode VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | to diode side while low
XSO0 bit0 trim_bar0 array_out VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | to output side while high

* array, bit 1
XAB1_0 bit1 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB1_1 bit1 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB1_2 bit1 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB1_3 bit1 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XSD1 bit1 TRIM1 array_diode VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | to diode side while low
XSO1 bit1 trim_bar1 array_out VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | to output side while high

* array, bit 2
XAB2_0 bit2 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB2_1 bit2 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB2_2 bit2 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB2_3 bit2 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB2_4 bit2 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB2_5 bit2 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB2_6 bit2 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB2_7 bit2 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XSD2 bit2 TRIM2 array_diode VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | to diode side while low
XSO2 bit2 trim_bar2 array_out VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | to output side while high

* array, bit 3
XAB3_0 bit3 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB3_1 bit3 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB3_2 bit3 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB3_3 bit3 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB3_4 bit3 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB3_5 bit3 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB3_6 bit3 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB3_7 bit3 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB3_8 bit3 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB3_9 bit3 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB3_10 bit3 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB3_11 bit3 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB3_12 bit3 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB3_13 bit3 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB3_14 bit3 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB3_15 bit3 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XSD3 bit3 TRIM3 array_diode VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | to diode side while low
XSO3 bit3 trim_bar3 array_out VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | to output side while high

* array, bit 4
XAB4_0 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB4_1 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB4_2 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB4_3 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB4_4 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB4_5 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB4_6 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB4_7 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB4_8 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB4_9 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB4_10 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB4_11 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB4_12 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB4_13 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB4_14 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB4_15 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB4_16 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB4_17 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB4_18 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB4_19 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB4_20 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB4_21 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB4_22 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB4_23 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB4_24 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB4_25 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB4_26 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB4_27 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB4_28 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB4_29 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB4_30 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB4_31 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XSD4 bit4 TRIM4 array_diode VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | to diode side while low
XSO4 bit4 trim_bar4 array_out VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | to output side while high

* array, bit 5
XAB5_0 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_1 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_2 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_3 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_4 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_5 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_6 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_7 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_8 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_9 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_10 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_11 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_12 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_13 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_14 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_15 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_16 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_17 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_18 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_19 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_20 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_21 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_22 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_23 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_24 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_25 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_26 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_27 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_28 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_29 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_30 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_31 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_32 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_33 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_34 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_35 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_36 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_37 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_38 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_39 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_40 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_41 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_42 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_43 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_44 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_45 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_46 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_47 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_48 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_49 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_50 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_51 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_52 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_53 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_54 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_55 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_56 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_57 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_58 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_59 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_60 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_61 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_62 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XAB5_63 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ size w=0.75 l=4 | switched unit, shaped by its narrow width
XSD5 bit5 TRIM5 array_diode VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | to diode side while low
XSO5 bit5 trim_bar5 array_out VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | to output side while high

* array diode and output cascodes
* IREF leaves through RACAS, so the cascode gate sits about 0.28 V below the array gate
* and the unit sources share it. The drop follows IREF, which spreads by a fifth over
* mismatch, so every cascode is short and wide: its low VSG keeps the array and unit
* sources saturated at the low end of IREF, where the trim range would otherwise shrink.
XMC1 agate IREF array_diode VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ size w=8 l=0.5 | array diode cascode, low VSG for headroom
XRACAS agate IREF VSS sky130_fd_pr__res_high_po W=0.35 L=700
XMC2 ncas IREF array_out VDD sky130_fd_pr__pfet_01v8 W=12 L=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ size w=12 l=0.5 | array output cascode, low VSG for headroom

* NMOS turnaround, 3:2
XRNCAS ncas ngate VSS sky130_fd_pr__res_high_po W=0.35 L=400
XN1CAS ngate ncas nmid1 VSS sky130_fd_pr__nfet_01v8 W=4.58 L=1 nf=1 ad=1.3282 as=1.3282 pd=9.74 ps=9.74 $ size gmid=22 id=600n l=1 | turnaround cascode
XN1A nmid1 ngate VSS VSS sky130_fd_pr__nfet_01v8 W=0.93 L=2 nf=1 ad=0.2697 as=0.2697 pd=2.44 ps=2.44 $ size gmid=20 id=200n l=2 | turnaround diode
XN1B nmid1 ngate VSS VSS sky130_fd_pr__nfet_01v8 W=0.93 L=2 nf=1 ad=0.2697 as=0.2697 pd=2.44 ps=2.44 $ size gmid=20 id=200n l=2 | turnaround diode
XN1C nmid1 ngate VSS VSS sky130_fd_pr__nfet_01v8 W=0.93 L=2 nf=1 ad=0.2697 as=0.2697 pd=2.44 ps=2.44 $ size gmid=20 id=200n l=2 | turnaround diode
XN2CAS ugate ncas nmid2 VSS sky130_fd_pr__nfet_01v8 W=3.06 L=1 nf=1 ad=0.8874 as=0.8874 pd=6.7 ps=6.7 $ size gmid=22 id=400n l=1 | turnaround cascode
XN2A nmid2 ngate VSS VSS sky130_fd_pr__nfet_01v8 W=0.93 L=2 nf=1 ad=0.2697 as=0.2697 pd=2.44 ps=2.44 $ size gmid=20 id=200n l=2 | turnaround output
XN2B nmid2 ngate VSS VSS sky130_fd_pr__nfet_01v8 W=0.93 L=2 nf=1 ad=0.2697 as=0.2697 pd=2.44 ps=2.44 $ size gmid=20 id=200n l=2 | turnaround output

* unit diode, a copy of a unit source
XUD umid_diode ugate VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ size w=14 l=1 | unit diode, a copy of a unit source
XUDC ugate IREF umid_diode VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ size w=8 l=0.5 | unit diode cascode, as the unit cascodes

* unit sources, QA first
* They are wide enough to stay near weak inversion up to word 63, so a threshold
* mismatch between QA's source and QB's eight gives a current ratio error that does
* not change with the word. At gm/ID 17 the error grew with the current and moved
* dVBE by a few tenths of a degree across the trim range.
XU0 umid0 ugate VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ size w=14 l=1 | unit source, wide for a steady gm/ID
XUC0 VEA IREF umid0 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ size w=8 l=0.5 | unit cascode, low VSG for headroom
XU1 umid1 ugate VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ size w=14 l=1 | unit source, wide for a steady gm/ID
XUC1 VEB IREF umid1 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ size w=8 l=0.5 | unit cascode, low VSG for headroom
XU2 umid2 ugate VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ size w=14 l=1 | unit source, wide for a steady gm/ID
XUC2 VEB IREF umid2 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ size w=8 l=0.5 | unit cascode, low VSG for headroom
XU3 umid3 ugate VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ size w=14 l=1 | unit source, wide for a steady gm/ID
XUC3 VEB IREF umid3 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ size w=8 l=0.5 | unit cascode, low VSG for headroom
XU4 umid4 ugate VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ size w=14 l=1 | unit source, wide for a steady gm/ID
XUC4 VEB IREF umid4 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ size w=8 l=0.5 | unit cascode, low VSG for headroom
XU5 umid5 ugate VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ size w=14 l=1 | unit source, wide for a steady gm/ID
XUC5 VEB IREF umid5 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ size w=8 l=0.5 | unit cascode, low VSG for headroom
XU6 umid6 ugate VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ size w=14 l=1 | unit source, wide for a steady gm/ID
XUC6 VEB IREF umid6 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ size w=8 l=0.5 | unit cascode, low VSG for headroom
XU7 umid7 ugate VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ size w=14 l=1 | unit source, wide for a steady gm/ID
XUC7 VEB IREF umid7 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ size w=8 l=0.5 | unit cascode, low VSG for headroom
XU8 umid8 ugate VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ size w=14 l=1 | unit source, wide for a steady gm/ID
XUC8 VEB IREF umid8 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ size w=8 l=0.5 | unit cascode, low VSG for headroom

* PNP pair, equal emitter areas, each split in two for the common centroid
XQA1 VSS VSS VEA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQA2 VSS VSS VEA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB1 VSS VSS VEB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB2 VSS VSS VEB sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends core
