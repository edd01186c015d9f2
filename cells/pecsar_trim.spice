* ---------------------------------------------------------------------------
* pecsar_trim.spice  binary offset trim beside the input pair
* ---------------------------------------------------------------------------
* Junctions: ad = as = 0.29*w, pd = ps = 2*(w + 0.29), single finger.

.subckt pecsar_trim INP INN TAIL CLKB OUTP OUTN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

* Fingers are lvt 0.55/1, a size the PDK models as drawn, so that every
* group takes one model bin and the groups stay binary over corners.
* A group is on while its TRIM bit is low and feeds OUTP, so code 0 sets
* the lowest trip point. Each switch is as wide as its group for the same
* drop a finger.

* OUTP array, switched by the code
XSP6    SP6   TRIM6 TAIL  VDD  sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18
XFP6_0  OUTP  INN   SP6   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFP6_1  OUTP  INN   SP6   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFP6_2  OUTP  INN   SP6   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFP6_3  OUTP  INN   SP6   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFP6_4  OUTP  INN   SP6   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFP6_5  OUTP  INN   SP6   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFP6_6  OUTP  INN   SP6   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFP6_7  OUTP  INN   SP6   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFP6_8  OUTP  INN   SP6   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFP6_9  OUTP  INN   SP6   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFP6_10 OUTP  INN   SP6   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFP6_11 OUTP  INN   SP6   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFP6_12 OUTP  INN   SP6   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFP6_13 OUTP  INN   SP6   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFP6_14 OUTP  INN   SP6   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFP6_15 OUTP  INN   SP6   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XSP5    SP5   TRIM5 TAIL  VDD  sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
XFP5_0  OUTP  INN   SP5   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFP5_1  OUTP  INN   SP5   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFP5_2  OUTP  INN   SP5   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFP5_3  OUTP  INN   SP5   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFP5_4  OUTP  INN   SP5   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFP5_5  OUTP  INN   SP5   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFP5_6  OUTP  INN   SP5   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFP5_7  OUTP  INN   SP5   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XSP4    SP4   TRIM4 TAIL  VDD  sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XFP4_0  OUTP  INN   SP4   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFP4_1  OUTP  INN   SP4   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFP4_2  OUTP  INN   SP4   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFP4_3  OUTP  INN   SP4   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XSP3    SP3   TRIM3 TAIL  VDD  sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XFP3_0  OUTP  INN   SP3   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFP3_1  OUTP  INN   SP3   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XSP2    SP2   TRIM2 TAIL  VDD  sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFP2_0  OUTP  INN   SP2   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
* bits 1 and 0: a finger on each output, the far one behind a long
* switch, so that their difference is near a half and a quarter of bit 2
XSP1A   SP1A  TRIM1 TAIL  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP1B   SP1B  TRIM1 TAIL  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFP1A   OUTP  INN   SP1A  VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFP1B   OUTN  INP   SP1B  VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XSP0A   SP0A  TRIM0 TAIL  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP0B   SP0B  TRIM0 TAIL  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFP0A   OUTP  INN   SP0A  VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFP0B   OUTN  INP   SP0B  VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
* source resets
* Every group's sources are held at VSS in precharge, as the tail is. Left
* floating, an idle group's sources, and an active group's below the pfet
* switch's threshold, kept the last evaluation and the top plates' swing
* through the sampling, and moved the next conversion's first decision.
* Minimum size, because even a fast-mode precharge of 45 ns is far longer
* than a reset needs, and each reset adds its drain junction to its node.
XRP6    SP6   CLKB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP5    SP5   CLKB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP4    SP4   CLKB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP3    SP3   CLKB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP2    SP2   CLKB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP1A   SP1A  CLKB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP1B   SP1B  CLKB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP0A   SP0A  CLKB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP0B   SP0B  CLKB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTN array, held at code 1000000 so that the outputs carry the same
* devices and code 64 balances
XSN6    SN6   VDD   TAIL  VDD  sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18
XFN6_0  OUTN  INP   SN6   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFN6_1  OUTN  INP   SN6   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFN6_2  OUTN  INP   SN6   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFN6_3  OUTN  INP   SN6   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFN6_4  OUTN  INP   SN6   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFN6_5  OUTN  INP   SN6   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFN6_6  OUTN  INP   SN6   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFN6_7  OUTN  INP   SN6   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFN6_8  OUTN  INP   SN6   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFN6_9  OUTN  INP   SN6   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFN6_10 OUTN  INP   SN6   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFN6_11 OUTN  INP   SN6   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFN6_12 OUTN  INP   SN6   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFN6_13 OUTN  INP   SN6   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFN6_14 OUTN  INP   SN6   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFN6_15 OUTN  INP   SN6   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XSN5    SN5   VSS   TAIL  VDD  sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
XFN5_0  OUTN  INP   SN5   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFN5_1  OUTN  INP   SN5   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFN5_2  OUTN  INP   SN5   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFN5_3  OUTN  INP   SN5   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFN5_4  OUTN  INP   SN5   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFN5_5  OUTN  INP   SN5   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFN5_6  OUTN  INP   SN5   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFN5_7  OUTN  INP   SN5   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XSN4    SN4   VSS   TAIL  VDD  sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XFN4_0  OUTN  INP   SN4   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFN4_1  OUTN  INP   SN4   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFN4_2  OUTN  INP   SN4   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFN4_3  OUTN  INP   SN4   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XSN3    SN3   VSS   TAIL  VDD  sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XFN3_0  OUTN  INP   SN3   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFN3_1  OUTN  INP   SN3   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XSN2    SN2   VSS   TAIL  VDD  sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFN2_0  OUTN  INP   SN2   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
* bits 1 and 0: a finger on each output, the far one behind a long
* switch, so that their difference is near a half and a quarter of bit 2
XSN1A   SN1A  VSS   TAIL  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN1B   SN1B  VSS   TAIL  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFN1A   OUTN  INP   SN1A  VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFN1B   OUTP  INN   SN1B  VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XSN0A   SN0A  VSS   TAIL  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN0B   SN0B  VSS   TAIL  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFN0A   OUTN  INP   SN0A  VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XFN0B   OUTP  INN   SN0B  VDD  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* source resets
XRN6    SN6   CLKB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN5    SN5   CLKB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN4    SN4   CLKB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN3    SN3   CLKB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN2    SN2   CLKB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN1A   SN1A  CLKB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN1B   SN1B  CLKB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN0A   SN0A  CLKB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN0B   SN0B  CLKB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends pecsar_trim
