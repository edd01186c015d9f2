* ---------------------------------------------------------------------------
* pecsar_latch.spice  Song N-latch with PMOS precharge
* ---------------------------------------------------------------------------
* Junctions: ad = as = 0.29*w, pd = ps = 2*(w + 0.29), single finger.
* OUTN falls when INP > INN, so OUTP = 1 and OUTN = 0 after that decision.

.subckt pecsar_latch INP INN CLK OUTP OUTN VDD VSS

* injection pair
* 3.4 mV of threshold sigma a device, divided by the preamplifier gain
XMIP  XN   INP  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN  XP   INN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled inverters
* L 0.3 cuts the threshold sigma of minimum length by 30%.
XMNP  OUTP OUTN XP   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNN  OUTN OUTP XN   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP  OUTP OUTN VDD  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN  OUTN OUTP VDD  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge, outputs and inner nodes
XMCP  OUTP CLK  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCN  OUTN CLK  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMXP  XP   CLK  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMXN  XN   CLK  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends pecsar_latch
