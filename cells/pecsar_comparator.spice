* ---------------------------------------------------------------------------
* pecsar_comparator.spice  comparator core, preamplifier to RS output
* ---------------------------------------------------------------------------
* Junctions: ad = as = 0.29*w, pd = ps = 2*(w + 0.29), single finger.

.subckt pecsar_comparator INP INN CLK SPD SHORT TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUT OUTB VDD VSS

* clock inverter
XMKN  CLKB  CLK VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMKP  CLKB  CLK VDD  VDD  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* fast tail enable, TAILB = NAND(CLK, SPD)
XMTN1 TAILB CLK TM   VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTN2 TM    SPD VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTP1 TAILB CLK VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTP2 TAILB SPD VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input short
* Standard Vt, because an lvt short leaked 1.5 nA at ff_hot with the plates
* 1.5 V apart and drained the held top plates in slow mode. The plates settle
* at the 0.9 V common mode, where the pfet is nearly off and the nfet, in weak
* inversion at ss_cold, sets the resistance: W 12 at L 0.15 gives 11 kOhm
* there, 33 ns on the two plates, against 63 kOhm at 4/0.3. Off, it draws
* about 17 pA at ff_hot with the plates 0.9 V apart, as the 4/0.3 did. One
* finger, because nfet fingers below W 7 fall in model bins that leak three
* to twenty times more a micron at ff_hot.
XMHN  SHORTB SHORT VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHP  SHORTB SHORT VDD  VDD  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMWN  INP  SHORT  INN  VSS  sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMWP  INP  SHORTB INN  VDD  sky130_fd_pr__pfet_01v8 w=4  l=0.3  ad=1.16 as=1.16 pd=8.58  ps=8.58

* core
XPRE  INP  INN  CLKB TAILB TAIL PREP PREN VDD VSS pecsar_preamp
XTRM  INP  INN  TAIL CLKB PREP PREN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS pecsar_trim
XLAT  PREP PREN CLK  LATP  LATN      VDD VSS pecsar_latch
XRS   LATP LATN OUT  OUTB            VDD VSS pecsar_rs

.ends pecsar_comparator
