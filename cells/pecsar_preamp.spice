* ---------------------------------------------------------------------------
* pecsar_preamp.spice  clocked P-type dynamic preamplifier
* ---------------------------------------------------------------------------
* Junctions: ad = as = 0.29*w, pd = ps = 2*(w + 0.29), single finger.
* OUTP is the drain on the INN side, so it rises faster when INP > INN.

.subckt pecsar_preamp INP INN CLKB TAILB OUTP OUTN VDD VSS

* tail
* Both parts run in triode at VSG = VDD, and L 2 keeps them narrow enough to
* set the pair current. The fast part is three times the slow one.
XMT1  TAIL CLKB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT2  TAIL TAILB VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58

* input pair
* W*L 27 um^2 gives 2.1 mV of threshold sigma a device with the lvt coefficient.
* At the trip point (outputs at 0.83 V, fast tail) each device carries
* gm/ID 17 at L 1, 3.1 uA: gmid table pfet_01v8_lvt ss_cold
* gm/ID 12.6 at L 1, 8.0 uA: gmid table pfet_01v8_lvt tt
* gm/ID 10.5 at L 1, 12.4 uA: gmid table pfet_01v8_lvt ff_hot
XMA   OUTP INN   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=27 l=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMB   OUTN INP   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=27 l=1 ad=7.83 as=7.83 pd=54.58 ps=54.58

* output resets
* Small, because they clear about 50 fF in well under 1 ns and their drain
* capacitance slows the integration.
XMRA  OUTP CLKB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRB  OUTN CLKB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends pecsar_preamp
