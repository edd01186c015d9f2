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

* input short, lvt for a low resistance at mid-rail at ss_cold
XMHN  SHORTB SHORT VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHP  SHORTB SHORT VDD  VDD  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMWN  INP  SHORT  INN  VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWP  INP  SHORTB INN  VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* core
XPRE  INP  INN  CLKB TAILB TAIL PREP PREN VDD VSS pecsar_preamp
XTRM  INP  INN  TAIL PREP PREN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS pecsar_trim
XLAT  PREP PREN CLK  LATP  LATN      VDD VSS pecsar_latch
XRS   LATP LATN OUT  OUTB            VDD VSS pecsar_rs

.ends pecsar_comparator
