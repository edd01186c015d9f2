* ---------------------------------------------------------------------------
* pecsar_preamp.spice  clocked P-type dynamic preamplifier
* ---------------------------------------------------------------------------
* Junctions: ad = as = 0.29*w, pd = ps = 2*(w + 0.29), single finger.
* OUTP is the drain on the INN side, so it rises faster when INP > INN.

.subckt pecsar_preamp INP INN CLKB TAILB OUTP OUTN VDD VSS

* tail, slow part always used, fast part added by TAILB
XMT1  TAIL CLKB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT2  TAIL TAILB VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58

* input pair
XMA   OUTP INN   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=27 l=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMB   OUTN INP   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=27 l=1 ad=7.83 as=7.83 pd=54.58 ps=54.58

* output resets
XMRA  OUTP CLKB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRB  OUTN CLKB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends pecsar_preamp
