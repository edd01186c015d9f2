pecsar comparator input noise estimate
* ---------------------------------------------------------------------------
* comparator_noise.sp  preamplifier noise over the integration window
* ---------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so this is an estimate. The
* preamplifier integrates its drain current onto its output nodes until the
* latch trips, and the integration acts on the noise as a window of length T.
* With S(f) the input-referred noise density of the preamplifier in
* evaluation, biased with its outputs at the trip voltage,
*
*   vn^2 = integral from 1 kHz to 10 GHz of S(f) * (sin(pi*f*T)/(pi*f*T))^2 df
*
* which is S/(2T) for white noise. T is the trip voltage divided by the output
* slope at the trip point, both taken from a 1 mV decision of the whole core
* with its real loads. T is shorter than the time from the clock edge to the
* trip because the tail node is still charging early in the window, so the
* estimate errs high. The latch and RS noise, divided by the preamplifier gain
* at the trip point, is left out.

.param spd=1
.param vcm=0.9
.param vstep=1m
.param vtrip=0.8
.param period=100n

* supplies
VDDC  vddc  0 {vdd}
VDDL  vddl  0 {vdd}
VDDN  vddn  0 {vdd}
VSPD  spd   0 {spd*vdd}

* decisions at 1 mV for the window and the trip voltage, second one used
VCK   ck0 0 pulse(0 {vdd} {period/2} 0.5n 0.5n {period/2-0.5n} {period})
XCK1  ck0  0 0 vddl vddl ck1  sky130_fd_sc_hd__inv_2
XCK2  ck1  0 0 vddl vddl clk  sky130_fd_sc_hd__inv_2
XCK3  clk  0 0 vddl vddl ckff sky130_fd_sc_hd__inv_1
VIP   vip 0 {vcm+vstep/2}
VIN   vin 0 {vcm-vstep/2}
RSP   vip inp 1k
RSN   vin inn 1k
XCP   inp 0 sky130_fd_pr__cap_mim_m3_1 w=52.8 l=52.8
XCN   inn 0 sky130_fd_pr__cap_mim_m3_1 w=52.8 l=52.8
XDUT  inp inn clk spd out outb vddc 0 pecsar_comparator
XFF   ckff out 0 0 vddl vddl q sky130_fd_sc_hd__dfxtp_1

* preamplifier held in evaluation with its outputs at the trip voltage
* Output currents are sensed by 0 V sources and turned into volts for .noise.
VCM   cm    0 {vcm}
VD    vd    0 dc 0 ac 1
EP    np    cm vd 0 0.5
EN    nn    cm vd 0 -0.5
VCKB  ckbn  0 0
VTLB  tlbn  0 {(1-spd)*vdd}
XNP   np nn ckbn tlbn nop non vddn 0 pecsar_preamp
VSOP  nop   bop 0
VSON  non   bon 0
VBOP  bop   0 {vtrip}
VBON  bon   0 {vtrip}
HOP   hop   0 VSOP 1k
HON   hon   0 VSON 1k

.control
set num_threads=1
save v(clk) v(vddc) v(inp) v(inn) v(xdut.prep) v(xdut.pren) v(xdut.latp) v(xdut.latn)
tran 0.01n 210n 0 0.02n
let mid = v(vddc)[0]/2
let near = 0.9*v(vddc)[0]

* trip point, where the first latch output falls by a tenth of VDD
meas tran tclk when v(clk)=$&mid rise=2
meas tran tlatp when v(xdut.latp)=$&near fall=1 td=$&tclk
meas tran tlatn when v(xdut.latn)=$&near fall=1 td=$&tclk
let ttrip = tlatp
if tlatn lt tlatp
  let ttrip = tlatn
end
meas tran vprep find v(xdut.prep) at=$&ttrip
meas tran vpren find v(xdut.pren) at=$&ttrip
let tback = ttrip - 0.2n
meas tran vbackp find v(xdut.prep) at=$&tback
meas tran vbackn find v(xdut.pren) at=$&tback
meas tran vinp find v(inp) at=$&ttrip
meas tran vinn find v(inn) at=$&ttrip
let gain = (vprep - vpren)/(vinp - vinn)
let trip = (vprep + vpren)/2
let slope = (vprep + vpren - vbackp - vbackn)/(2*0.2n)
let window = trip/slope
let delay = ttrip - tclk
set windowtext = "$&window"

* input-referred density at the trip point, weighted by the window
alterparam vtrip = $&trip
reset
noise v(hop,hon) VD dec 40 1k 10G
setplot noise1
let window = $windowtext
let f = frequency
let n = length(f)
let x = pi*f*window
let weight = (sin(x)/x)^2
let density = inoise_spectrum^2
let y = density*weight
let df = f[1,n-1] - f[0,n-2]
let area = mean((y[1,n-1] + y[0,n-2])*df/2)*(n - 1)

let noise_mv_rms = 1e3*sqrt(area)
let window_ns = 1e9*window
let delay_ns = 1e9*tran1.delay
let trip_v = tran1.trip
let gain_at_trip = tran1.gain
echo "noise_mv_rms = $&noise_mv_rms"
echo "window_ns = $&window_ns"
echo "delay_to_trip_ns = $&delay_ns"
echo "trip_v = $&trip_v"
echo "gain_at_trip = $&gain_at_trip"
.endc

.end
