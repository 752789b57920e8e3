* integrator: switched-capacitor integrator, MIM units, switches and drivers
.subckt integrator VDD VSS VEA VEB VCM SUM OUT PH1 PH1D PH2 PH2D BS RST

* Switch gates. BS = 1 selects the VBE branch (A), BS = 0 the dVBE branch (B).
*   left plate to VEA   GA1 = PH1D & BS         GB1 = PH1D & !BS
*   right plate to VCM  GA2 = PH1 & PH1D & BS   GB2 = PH1 & PH1D & !BS
*   left plate          GA3 = PH2D & BS (VSS)   GB3 = PH2D & !BS (VEB)
*   right plate to SUM  GA4 = PH2 & BS          GB4 = PH2 & !BS
*   Cint shorted        RST
* The right plate leaves VCM at the fall of PH1, before the left plate opens on PH1D,
* and it joins VCM only once PH1D has risen, after BS has settled for this cycle.

* BS inverter
XMBP BSB BS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMBN BSB BS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic

* gate drivers, VBE branch
XMGA1P1 NGA1 PH1D VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGA1P2 NGA1 BS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGA1N1 NGA1 PH1D MGA1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGA1N2 MGA1 BS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGA1P3 GA1 NGA1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | switch driver
XMGA1N3 GA1 NGA1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | switch driver
XMGA2P1 NGA2 PH1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGA2P2 NGA2 PH1D VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGA2P3 NGA2 BS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGA2N1 NGA2 PH1 M1GA2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGA2N2 M1GA2 PH1D M2GA2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGA2N3 M2GA2 BS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGA2P4 GA2 NGA2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | switch driver
XMGA2N4 GA2 NGA2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | switch driver
XMGA3P1 NGA3 PH2D VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGA3P2 NGA3 BS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGA3N1 NGA3 PH2D MGA3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGA3N2 MGA3 BS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGA3P3 GA3 NGA3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | switch driver
XMGA3N3 GA3 NGA3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | switch driver
XMGA4P1 NGA4 PH2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGA4P2 NGA4 BS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGA4N1 NGA4 PH2 MGA4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGA4N2 MGA4 BS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGA4P3 GA4 NGA4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | switch driver
XMGA4N3 GA4 NGA4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | switch driver

* gate drivers, dVBE branch
XMGB1P1 NGB1 PH1D VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGB1P2 NGB1 BSB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGB1N1 NGB1 PH1D MGB1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGB1N2 MGB1 BSB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGB1P3 GB1 NGB1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | switch driver
XMGB1N3 GB1 NGB1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | switch driver
XMGB2P1 NGB2 PH1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGB2P2 NGB2 PH1D VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGB2P3 NGB2 BSB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGB2N1 NGB2 PH1 M1GB2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGB2N2 M1GB2 PH1D M2GB2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGB2N3 M2GB2 BSB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGB2P4 GB2 NGB2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | switch driver
XMGB2N4 GB2 NGB2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | switch driver
XMGB3P1 NGB3 PH2D VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGB3P2 NGB3 BSB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGB3N1 NGB3 PH2D MGB3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGB3N2 MGB3 BSB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGB3P3 GB3 NGB3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | switch driver
XMGB3N3 GB3 NGB3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | switch driver
XMGB4P1 NGB4 PH2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGB4P2 NGB4 BSB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGB4N1 NGB4 PH2 MGB4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGB4N2 MGB4 BSB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMGB4P3 GB4 NGB4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | switch driver
XMGB4N3 GB4 NGB4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | switch driver

* VBE branch switches
XSA1 LA GA1 VEA VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ size w=2 l=0.5 | left plate, low overdrive at VEA, sized at slow_cold
XSA2 RA GA2 VCM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | right plate at VCM, small for low injection
XSA3 LA GA3 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ size w=2 l=0.5 | left plate to VSS
XSA4 RA GA4 SUM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | right plate at SUM, small for low injection

* dVBE branch switches
XSB1 LB GB1 VEA VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ size w=2 l=0.5 | left plate, low overdrive at VEA, sized at slow_cold
XSB2 RB GB2 VCM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | right plate at VCM, small for low injection
XSB3 LB GB3 VEB VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ size w=2 l=0.5 | left plate, low overdrive at VEB, sized at slow_cold
XSB4 RB GB4 SUM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | right plate at SUM, small for low injection

* reset of Cint
XSR SUM RST OUT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.5 | short for low injection, long enough for low leakage at 70 C

* Cu for VBE, alpha = 12 units for dVBE, Cint = 8 units
* The bottom plate (c1, metal 3) sits on the driven side of every unit.
XCA RA LA sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCB1 RB LB sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCB2 RB LB sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCB3 RB LB sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCB4 RB LB sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCB5 RB LB sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCB6 RB LB sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCB7 RB LB sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCB8 RB LB sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCB9 RB LB sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCB10 RB LB sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCB11 RB LB sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCB12 RB LB sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCI1 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCI2 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCI3 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCI4 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCI5 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCI6 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCI7 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCI8 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

* Right-plate ballast. When a left-plate switch opens at the end of PH1D, its channel charge
* moves both plates of the now floating capacitor. Without ballast the right plate dips
* below VSS and loses charge through its junctions, about 3 % of a dVBE transfer at fast_hot.
XCRA RA VSS sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCRB1 RB VSS sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCRB2 RB VSS sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

CW1 SUM VSS 5f $ wire estimate
CW2 RA VSS 1f $ wire estimate
CW3 RB VSS 2f $ wire estimate
CW4 LA VSS 2f $ wire estimate
CW5 LB VSS 6f $ wire estimate
CW6 OUT VSS 4f $ wire estimate
.ends integrator
