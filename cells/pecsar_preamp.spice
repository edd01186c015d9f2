* ---------------------------------------------------------------------------
* pecsar_preamp.spice  clocked P-type dynamic preamplifier
* ---------------------------------------------------------------------------
* Junctions: ad = as = 0.29*w, pd = ps = 2*(w + 0.29), single finger.
* OUTP is the drain on the INN side, so it rises faster when INP > INN.

.subckt pecsar_preamp INP INN CLKB TAILB TAIL OUTP OUTN VDD VSS

* tail, slow part and SPD part
* L 2 so that triode parts at VSG = VDD set the pair current. At W 0.5 and
* 1.5 the drawn core's output wiring gave 17.9 ns at ss_cold. The slow part
* is 1.4 wide because the trim array doubles the tail and output wiring, and
* its source resets start every group's sources at VSS, which took the
* slow-mode decision to 51.4 ns at ss_cold at W 1.1.
XMT1  TAIL CLKB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.4  l=2 ad=0.406  as=0.406  pd=3.38 ps=3.38
XMT2  TAIL TAILB VDD  VDD  sky130_fd_pr__pfet_01v8 w=3    l=2 ad=0.87   as=0.87   pd=6.58 ps=6.58

* tail reset
* A floating tail carried the last conversion into the pair's gate charge
* (2.5 mV of top-plate residue), so it is held at VSS in precharge.
XMTD  TAIL CLKB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pair
* W*L 27 um^2 for 2.1 mV of threshold sigma a device. The well is on VDD,
* because a well on the tail lifted both outputs through the drain junctions
* before the pair had amplified.
* gm/ID at the trip point, L 1: 17.1 ss_cold, 11.7 tt, 8.9 ff_hot
XMA   OUTP INN   TAIL VDD  sky130_fd_pr__pfet_01v8_lvt w=27 l=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMB   OUTN INP   TAIL VDD  sky130_fd_pr__pfet_01v8_lvt w=27 l=1 ad=7.83 as=7.83 pd=54.58 ps=54.58

* output resets
XMRA  OUTP CLKB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRB  OUTN CLKB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends pecsar_preamp
