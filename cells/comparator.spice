* comparator: StrongARM with PMOS inputs and SR latch
.subckt comparator VDD VSS INP INN CMP RST BS

* INP takes the integrator's OUT and INN takes VCM, so BS = 1 when OUT is below VCM.
* RST high holds BS at 1 and keeps the StrongARM from deciding.

* Preset. RSTB falls as soon as RST rises and rises some ns after RST falls, so the StrongARM stays
* in reset until CMP has fallen even when RST is released before the end of PH1.
XMIP RSTS RST VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=8 | slow release of the preset
XMIN RSTS RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XCRS RSTS VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XMJP RSTX RSTS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=1 | slow input, long against crowbar current
XMJN RSTX RSTS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=1 | slow input, long against crowbar current
XMKP RSTB RSTX VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMKN RSTB RSTX VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic

* clock, held off during the preset
XMCP1 CMPB CMP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=1 | slow tail edge
XMCP2 CMPB RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=1 | slow tail edge
XMCN1 CMPB CMP CM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=1 | slow tail edge
XMCN2 CM RSTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=1 | slow tail edge

* StrongARM, evaluates while CMP is high
XMT T CMPB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=4 | weak tail, decision over a few ns
XM1 X INP T VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ size w=1 l=0.15 | input pair, inputs near 0.3 V
XM2 Y INN T VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ size w=1 l=0.15 | input pair, inputs near 0.3 V
XM3 OA OB X VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | latch
XM4 OB OA Y VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | latch
XM5 OA OB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | latch
XM6 OB OA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | latch
XMR1 X CMPB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | reset
XMR2 Y CMPB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | reset
XMR3 OA CMPB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | reset
XMR4 OB CMPB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | reset

* Equal inverters on both outputs. Unequal loads on OA and OB give a dynamic offset of
* several mV while both outputs rise together.
XMAP SN OA VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | output buffer
XMAN SN OA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | output buffer
XMBP RN OB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | output buffer
XMBN RN OB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | output buffer

* SR latch, Q = NAND(SN, QB, RSTB), QB = NAND(RN, Q)
XMLP1 Q SN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMLP2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMLP3 Q RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMLN1 Q SN L1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMLN2 L1 QB L2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMLN3 L2 RSTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMLP4 QB RN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMLP5 QB Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMLN4 QB RN L3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMLN5 L3 Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic

* output buffer
XMOP1 QN Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMON1 QN Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | logic
XMOP2 BS QN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ size w=0.84 l=0.15 | drives the integrator gates
XMON2 BS QN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=0.15 | drives the integrator gates

CW1 BS VSS 3f $ wire estimate
.ends comparator
