* ---------------------------------------------------------------------------
* pecsar_adc.spice  10-bit differential SAR ADC top level
* ---------------------------------------------------------------------------

.subckt pecsar_adc VINP VINN CLK_FAST CLK_SLOW SPD RST_N CAL
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 EOC VDD VSS

* Sampling switches
xswp VINP TOPP SE SEB VDD VSS pecsar_sample_switch
xswn VINN TOPN SE SEB VDD VSS pecsar_sample_switch

* Arrays; the N side takes the complement code and its dummy sits at VDD
xdacp TOPP DACP9 DACP8 DACP7 DACP6 DACP5 DACP4 DACP3 DACP2 DACP1 DACP0 VSS VDD VSS pecsar_cdac
xdacn TOPN DACN9 DACN8 DACN7 DACN6 DACN5 DACN4 DACN3 DACN2 DACN1 DACN0 VDD VDD VSS pecsar_cdac

* Comparator core, its inputs shorted and its offset trimmed by the sequencer
xcmp TOPP TOPN CMPCLK SPD SHORT TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CMP CMPB VDD VSS pecsar_comparator

* Sequencer
xseq CLK_FAST CLK_SLOW SPD RST_N CAL CMP SE SEB CMPCLK SHORT
+ TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ DACP9 DACP8 DACP7 DACP6 DACP5 DACP4 DACP3 DACP2 DACP1 DACP0
+ DACN9 DACN8 DACN7 DACN6 DACN5 DACN4 DACN3 DACN2 DACN1 DACN0
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 EOC VDD VSS pecsar_sequencer

* Wire loads between blocks, estimates for a floorplan with the arrays
* mirrored about the comparator axis, their top-plate buses facing it, and
* the sequencer beside them. The switches, arrays and comparator are extracted.
cwtopp   TOPP   VSS 5f   $ estimate: 30 um of met4 from the top-plate bus to the comparator
cwtopn   TOPN   VSS 5f   $ estimate: 30 um of met4 from the top-plate bus to the comparator
cwcmpclk CMPCLK VSS 15f  $ estimate: 100 um from sequencer to comparator
cwcmp    CMP    VSS 10f  $ estimate: 100 um from comparator to sequencer
cwse     SE     VSS 15f  $ estimate: 100 um from sequencer to both switches
cwseb    SEB    VSS 15f  $ estimate: 100 um from sequencer to both switches
cwshort  SHORT  VSS 15f  $ estimate: 100 um from sequencer to comparator
cwtrim6  TRIM6  VSS 15f
cwtrim5  TRIM5  VSS 15f
cwtrim4  TRIM4  VSS 15f
cwtrim3  TRIM3  VSS 15f
cwtrim2  TRIM2  VSS 15f
cwtrim1  TRIM1  VSS 15f
cwtrim0  TRIM0  VSS 15f
cwp9 DACP9 VSS 10f  $ estimate: control lines of 60 um each, sequencer to drivers
cwp8 DACP8 VSS 10f
cwp7 DACP7 VSS 10f
cwp6 DACP6 VSS 10f
cwp5 DACP5 VSS 10f
cwp4 DACP4 VSS 10f
cwp3 DACP3 VSS 10f
cwp2 DACP2 VSS 10f
cwp1 DACP1 VSS 10f
cwp0 DACP0 VSS 10f
cwn9 DACN9 VSS 10f
cwn8 DACN8 VSS 10f
cwn7 DACN7 VSS 10f
cwn6 DACN6 VSS 10f
cwn5 DACN5 VSS 10f
cwn4 DACN4 VSS 10f
cwn3 DACN3 VSS 10f
cwn2 DACN2 VSS 10f
cwn1 DACN1 VSS 10f
cwn0 DACN0 VSS 10f

.ends pecsar_adc
