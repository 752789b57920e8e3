* beta-multiplier bias with VCM buffer
.subckt bias VDD VSS IREF VBN VCM

* multiplier, NMOS side
XM1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.51 L=2 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6 $ size gmid=15 id=400n l=2 | reference diode, shared VBN
XM2 degen_drain VBN degen VSS sky130_fd_pr__nfet_01v8 W=5.26 L=2 nf=1 ad=1.5254 as=1.5254 pd=11.1 ps=11.1 $ size gmid=23 id=200n l=2 | wide side of the multiplier
XRDEGEN degen VSS VSS sky130_fd_pr__res_high_po W=0.35 L=585
XM2C ncas_drain ncas degen_drain VSS sky130_fd_pr__nfet_01v8 W=2.89 L=1 nf=1 ad=0.8381 as=0.8381 pd=6.36 ps=6.36 $ size gmid=23 id=200n l=1 | cascode, holds M2 drain off the supply

* multiplier, PMOS side
* The PMOS cascode gates hang below the mirror gate by the drop across RPCAS, which
* keeps about 0.13 V on the mirror devices at 1.62 V and ss, where VSG is near 1 V.
XRPCAS pgate ncas_drain VSS sky130_fd_pr__res_high_po W=0.35 L=800
XMP2 pmid2 pgate VDD VDD sky130_fd_pr__pfet_01v8 W=23.87 L=1 nf=1 ad=6.9223 as=6.9223 pd=48.32 ps=48.32 $ size gmid=17.5 id=200n l=1 | mirror unit, diode side
XMP2C pgate ncas_drain pmid2 VDD sky130_fd_pr__pfet_01v8 W=23.87 L=1 nf=1 ad=6.9223 as=6.9223 pd=48.32 ps=48.32 $ size gmid=17.5 id=200n l=1 | mirror cascode
XMP1A pmid1 pgate VDD VDD sky130_fd_pr__pfet_01v8 W=23.87 L=1 nf=1 ad=6.9223 as=6.9223 pd=48.32 ps=48.32 $ size gmid=17.5 id=200n l=1 | mirror unit, VBN branch
XMP1B pmid1 pgate VDD VDD sky130_fd_pr__pfet_01v8 W=23.87 L=1 nf=1 ad=6.9223 as=6.9223 pd=48.32 ps=48.32 $ size gmid=17.5 id=200n l=1 | mirror unit, VBN branch
XMP1CA buffer_ref ncas_drain pmid1 VDD sky130_fd_pr__pfet_01v8 W=23.87 L=1 nf=1 ad=6.9223 as=6.9223 pd=48.32 ps=48.32 $ size gmid=17.5 id=200n l=1 | mirror cascode
XMP1CB buffer_ref ncas_drain pmid1 VDD sky130_fd_pr__pfet_01v8 W=23.87 L=1 nf=1 ad=6.9223 as=6.9223 pd=48.32 ps=48.32 $ size gmid=17.5 id=200n l=1 | mirror cascode

* cascode and buffer reference taps above VBN
XRTOP buffer_ref ncas VSS sky130_fd_pr__res_high_po W=0.35 L=200
XRBOT ncas VBN VSS sky130_fd_pr__res_high_po W=0.35 L=320

* IREF sink
XM3 iref_mid VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.51 L=2 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6 $ size gmid=15 id=400n l=2 | copy of the reference diode
XM3C IREF ncas iref_mid VSS sky130_fd_pr__nfet_01v8 W=5.79 L=1 nf=1 ad=1.6791 as=1.6791 pd=12.16 ps=12.16 $ size gmid=23 id=400n l=1 | cascode against core supply swing

* VCM buffer, flipped voltage follower
* It runs at 1 uA because the plates hand VCM about 10 fC at the start of every
* PH1D, and at 0.4 uA its recovery dragged the emitters 0.3 mV off at the sampling instant.
XMPFA pmidf pgate VDD VDD sky130_fd_pr__pfet_01v8 W=23.87 L=1 nf=1 ad=6.9223 as=6.9223 pd=48.32 ps=48.32 $ size gmid=17.5 id=200n l=1 | follower current
XMPFB pmidf pgate VDD VDD sky130_fd_pr__pfet_01v8 W=23.87 L=1 nf=1 ad=6.9223 as=6.9223 pd=48.32 ps=48.32 $ size gmid=17.5 id=200n l=1 | follower current
XMPFC pmidf pgate VDD VDD sky130_fd_pr__pfet_01v8 W=23.87 L=1 nf=1 ad=6.9223 as=6.9223 pd=48.32 ps=48.32 $ size gmid=17.5 id=200n l=1 | follower current
XMPFD pmidf pgate VDD VDD sky130_fd_pr__pfet_01v8 W=23.87 L=1 nf=1 ad=6.9223 as=6.9223 pd=48.32 ps=48.32 $ size gmid=17.5 id=200n l=1 | follower current
XMPFE pmidf pgate VDD VDD sky130_fd_pr__pfet_01v8 W=23.87 L=1 nf=1 ad=6.9223 as=6.9223 pd=48.32 ps=48.32 $ size gmid=17.5 id=200n l=1 | follower current
XMPFCA follow ncas_drain pmidf VDD sky130_fd_pr__pfet_01v8 W=23.87 L=1 nf=1 ad=6.9223 as=6.9223 pd=48.32 ps=48.32 $ size gmid=17.5 id=200n l=1 | mirror cascode
XMPFCB follow ncas_drain pmidf VDD sky130_fd_pr__pfet_01v8 W=23.87 L=1 nf=1 ad=6.9223 as=6.9223 pd=48.32 ps=48.32 $ size gmid=17.5 id=200n l=1 | mirror cascode
XMPFCC follow ncas_drain pmidf VDD sky130_fd_pr__pfet_01v8 W=23.87 L=1 nf=1 ad=6.9223 as=6.9223 pd=48.32 ps=48.32 $ size gmid=17.5 id=200n l=1 | mirror cascode
XMPFCD follow ncas_drain pmidf VDD sky130_fd_pr__pfet_01v8 W=23.87 L=1 nf=1 ad=6.9223 as=6.9223 pd=48.32 ps=48.32 $ size gmid=17.5 id=200n l=1 | mirror cascode
XMPFCE follow ncas_drain pmidf VDD sky130_fd_pr__pfet_01v8 W=23.87 L=1 nf=1 ad=6.9223 as=6.9223 pd=48.32 ps=48.32 $ size gmid=17.5 id=200n l=1 | mirror cascode
XMF1 follow buffer_ref VCM VSS sky130_fd_pr__nfet_01v8 W=16.91 L=2 nf=1 ad=4.9039 as=4.9039 pd=34.4 ps=34.4 $ size gmid=22.5 id=1u l=2 | follower, sets VCM near 0.3 V
XMF2 VCM follow VSS VSS sky130_fd_pr__nfet_01v8 W=4.49 L=1 nf=1 ad=1.3021 as=1.3021 pd=9.56 ps=9.56 $ size gmid=21 id=1u l=1 | shunt device, sinks plate charge

* Compensation sits on the follower's drain with a series zero, so VCM needs no decoupling
* capacitor and settles within a phase for plate loads of 0.1 to 0.4 pF.
XRZ follow comp VSS sky130_fd_pr__res_high_po W=0.35 L=100
XCC comp VSS sky130_fd_pr__cap_mim_m3_1 W=15 L=15

* start-up
* MSP is on only while VBN is low and the mirror gate is high, so it draws leakage once running.
* A returning supply lifts the start node through CKICK, so charge that an outage leaves
* on VBN cannot hold MSN on and the kick off. Only a running VBN ends the kick quickly.
XMS1 pgate start VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=1 | pulls the mirror gate down
XMSP start VBN pgate VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=4 | senses the zero-current state
XMSN start VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size w=0.42 l=2 | releases start-up
XCKICK start VDD sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* wire loads
CW1 VBN VSS 10f $ wire estimate
CW2 VCM VSS 10f $ wire estimate
CW3 IREF VSS 5f $ wire estimate
CW4 pgate VSS 3f $ wire estimate
.ends bias
