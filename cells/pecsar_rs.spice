* ---------------------------------------------------------------------------
* pecsar_rs.spice  input inverters and NOR RS latch
* ---------------------------------------------------------------------------
* Junctions: ad = as = 0.29*w, pd = ps = 2*(w + 0.29), single finger.
* INP and INN are the precharged-high latch outputs. Both high gives S = R = 0,
* which the NOR latch holds, so the decision survives every precharge.

.subckt pecsar_rs INP INN OUT OUTB VDD VSS

* input inverters
* A weak PMOS puts the trip point below the latch's early common-mode dip.
XMSN  S    INN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMSP  S    INN  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRN  R    INP  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMRP  R    INP  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUT = NOR(R, OUTB)
XMQN1 OUT  R    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMQN2 OUT  OUTB VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMQP1 QM   R    VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
XMQP2 OUT  OUTB QM   VDD  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58

* OUTB = NOR(S, OUT)
XMBN1 OUTB S    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMBN2 OUTB OUT  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMBP1 BM   S    VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
XMBP2 OUTB OUT  BM   VDD  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58

.ends pecsar_rs
