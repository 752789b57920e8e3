* ota: chopped two-stage Miller OTA, PMOS input pair
.subckt ota VDD VSS INP INN OUT VBN CHOP

* bias
XMB1 PB VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.51 L=2 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6 $ size gmid=15 id=400n l=2 | mirror of the bias reference
XMP0 PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=2.99 L=2 nf=1 ad=0.8671 as=0.8671 pd=6.56 ps=6.56 $ size gmid=15 id=400n l=2 | PMOS reference, low VDSsat

* chop phases
* Both switch sets are driven from inverters of their own, so the two states see
* equal gate drive. The long inverters delay the swap by a few ns, which keeps it
* clear of the PH2 switches opening on the same clock edge.
XMCAP CHOPB CHOP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=1 | slow inverter, delays the swap
XMCAN CHOPB CHOP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=1 | slow inverter, delays the swap
XMCBP CHOPI CHOPB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=1 | slow inverter, delays the swap
XMCBN CHOPI CHOPB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=1 | slow inverter, delays the swap

* tail, two units
XMT1 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=2.99 L=2 nf=1 ad=0.8671 as=0.8671 pd=6.56 ps=6.56 $ size gmid=15 id=400n l=2 | tail unit, low VDSsat for headroom
XMT2 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=2.99 L=2 nf=1 ad=0.8671 as=0.8671 pd=6.56 ps=6.56 $ size gmid=15 id=400n l=2 | tail unit, low VDSsat for headroom

* input chopper
XSI1 G1 CHOPB INN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | input near 0.3 V, small for low injection
XSI2 G2 CHOPB INP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | input near 0.3 V, small for low injection
XSI3 G1 CHOPI INP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | input near 0.3 V, small for low injection
XSI4 G2 CHOPI INN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | input near 0.3 V, small for low injection

* input pair and mirror load
XM1 D1 G1 TAIL VDD sky130_fd_pr__pfet_01v8 W=3.97 L=1 nf=1 ad=1.1513 as=1.1513 pd=8.52 ps=8.52 $ size gmid=17 id=400n l=1 | input pair, weak inversion for gm
XM2 D2 G2 TAIL VDD sky130_fd_pr__pfet_01v8 W=3.97 L=1 nf=1 ad=1.1513 as=1.1513 pd=8.52 ps=8.52 $ size gmid=17 id=400n l=1 | input pair, weak inversion for gm
XM3 D1 MG S3 VSS sky130_fd_pr__nfet_01v8 W=0.51 L=2 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6 $ size gmid=15 id=400n l=2 | mirror load
XM4 D2 MG S4 VSS sky130_fd_pr__nfet_01v8 W=0.51 L=2 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6 $ size gmid=15 id=400n l=2 | mirror load

* Mirror degeneration. About 250 kohm (gm R near 1.5) cuts the loads' 1/f noise at the
* input by about 6 in power, where a longer load would move the mirror pole into the
* reset cycle's crossing. The resistors' own noise is white in the kit's model.
XRS3 S3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=250
XRS4 S4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=250

* Mirror diode and second-stage input. With CHOP low D1 is the diode and D2 drives X,
* with CHOP high the reverse. The switches carry no DC current.
XSD1 MG CHOPB D1 VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ size w=1.68 l=0.15 | diode side, wide for overdrive at the degenerated mirror's level
XSD2 MG CHOPI D2 VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ size w=1.68 l=0.15 | diode side, wide for overdrive at the degenerated mirror's level
XSX1 X CHOPB D2 VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ size w=1.68 l=0.15 | output side, in series with the nulling resistor, wide as above
XSX2 X CHOPI D1 VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ size w=1.68 l=0.15 | output side, in series with the nulling resistor, wide as above

* second stage, two units each side
XM6A OUT X S6 VSS sky130_fd_pr__nfet_01v8 W=0.51 L=2 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6 $ size gmid=15 id=400n l=2 | gain stage, matches load for low offset
XM6B OUT X S6 VSS sky130_fd_pr__nfet_01v8 W=0.51 L=2 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6 $ size gmid=15 id=400n l=2 | gain stage, matches load for low offset
XM7A OUT PB VDD VDD sky130_fd_pr__pfet_01v8 W=2.99 L=2 nf=1 ad=0.8671 as=0.8671 pd=6.56 ps=6.56 $ size gmid=15 id=400n l=2 | output current source unit
XM7B OUT PB VDD VDD sky130_fd_pr__pfet_01v8 W=2.99 L=2 nf=1 ad=0.8671 as=0.8671 pd=6.56 ps=6.56 $ size gmid=15 id=400n l=2 | output current source unit

* The gain stage carries the mirror's degeneration too, so X sits at the diode's level.
* An unmatched stage leaves an offset that the chop cannot cancel. The capacitor gives
* back its gm from a few MHz. A larger one leaves a slow settling tail in PH2.
XRS6A S6 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=250
XRS6B S6 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=250
XCS6 S6 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* compensation
XRZ X Z VSS sky130_fd_pr__res_high_po w=0.35 l=280
XCC Z OUT sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5

CW1 X VSS 2f $ wire estimate
CW2 OUT VSS 3f $ wire estimate
CW3 TAIL VSS 2f $ wire estimate
CW4 D1 VSS 1f $ wire estimate
CW5 D2 VSS 1f $ wire estimate
CW6 MG VSS 1f $ wire estimate
CW7 G1 VSS 1f $ wire estimate
CW8 G2 VSS 1f $ wire estimate
CW9 S3 VSS 1f $ wire estimate
CW10 S4 VSS 1f $ wire estimate
.ends ota
