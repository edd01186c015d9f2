pecsar sequencer smoke test
* ---------------------------------------------------------------------------
* sequencer_smoke.sp  two fast conversions on the gate netlist
* ---------------------------------------------------------------------------

.param spd=1
.param period=100n

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
VSEQ  vseq  0 {vdd}
VDRV  vdrv  0 {vdd}
VLOAD vload 0 {vdd}

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------
* Rising clock edges fall at 50 ns + k * 100 ns. The reset is released at
* 120 ns, so after the synchroniser and one empty load the first conversion
* ends at 1650 ns and the second at 2950 ns.
VCK   ck0 0 pulse(0 {vdd} {period/2} 0.5n 0.5n {period/2-0.5n} {period})
XCK   ck0 0 0 vdrv vdrv clk_fast sky130_fd_sc_hd__clkbuf_4
RSLOW clk_slow 0 1k
RSPD  spd_pin vdrv 1k
VRST  rst0 0 pwl(0 0 120n 0 121n {vdd})
RRST  rst0 rst_n 1k
VCAL  cal0 0 0
RCAL  cal0 cal 1k

* CMP follows the words 677 (1010100101) and then 346 (0101011010), one bit
* a step, changing 5 ns after each decision window opens.
VCMP  cmp0 0 pwl(0n 0 705n 0 706n {vdd} 805n {vdd} 806n 0 905n 0 906n {vdd}
+ 1005n {vdd} 1006n 0 1105n 0 1106n {vdd} 1205n {vdd} 1206n 0 1405n 0
+ 1406n {vdd} 1505n {vdd} 1506n 0 1605n 0 1606n {vdd} 2005n {vdd} 2006n 0
+ 2105n 0 2106n {vdd} 2205n {vdd} 2206n 0 2305n 0 2306n {vdd} 2405n {vdd}
+ 2406n 0 2505n 0 2506n {vdd} 2705n {vdd} 2706n 0 2805n 0 2806n {vdd}
+ 2905n {vdd} 2906n 0)
RCMP  cmp0 cmp 1k

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
XDUT  clk_fast clk_slow spd_pin rst_n cal cmp se seb cmpclk short
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc vseq 0 pecsar_sequencer

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
* Kit inverters stand in for the array drivers, the switch clock inputs and
* the comparator clock, short and trim inputs, each with the top level's
* wire estimate.
XLCK  cmpclk 0 0 vload vload lcmpclk sky130_fd_sc_hd__inv_4
CWCK  cmpclk 0 15f
XLSH  short  0 0 vload vload lshort sky130_fd_sc_hd__inv_2
CWSH  short  0 10f
XLT6  trim6  0 0 vload vload lt6 sky130_fd_sc_hd__inv_1
XLT5  trim5  0 0 vload vload lt5 sky130_fd_sc_hd__inv_1
XLT4  trim4  0 0 vload vload lt4 sky130_fd_sc_hd__inv_1
XLT3  trim3  0 0 vload vload lt3 sky130_fd_sc_hd__inv_1
XLT2  trim2  0 0 vload vload lt2 sky130_fd_sc_hd__inv_1
XLT1  trim1  0 0 vload vload lt1 sky130_fd_sc_hd__inv_1
XLT0  trim0  0 0 vload vload lt0 sky130_fd_sc_hd__inv_1
CWT6  trim6  0 10f
CWT5  trim5  0 10f
CWT4  trim4  0 10f
CWT3  trim3  0 10f
CWT2  trim2  0 10f
CWT1  trim1  0 10f
CWT0  trim0  0 10f
XLSE1 se     0 0 vload vload lse1 sky130_fd_sc_hd__inv_2
XLSE2 se     0 0 vload vload lse2 sky130_fd_sc_hd__inv_2
CWSE  se     0 15f
XLSB1 seb    0 0 vload vload lsb1 sky130_fd_sc_hd__inv_2
XLSB2 seb    0 0 vload vload lsb2 sky130_fd_sc_hd__inv_2
CWSB  seb    0 15f

XLP9  dacp9 0 0 vload vload lp9 sky130_fd_sc_hd__inv_4
XLP8  dacp8 0 0 vload vload lp8 sky130_fd_sc_hd__inv_4
XLP7  dacp7 0 0 vload vload lp7 sky130_fd_sc_hd__inv_4
XLP6  dacp6 0 0 vload vload lp6 sky130_fd_sc_hd__inv_4
XLP5  dacp5 0 0 vload vload lp5 sky130_fd_sc_hd__inv_4
XLP4  dacp4 0 0 vload vload lp4 sky130_fd_sc_hd__inv_4
XLP3  dacp3 0 0 vload vload lp3 sky130_fd_sc_hd__inv_4
XLP2  dacp2 0 0 vload vload lp2 sky130_fd_sc_hd__inv_4
XLP1  dacp1 0 0 vload vload lp1 sky130_fd_sc_hd__inv_4
XLP0  dacp0 0 0 vload vload lp0 sky130_fd_sc_hd__inv_4
XLN9  dacn9 0 0 vload vload ln9 sky130_fd_sc_hd__inv_4
XLN8  dacn8 0 0 vload vload ln8 sky130_fd_sc_hd__inv_4
XLN7  dacn7 0 0 vload vload ln7 sky130_fd_sc_hd__inv_4
XLN6  dacn6 0 0 vload vload ln6 sky130_fd_sc_hd__inv_4
XLN5  dacn5 0 0 vload vload ln5 sky130_fd_sc_hd__inv_4
XLN4  dacn4 0 0 vload vload ln4 sky130_fd_sc_hd__inv_4
XLN3  dacn3 0 0 vload vload ln3 sky130_fd_sc_hd__inv_4
XLN2  dacn2 0 0 vload vload ln2 sky130_fd_sc_hd__inv_4
XLN1  dacn1 0 0 vload vload ln1 sky130_fd_sc_hd__inv_4
XLN0  dacn0 0 0 vload vload ln0 sky130_fd_sc_hd__inv_4
CWP9  dacp9 0 10f
CWP8  dacp8 0 10f
CWP7  dacp7 0 10f
CWP6  dacp6 0 10f
CWP5  dacp5 0 10f
CWP4  dacp4 0 10f
CWP3  dacp3 0 10f
CWP2  dacp2 0 10f
CWP1  dacp1 0 10f
CWP0  dacp0 0 10f
CWN9  dacn9 0 10f
CWN8  dacn8 0 10f
CWN7  dacn7 0 10f
CWN6  dacn6 0 10f
CWN5  dacn5 0 10f
CWN4  dacn4 0 10f
CWN3  dacn3 0 10f
CWN2  dacn2 0 10f
CWN1  dacn1 0 10f
CWN0  dacn0 0 10f

* Output register of the reader
XRD9  clk_fast d9  0 0 vload vload rd9  sky130_fd_sc_hd__dfxtp_1
XRD8  clk_fast d8  0 0 vload vload rd8  sky130_fd_sc_hd__dfxtp_1
XRD7  clk_fast d7  0 0 vload vload rd7  sky130_fd_sc_hd__dfxtp_1
XRD6  clk_fast d6  0 0 vload vload rd6  sky130_fd_sc_hd__dfxtp_1
XRD5  clk_fast d5  0 0 vload vload rd5  sky130_fd_sc_hd__dfxtp_1
XRD4  clk_fast d4  0 0 vload vload rd4  sky130_fd_sc_hd__dfxtp_1
XRD3  clk_fast d3  0 0 vload vload rd3  sky130_fd_sc_hd__dfxtp_1
XRD2  clk_fast d2  0 0 vload vload rd2  sky130_fd_sc_hd__dfxtp_1
XRD1  clk_fast d1  0 0 vload vload rd1  sky130_fd_sc_hd__dfxtp_1
XRD0  clk_fast d0  0 0 vload vload rd0  sky130_fd_sc_hd__dfxtp_1
XREO  clk_fast eoc 0 0 vload vload reoc sky130_fd_sc_hd__dfxtp_1

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.control
set num_threads=1
save clk_fast cmpclk eoc dacp8 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vseq i(vseq)
+ short trim6 trim5 trim4 trim3 trim2 trim1 trim0
tran 5n 3u

meas tran supply find v(vseq) at=10n
let threshold = supply / 2

* Result words after each load
let d_first = 0
let d_code = 0
foreach bit 9 8 7 6 5 4 3 2 1 0
  meas tran first$bit find v(d$bit) at=1700n
  meas tran last$bit find v(d$bit) at=2990n
  let d_first = 2 * d_first + (first$bit gt threshold)
  let d_code = 2 * d_code + (last$bit gt threshold)
end

* With CAL low the trim stays at its centre code 64 and SHORT stays low.
let trim_code = 0
foreach bit 6 5 4 3 2 1 0
  meas tran trim$bit find v(trim$bit) at=2990n
  let trim_code = 2 * trim_code + (trim$bit gt threshold)
end
meas tran short_peak max v(short) from=10n to=3u
let short_high = short_peak gt threshold

* Rising edges of EOC, and of CMPCLK at 30% of the supply. A CMPCLK edge
* while the clock input is high is a glitch, because every wanted pulse
* starts at a falling clock edge.
let points = length(time)
let eoc_high = v(eoc) gt threshold
let eoc_rise = (eoc_high[1,points-1] - eoc_high[0,points-2]) gt 0.5
let eoc_pulses = mean(eoc_rise) * length(eoc_rise)
let cmpclk_high = v(cmpclk) gt (0.3 * supply)
let cmpclk_rise = (cmpclk_high[1,points-1] - cmpclk_high[0,points-2]) gt 0.5
let cmpclk_pulses = mean(cmpclk_rise) * length(cmpclk_rise)
let clock_high = v(clk_fast) gt threshold
let glitch = cmpclk_rise * clock_high[1,points-1]
let cmpclk_glitches = mean(glitch) * length(glitch)

* Clock pin to DAC control, at the edge that first sets bit 8
meas tran dac_delay trig v(clk_fast) val=threshold rise=8 targ v(dacp8) val=threshold rise=1
let dac_delay_ns = dac_delay * 1e9

meas tran supply_current avg i(vseq) from=350n to=2950n
let power_uw = -supply_current * supply * 1e6

print d_first d_code trim_code short_high eoc_pulses cmpclk_pulses cmpclk_glitches dac_delay_ns power_uw
.endc

.end
