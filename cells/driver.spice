* Logic-to-analog line driver
.subckt driver VDD VSS A Y
XMN1 AB A VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ size w=0.65 l=0.15 | first stage, standard-cell input load
XMP1 AB A VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ size w=1 l=0.15 | first stage, balanced edges
XMN2 Y AB VSS VSS sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ size w=1.3 l=0.15 | output stage, a few ns into the switch gates
XMP2 Y AB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ size w=2 l=0.15 | output stage, balanced edges
.ends driver
