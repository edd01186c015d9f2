pecsar sample switch on-resistance and hold leakage
* ---------------------------------------------------------------------------
* sample_switch.sp  Switch resistance over input and hold leakage
* ---------------------------------------------------------------------------
* gmin is lowered because the default 1e-12 S across each junction alone
* reads 0.9 pA at 0.9 V, which would mask the hold leakage at the cold corner.
.option abstol=1e-14 gmin=1e-15

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
VSUP     vdd   0     {vdd}

* ---------------------------------------------------------------------------
* Tracking device
* ---------------------------------------------------------------------------
* Each 400 ns cycle is 100 ns of hold, then 300 ns of tracking at one input
* level. While tracking, +10 uA and then -10 uA are forced into OUT, and the
* on-resistance is the difference of the two drops across the switch
* terminals over 20 uA, which removes any residual tracking error.
.param level1 = 0.1
.param level2 = 0.5
.param level3 = 0.9
.param level4 = 1.3
.param level5 = 1.7
VIN      source 0    pwl(0 {level1} 410n {level1} 411n {level2} 810n {level2}
+                        811n {level3} 1210n {level3} 1211n {level4}
+                        1610n {level4} 1611n {level5} 2000n {level5})
* input driver source resistance
RSOURCE  source in   1k

* sequencer-side control, two kit inverters from a 0.5 ns edge
VCTRL    ctrl  0     pulse(0 {vdd} 100n 0.5n 0.5n 299.5n 400n)
RCTRL    ctrl  ctrlr 200
XSEB     ctrlr 0 0 vdd vdd seb  sky130_fd_sc_hd__inv_2
XSE      seb   0 0 vdd vdd se   sky130_fd_sc_hd__inv_2

XDUT     in    out   se    seb   vdd   0   pecsar_sample_switch
* one array as the top-plate load
XLOAD    out   0     sky130_fd_pr__cap_mim_m3_1 w=52 l=52
IPROBE   0     out   pwl(0 0 200n 0 200.2n 10u 300n 10u 300.2n -10u 400n -10u
+                        400.2n 0 600n 0 600.2n 10u 700n 10u 700.2n -10u
+                        800n -10u 800.2n 0 1000n 0 1000.2n 10u 1100n 10u
+                        1100.2n -10u 1200n -10u 1200.2n 0 1400n 0 1400.2n 10u
+                        1500n 10u 1500.2n -10u 1600n -10u 1600.2n 0 1800n 0
+                        1800.2n 10u 1900n 10u 1900.2n -10u 2000n -10u)

* ---------------------------------------------------------------------------
* Hold devices
* ---------------------------------------------------------------------------
* Both track once from 20 ns to 220 ns, then hold with OUT forced to 0.9 V.
VHOLDC   hctrl 0     pulse(0 {vdd} 20n 0.5n 0.5n 200n 10u)
RHOLDC   hctrl hctrlr 200
XHSEB    hctrlr 0 0 vdd vdd hseb sky130_fd_sc_hd__inv_2
XHSE     hseb  0 0 vdd vdd hse  sky130_fd_sc_hd__inv_2

* IN at the bottom of the range, where the off device has Vgs = 0
VLOWIN   lowsrc 0    0
RLOWIN   lowsrc lowin 1k
XLOW     lowin lowout hse   hseb  vdd   0   pecsar_sample_switch
VLOWOUT  lowhold 0   0.9
VLOWAMP  lowhold lowout 0

* IN at the top of the range
VHIGHIN  highsrc 0   {vdd}
RHIGHIN  highsrc highin 1k
XHIGH    highin highout hse hseb  vdd   0   pecsar_sample_switch
VHIGHOUT highhold 0  0.9
VHIGHAMP highhold highout 0

.control
save v(in) v(out) v(se) v(vdd) i(vlowamp) i(vhighamp)
tran 0.2n 2000n 0 1n
let drop = v(out) - v(in)

meas tran plus1  find drop at=295n
meas tran minus1 find drop at=395n
meas tran plus2  find drop at=695n
meas tran minus2 find drop at=795n
meas tran plus3  find drop at=1095n
meas tran minus3 find drop at=1195n
meas tran plus4  find drop at=1495n
meas tran minus4 find drop at=1595n
meas tran plus5  find drop at=1895n
meas tran minus5 find drop at=1995n
meas tran leaklow  avg i(vlowamp)  from=1200n to=2000n
meas tran leakhigh avg i(vhighamp) from=1200n to=2000n

* tracking time constant of the 0.9 V to 1.3 V step through the 1 kOhm source
let half = v(vdd)[0] / 2
meas tran track_edge when v(se)=$&half rise=4
meas tran track_start find v(out) at=1299n
meas tran track_end find v(out) at=1399n
let track_target = track_start + 0.632 * (track_end - track_start)
meas tran track_reached when v(out)=$&track_target rise=1 from=1300n to=1399n
let track_tau_ns = (track_reached - track_edge) * 1e9
print track_tau_ns

let ron = vector(5)
let ron[0] = (plus1 - minus1) / 20u
let ron[1] = (plus2 - minus2) / 20u
let ron[2] = (plus3 - minus3) / 20u
let ron[3] = (plus4 - minus4) / 20u
let ron[4] = (plus5 - minus5) / 20u
let ron_0v1_ohm = ron[0]
let ron_0v5_ohm = ron[1]
let ron_0v9_ohm = ron[2]
let ron_1v3_ohm = ron[3]
let ron_1v7_ohm = ron[4]
print ron_0v1_ohm ron_0v5_ohm ron_0v9_ohm ron_1v3_ohm ron_1v7_ohm
let ron_max_ohm = vecmax(ron)
let ron_spread_ohm = vecmax(ron) - vecmin(ron)
let leak_pa = abs(leaklow) * 1e12
let leak_high_pa = abs(leakhigh) * 1e12
print ron_max_ohm ron_spread_ohm leak_pa leak_high_pa
.endc
.end
