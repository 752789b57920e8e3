* ota: two-stage Miller OTA, PMOS input pair
.subckt ota VDD VSS INP INN OUT VBN

* bias
XMB1 PB VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.51 L=2 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6 $ size gmid=15 id=400n l=2 | mirror of the bias reference
XMP0 PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=2.99 L=2 nf=1 ad=0.8671 as=0.8671 pd=6.56 ps=6.56 $ size gmid=15 id=400n l=2 | PMOS reference, low VDSsat

* tail, two units
XMT1 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=2.99 L=2 nf=1 ad=0.8671 as=0.8671 pd=6.56 ps=6.56 $ size gmid=15 id=400n l=2 | tail unit, low VDSsat for headroom
XMT2 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=2.99 L=2 nf=1 ad=0.8671 as=0.8671 pd=6.56 ps=6.56 $ size gmid=15 id=400n l=2 | tail unit, low VDSsat for headroom

* input pair and mirror load
XM1 D1 INN TAIL VDD sky130_fd_pr__pfet_01v8 W=3.97 L=1 nf=1 ad=1.1513 as=1.1513 pd=8.52 ps=8.52 $ size gmid=17 id=400n l=1 | input pair, weak inversion for gm
XM2 X INP TAIL VDD sky130_fd_pr__pfet_01v8 W=3.97 L=1 nf=1 ad=1.1513 as=1.1513 pd=8.52 ps=8.52 $ size gmid=17 id=400n l=1 | input pair, weak inversion for gm
XM3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.51 L=2 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6 $ size gmid=15 id=400n l=2 | load diode
XM4 X D1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.51 L=2 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6 $ size gmid=15 id=400n l=2 | load mirror

* second stage, two units each side
XM6A OUT X VSS VSS sky130_fd_pr__nfet_01v8 W=0.51 L=2 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6 $ size gmid=15 id=400n l=2 | gain stage, matches load for low offset
XM6B OUT X VSS VSS sky130_fd_pr__nfet_01v8 W=0.51 L=2 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6 $ size gmid=15 id=400n l=2 | gain stage, matches load for low offset
XM7A OUT PB VDD VDD sky130_fd_pr__pfet_01v8 W=2.99 L=2 nf=1 ad=0.8671 as=0.8671 pd=6.56 ps=6.56 $ size gmid=15 id=400n l=2 | output current source unit
XM7B OUT PB VDD VDD sky130_fd_pr__pfet_01v8 W=2.99 L=2 nf=1 ad=0.8671 as=0.8671 pd=6.56 ps=6.56 $ size gmid=15 id=400n l=2 | output current source unit

* compensation
XRZ X Z VSS sky130_fd_pr__res_high_po w=0.35 l=140
XCC Z OUT sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6

CW1 X VSS 2f $ wire estimate
CW2 OUT VSS 3f $ wire estimate
CW3 TAIL VSS 2f $ wire estimate
.ends ota
