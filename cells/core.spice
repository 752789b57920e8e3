* PNP core with 6-bit complementary trim array
* typed out by core_gen.py (A = 87, B = 37), then sized by the gm/ID tool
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
XAD0 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAD1 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAD2 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAD3 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAD4 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAD5 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAD6 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAD7 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAD8 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAD9 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAD10 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAD11 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAD12 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAD13 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAD14 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAD15 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAD16 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAD17 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAD18 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAD19 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAD20 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAD21 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAD22 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAD23 array_diode agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion

* array, fixed output-side units
XAO0 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO1 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO2 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO3 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO4 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO5 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO6 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO7 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO8 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO9 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO10 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO11 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO12 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO13 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO14 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO15 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO16 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO17 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO18 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO19 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO20 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO21 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO22 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO23 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO24 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO25 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO26 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO27 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO28 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO29 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO30 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO31 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO32 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO33 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO34 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO35 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAO36 array_out agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion

* array, bit 0
XAB0_0 bit0 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XSD0 bit0 TRIM0 array_diode VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | to diode side while low
XSO0 bit0 trim_bar0 array_out VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | to output side while high

* array, bit 1
XAB1_0 bit1 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB1_1 bit1 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XSD1 bit1 TRIM1 array_diode VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | to diode side while low
XSO1 bit1 trim_bar1 array_out VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | to output side while high

* array, bit 2
XAB2_0 bit2 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB2_1 bit2 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB2_2 bit2 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB2_3 bit2 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XSD2 bit2 TRIM2 array_diode VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | to diode side while low
XSO2 bit2 trim_bar2 array_out VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | to output side while high

* array, bit 3
XAB3_0 bit3 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB3_1 bit3 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB3_2 bit3 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB3_3 bit3 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB3_4 bit3 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB3_5 bit3 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB3_6 bit3 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB3_7 bit3 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XSD3 bit3 TRIM3 array_diode VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | to diode side while low
XSO3 bit3 trim_bar3 array_out VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | to output side while high

* array, bit 4
XAB4_0 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB4_1 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB4_2 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB4_3 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB4_4 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB4_5 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB4_6 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB4_7 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB4_8 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB4_9 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB4_10 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB4_11 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB4_12 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB4_13 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB4_14 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB4_15 bit4 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XSD4 bit4 TRIM4 array_diode VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | to diode side while low
XSO4 bit4 trim_bar4 array_out VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | to output side while high

* array, bit 5
XAB5_0 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB5_1 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB5_2 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB5_3 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB5_4 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB5_5 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB5_6 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB5_7 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB5_8 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB5_9 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB5_10 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB5_11 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB5_12 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB5_13 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB5_14 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB5_15 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB5_16 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB5_17 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB5_18 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB5_19 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB5_20 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB5_21 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB5_22 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB5_23 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB5_24 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB5_25 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB5_26 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB5_27 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB5_28 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB5_29 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB5_30 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XAB5_31 bit5 agate VDD VDD sky130_fd_pr__pfet_01v8 W=1.06 L=8 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ size gmid=17 id=7.3n l=8 | array unit, weak inversion
XSD5 bit5 TRIM5 array_diode VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | to diode side while low
XSO5 bit5 trim_bar5 array_out VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | to output side while high

* array diode and output cascodes
* IREF leaves through RACAS, so the cascode gate sits a fixed 0.28 V below the array gate
* and the unit sources share it.
XMC1 agate IREF array_diode VDD sky130_fd_pr__pfet_01v8 W=3.97 L=1 nf=1 ad=1.1513 as=1.1513 pd=8.52 ps=8.52 $ size gmid=17 id=400n l=1 | array diode cascode
XRACAS agate IREF VSS sky130_fd_pr__res_high_po W=0.35 L=700
XMC2 ncas IREF array_out VDD sky130_fd_pr__pfet_01v8 W=4.96 L=1 nf=1 ad=1.4384 as=1.4384 pd=10.5 ps=10.5 $ size gmid=17 id=500n l=1 | array output cascode

* NMOS turnaround, 5:4
XRNCAS ncas ngate VSS sky130_fd_pr__res_high_po W=0.35 L=400
XN1CAS ngate ncas nmid1 VSS sky130_fd_pr__nfet_01v8 W=3.82 L=1 nf=1 ad=1.1078 as=1.1078 pd=8.22 ps=8.22 $ size gmid=22 id=500n l=1 | turnaround cascode
XN1A nmid1 ngate VSS VSS sky130_fd_pr__nfet_01v8 W=0.47 L=2 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ size gmid=20 id=100n l=2 | turnaround diode
XN1B nmid1 ngate VSS VSS sky130_fd_pr__nfet_01v8 W=0.47 L=2 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ size gmid=20 id=100n l=2 | turnaround diode
XN1C nmid1 ngate VSS VSS sky130_fd_pr__nfet_01v8 W=0.47 L=2 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ size gmid=20 id=100n l=2 | turnaround diode
XN1D nmid1 ngate VSS VSS sky130_fd_pr__nfet_01v8 W=0.47 L=2 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ size gmid=20 id=100n l=2 | turnaround diode
XN1E nmid1 ngate VSS VSS sky130_fd_pr__nfet_01v8 W=0.47 L=2 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ size gmid=20 id=100n l=2 | turnaround diode
XN2CAS ugate ncas nmid2 VSS sky130_fd_pr__nfet_01v8 W=3.06 L=1 nf=1 ad=0.8874 as=0.8874 pd=6.7 ps=6.7 $ size gmid=22 id=400n l=1 | turnaround cascode
XN2A nmid2 ngate VSS VSS sky130_fd_pr__nfet_01v8 W=0.47 L=2 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ size gmid=20 id=100n l=2 | turnaround output
XN2B nmid2 ngate VSS VSS sky130_fd_pr__nfet_01v8 W=0.47 L=2 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ size gmid=20 id=100n l=2 | turnaround output
XN2C nmid2 ngate VSS VSS sky130_fd_pr__nfet_01v8 W=0.47 L=2 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ size gmid=20 id=100n l=2 | turnaround output
XN2D nmid2 ngate VSS VSS sky130_fd_pr__nfet_01v8 W=0.47 L=2 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ size gmid=20 id=100n l=2 | turnaround output

* unit diode, a copy of a unit source
XUD umid_diode ugate VDD VDD sky130_fd_pr__pfet_01v8 W=9.35 L=2 nf=1 ad=2.7115 as=2.7115 pd=19.28 ps=19.28 $ size gmid=17 id=400n l=2 | unit diode
XUDC ugate IREF umid_diode VDD sky130_fd_pr__pfet_01v8 W=3.97 L=1 nf=1 ad=1.1513 as=1.1513 pd=8.52 ps=8.52 $ size gmid=17 id=400n l=1 | unit diode cascode

* unit sources, QA first
XU0 umid0 ugate VDD VDD sky130_fd_pr__pfet_01v8 W=9.35 L=2 nf=1 ad=2.7115 as=2.7115 pd=19.28 ps=19.28 $ size gmid=17 id=400n l=2 | unit source
XUC0 VEA IREF umid0 VDD sky130_fd_pr__pfet_01v8 W=3.97 L=1 nf=1 ad=1.1513 as=1.1513 pd=8.52 ps=8.52 $ size gmid=17 id=400n l=1 | unit cascode
XU1 umid1 ugate VDD VDD sky130_fd_pr__pfet_01v8 W=9.35 L=2 nf=1 ad=2.7115 as=2.7115 pd=19.28 ps=19.28 $ size gmid=17 id=400n l=2 | unit source
XUC1 VEB IREF umid1 VDD sky130_fd_pr__pfet_01v8 W=3.97 L=1 nf=1 ad=1.1513 as=1.1513 pd=8.52 ps=8.52 $ size gmid=17 id=400n l=1 | unit cascode
XU2 umid2 ugate VDD VDD sky130_fd_pr__pfet_01v8 W=9.35 L=2 nf=1 ad=2.7115 as=2.7115 pd=19.28 ps=19.28 $ size gmid=17 id=400n l=2 | unit source
XUC2 VEB IREF umid2 VDD sky130_fd_pr__pfet_01v8 W=3.97 L=1 nf=1 ad=1.1513 as=1.1513 pd=8.52 ps=8.52 $ size gmid=17 id=400n l=1 | unit cascode
XU3 umid3 ugate VDD VDD sky130_fd_pr__pfet_01v8 W=9.35 L=2 nf=1 ad=2.7115 as=2.7115 pd=19.28 ps=19.28 $ size gmid=17 id=400n l=2 | unit source
XUC3 VEB IREF umid3 VDD sky130_fd_pr__pfet_01v8 W=3.97 L=1 nf=1 ad=1.1513 as=1.1513 pd=8.52 ps=8.52 $ size gmid=17 id=400n l=1 | unit cascode
XU4 umid4 ugate VDD VDD sky130_fd_pr__pfet_01v8 W=9.35 L=2 nf=1 ad=2.7115 as=2.7115 pd=19.28 ps=19.28 $ size gmid=17 id=400n l=2 | unit source
XUC4 VEB IREF umid4 VDD sky130_fd_pr__pfet_01v8 W=3.97 L=1 nf=1 ad=1.1513 as=1.1513 pd=8.52 ps=8.52 $ size gmid=17 id=400n l=1 | unit cascode
XU5 umid5 ugate VDD VDD sky130_fd_pr__pfet_01v8 W=9.35 L=2 nf=1 ad=2.7115 as=2.7115 pd=19.28 ps=19.28 $ size gmid=17 id=400n l=2 | unit source
XUC5 VEB IREF umid5 VDD sky130_fd_pr__pfet_01v8 W=3.97 L=1 nf=1 ad=1.1513 as=1.1513 pd=8.52 ps=8.52 $ size gmid=17 id=400n l=1 | unit cascode
XU6 umid6 ugate VDD VDD sky130_fd_pr__pfet_01v8 W=9.35 L=2 nf=1 ad=2.7115 as=2.7115 pd=19.28 ps=19.28 $ size gmid=17 id=400n l=2 | unit source
XUC6 VEB IREF umid6 VDD sky130_fd_pr__pfet_01v8 W=3.97 L=1 nf=1 ad=1.1513 as=1.1513 pd=8.52 ps=8.52 $ size gmid=17 id=400n l=1 | unit cascode
XU7 umid7 ugate VDD VDD sky130_fd_pr__pfet_01v8 W=9.35 L=2 nf=1 ad=2.7115 as=2.7115 pd=19.28 ps=19.28 $ size gmid=17 id=400n l=2 | unit source
XUC7 VEB IREF umid7 VDD sky130_fd_pr__pfet_01v8 W=3.97 L=1 nf=1 ad=1.1513 as=1.1513 pd=8.52 ps=8.52 $ size gmid=17 id=400n l=1 | unit cascode
XU8 umid8 ugate VDD VDD sky130_fd_pr__pfet_01v8 W=9.35 L=2 nf=1 ad=2.7115 as=2.7115 pd=19.28 ps=19.28 $ size gmid=17 id=400n l=2 | unit source
XUC8 VEB IREF umid8 VDD sky130_fd_pr__pfet_01v8 W=3.97 L=1 nf=1 ad=1.1513 as=1.1513 pd=8.52 ps=8.52 $ size gmid=17 id=400n l=1 | unit cascode

* PNP pair, equal emitter areas
XQA VSS VSS VEA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB VSS VSS VEB sky130_fd_pr__pnp_05v5_W3p40L3p40

* wire loads
CW1 VEA VSS 20f $ wire estimate
CW2 VEB VSS 20f $ wire estimate
CW3 agate VSS 20f $ wire estimate
CW4 ugate VSS 10f $ wire estimate
CW5 IREF VSS 10f $ wire estimate
.ends core
