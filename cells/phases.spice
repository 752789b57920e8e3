* phases: clock buffer, non-overlapping phases and delayed phases
.subckt phases VDD VSS CLK PH1 PH1D PH2 PH2D CMP

* PH1 while CLK is low and PH2 while it is high. Each phase waits for the other's
* delayed phase to fall, and then for a further delay (PH1X, PH2X), which sets the
* non-overlap. Slow edges come from stacks of long PMOS held on.

* clock buffer
XMB1P CKB CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMB1N CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMB2P CK CKB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMB2N CK CKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic

* non-overlapping pair
XMN1P1 N1M CK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMN1P2 A1 PH2X N1M VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMN1N1 A1 CK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMN1N2 A1 PH2X VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMN2P1 N2M CKB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMN2P2 A2 PH1X N2M VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMN2N1 A2 CKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMN2N2 A2 PH1X VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic

* PH1 driver
XMP1AP P1B A1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMP1AN P1B A1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMP1BP PH1 P1B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ size w=0.84 l=0.15 | phase driver
XMP1BN PH1 P1B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | phase driver

* comparator clock
* CMP runs from the start of PH1 to the start of PH1D. The comparator's reset kicks VCM
* and OUT, and must be over long before the right plates leave VCM at the end of PH1.
XMCMAP1 CMAM P1B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMCMAP2 CMN PH1D CMAM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMCMAN1 CMN P1B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMCMAN2 CMN PH1D VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMCMCP CMB CMN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMCMCN CMB CMN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMCMBP CMP CMB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ size w=0.84 l=0.15 | comparator clock driver
XMCMBN CMP CMB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | comparator clock driver

* PH2 driver
XMP2AP P2B A2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMP2AN P2B A2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMP2BP PH2 P2B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ size w=0.84 l=0.15 | phase driver
XMP2BN PH2 P2B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | phase driver

* PH1D rises late, so that BS has settled, and falls just after PH1
XMD1AP D1I PH1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMD1AN D1I PH1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMD1R1 D1R1 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=8 | delay resistor
XMD1R2 D1R2 VSS D1R1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=8 | delay resistor
XMD1R3 D1R3 VSS D1R2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=8 | delay resistor
XMD1R4 D1R4 VSS D1R3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=8 | delay resistor
XMD1S D1N D1I D1R4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | switch
XMD1D D1N D1I VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=1 | weak pull-down, a few ns
XCD1 D1N VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMD1BP D1M D1N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=1 | slow input, long against crowbar current
XMD1BN D1M D1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=1 | slow input, long against crowbar current
XMD1CP PH1D D1M VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ size w=0.84 l=0.15 | phase driver
XMD1CN PH1D D1M VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | phase driver

* PH2D follows PH2 by a few ns on both edges
XMD2AP D2I PH2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=1 | a few ns
XMD2AN D2I PH2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=1 | a few ns
XCD2 D2I VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XMD2BP D2M D2I VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=1 | a few ns
XMD2BN D2M D2I VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=1 | a few ns
XMD2CP D2O D2M VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMD2CN D2O D2M VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMD2DP PH2D D2O VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ size w=0.84 l=0.15 | phase driver
XMD2DN PH2D D2O VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | phase driver

* non-overlap delays, late on the falling edge
XMX1R1 X1R1 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=8 | delay resistor
XMX1R2 X1R2 VSS X1R1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=8 | delay resistor
XMX1S X1N PH1D X1R2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | switch
XMX1D X1N PH1D VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=1 | weak pull-down, a few ns
XCX1 X1N VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XMX1BP X1M X1N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=1 | slow input, long against crowbar current
XMX1BN X1M X1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=1 | slow input, long against crowbar current
XMX1CP X1O X1M VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMX1CN X1O X1M VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMX1DP PH1X X1O VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMX1DN PH1X X1O VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMX2R1 X2R1 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=8 | delay resistor
XMX2R2 X2R2 VSS X2R1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=8 | delay resistor
XMX2S X2N PH2D X2R2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | switch
XMX2D X2N PH2D VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=1 | weak pull-down, a few ns
XCX2 X2N VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XMX2BP X2M X2N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=1 | slow input, long against crowbar current
XMX2BN X2M X2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=1 | slow input, long against crowbar current
XMX2CP X2O X2M VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMX2CN X2O X2M VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMX2DP PH2X X2O VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMX2DN PH2X X2O VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic

CW1 PH1 VSS 2f $ wire estimate
CW2 PH2 VSS 2f $ wire estimate
CW3 PH1D VSS 2f $ wire estimate
CW4 PH2D VSS 2f $ wire estimate
.ends phases
