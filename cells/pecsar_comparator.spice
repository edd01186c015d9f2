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
* Standard Vt at L 0.3: off, it leaks below 3 pA at ff_hot with the plates
* 1.5 V apart. The lvt pair it replaces leaked 1.5 nA there, which drained
* the held top plates by 0.55 mV a microsecond in slow mode. W 4 gives 17 kOhm
* at mid-rail at ss_cold, a 50 ns time constant on the two plates.
XMHN  SHORTB SHORT VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHP  SHORTB SHORT VDD  VDD  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMWN  INP  SHORT  INN  VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWP  INP  SHORTB INN  VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* core
XPRE  INP  INN  CLKB TAILB TAIL PREP PREN VDD VSS pecsar_preamp
XTRM  INP  INN  TAIL PREP PREN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS pecsar_trim
XLAT  PREP PREN CLK  LATP  LATN      VDD VSS pecsar_latch
XRS   LATP LATN OUT  OUTB            VDD VSS pecsar_rs

.ends pecsar_comparator
