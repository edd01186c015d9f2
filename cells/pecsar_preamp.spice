* ---------------------------------------------------------------------------
* pecsar_preamp.spice  clocked P-type dynamic preamplifier
* ---------------------------------------------------------------------------
* Junctions: ad = as = 0.29*w, pd = ps = 2*(w + 0.29), single finger.
* OUTP is the drain on the INN side, so it rises faster when INP > INN.

.subckt pecsar_preamp INP INN CLKB TAILB OUTP OUTN VDD VSS

* tail
* Both parts run in triode at VSG = VDD, and L 2 keeps them narrow enough to
* set the pair current. The fast part is four times the slow one. The drawn
* core carries about 14 fF of wiring on each output, so at W 0.5 and 1.5 the
* extracted core took 17.9 ns at ss_cold in fast mode and 47 ns in slow mode.
XMT1  TAIL CLKB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMT2  TAIL TAILB VDD  VDD  sky130_fd_pr__pfet_01v8 w=3    l=2 ad=0.87   as=0.87   pd=6.58 ps=6.58

* tail reset
* Left floating in precharge, the tail settles near the lowest input seen
* since the last decision, so the pair's gate charge at the sampling edge
* depends on the previous conversion. That moved the top-plate residue by up
* to 2.5 mV. Held at VSS, the tail is the same at every sample and decision.
* Minimum size clears the tail in well under 1 ns.
XMTD  TAIL CLKB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pair
* W*L 27 um^2 gives 2.1 mV of threshold sigma a device with the lvt coefficient.
* The well is on VDD. A well on the tail rose with it from VSS and lifted both
* outputs through the drain junctions before the pair had amplified, so the
* latch decided on that common step. With the tail and drains at VSS and the
* well at VDD in precharge, the gate charge is close to linear in the input.
* At the trip point (outputs at 0.83 V, fast tail) each device carries
* gm/ID 17.1 at L 1, 4.5 uA: gmid table pfet_01v8_lvt ss_cold
* gm/ID 11.7 at L 1, 12.0 uA: gmid table pfet_01v8_lvt tt
* gm/ID 8.9 at L 1, 18.9 uA: gmid table pfet_01v8_lvt ff_hot
XMA   OUTP INN   TAIL VDD  sky130_fd_pr__pfet_01v8_lvt w=27 l=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMB   OUTN INP   TAIL VDD  sky130_fd_pr__pfet_01v8_lvt w=27 l=1 ad=7.83 as=7.83 pd=54.58 ps=54.58

* output resets
* Small, because they clear about 50 fF in well under 1 ns and their drain
* capacitance slows the integration.
XMRA  OUTP CLKB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRB  OUTN CLKB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends pecsar_preamp
