pecsar cdac group steps and MSB settling
* ---------------------------------------------------------------------------
* cdac_step.sp  Group weights and MSB settling of one array
* ---------------------------------------------------------------------------
.option reltol=1e-5

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
VSUP     vdd    0      {vdd}

* ---------------------------------------------------------------------------
* Top-plate reset and load
* ---------------------------------------------------------------------------
* Every 300 ns window holds for 20 ns, tracks for 80 ns, and the sampling
* switch then leaves TOP floating as in a conversion. Each window resets TOP
* half a step away from 0.9 V, so that each step is centred on the common
* mode. The run starts in hold because a switch that starts tracking at the
* operating point has never charged its boot capacitor. Started that way,
* TOP reached only 1.03 V of 1.31 V at ss and -40 C before the MSB step.
* The lvt device stands in for the comparator input pair gate (W*L 27 um^2).
* Its gate capacitance changes with TOP, which moves the MSB step by up to
* 0.8% against the small steps, while a linear load gives 512 to 0.01%.
.param level_b9  = {0.9 + vdd * 512 / 2150}
.param level_b8  = {0.9 + vdd * 256 / 2150}
.param level_b7  = {0.9 + vdd * 128 / 2150}
.param level_b6  = {0.9 + vdd * 64 / 2150}
.param level_b5  = {0.9 + vdd * 32 / 2150}
.param level_b4  = {0.9 + vdd * 16 / 2150}
.param level_b3  = {0.9 + vdd * 8 / 2150}
.param level_b2  = {0.9 + vdd * 4 / 2150}
.param level_b1  = {0.9 + vdd * 2 / 2150}
.param level_b0  = {0.9 + vdd * 1 / 2150}
.param level_dum = {0.9 - vdd * 1 / 2150}
VCM      cmsrc  0      pwl(0 {level_b9}
+                      298n {level_b9} 299n {level_b8}
+                      598n {level_b8} 599n {level_b7}
+                      898n {level_b7} 899n {level_b6}
+                      1198n {level_b6} 1199n {level_b5}
+                      1498n {level_b5} 1499n {level_b4}
+                      1798n {level_b4} 1799n {level_b3}
+                      2098n {level_b3} 2099n {level_b2}
+                      2398n {level_b2} 2399n {level_b1}
+                      2698n {level_b1} 2699n {level_b0}
+                      2998n {level_b0} 2999n {level_dum}
+                      3300n {level_dum})
RCM      cmsrc  cm     1k
VRESET   reset  0      pulse(0 {vdd} 20n 0.5n 0.5n 79.5n 300n)
RRESET   reset  resetr 200
XRSEB    resetr 0 0 vdd vdd seb sky130_fd_sc_hd__inv_2
XRSE     seb    0 0 vdd vdd se  sky130_fd_sc_hd__inv_2
XSWITCH  cm     top    se     seb    vdd 0 pecsar_sample_switch
XINPUT   vdd    top    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=27 l=1 ad=7.83 as=7.83 pd=54.58 ps=54.58

* ---------------------------------------------------------------------------
* Group controls
* ---------------------------------------------------------------------------
* Each control, and then the dummy, is asserted from 150 ns to 250 ns of its
* own window, while TOP floats. Each is driven by a kit inverter from a 0.5 ns edge.
VB9      b9src 0      pulse({vdd} 0 150n 0.5n 0.5n 99.5n 10u)
RB9      b9src b9drv 200
XB9      b9drv 0 0 vdd vdd b9 sky130_fd_sc_hd__inv_2
VB8      b8src 0      pulse({vdd} 0 450n 0.5n 0.5n 99.5n 10u)
RB8      b8src b8drv 200
XB8      b8drv 0 0 vdd vdd b8 sky130_fd_sc_hd__inv_2
VB7      b7src 0      pulse({vdd} 0 750n 0.5n 0.5n 99.5n 10u)
RB7      b7src b7drv 200
XB7      b7drv 0 0 vdd vdd b7 sky130_fd_sc_hd__inv_2
VB6      b6src 0      pulse({vdd} 0 1050n 0.5n 0.5n 99.5n 10u)
RB6      b6src b6drv 200
XB6      b6drv 0 0 vdd vdd b6 sky130_fd_sc_hd__inv_2
VB5      b5src 0      pulse({vdd} 0 1350n 0.5n 0.5n 99.5n 10u)
RB5      b5src b5drv 200
XB5      b5drv 0 0 vdd vdd b5 sky130_fd_sc_hd__inv_2
VB4      b4src 0      pulse({vdd} 0 1650n 0.5n 0.5n 99.5n 10u)
RB4      b4src b4drv 200
XB4      b4drv 0 0 vdd vdd b4 sky130_fd_sc_hd__inv_2
VB3      b3src 0      pulse({vdd} 0 1950n 0.5n 0.5n 99.5n 10u)
RB3      b3src b3drv 200
XB3      b3drv 0 0 vdd vdd b3 sky130_fd_sc_hd__inv_2
VB2      b2src 0      pulse({vdd} 0 2250n 0.5n 0.5n 99.5n 10u)
RB2      b2src b2drv 200
XB2      b2drv 0 0 vdd vdd b2 sky130_fd_sc_hd__inv_2
VB1      b1src 0      pulse({vdd} 0 2550n 0.5n 0.5n 99.5n 10u)
RB1      b1src b1drv 200
XB1      b1drv 0 0 vdd vdd b1 sky130_fd_sc_hd__inv_2
VB0      b0src 0      pulse({vdd} 0 2850n 0.5n 0.5n 99.5n 10u)
RB0      b0src b0drv 200
XB0      b0drv 0 0 vdd vdd b0 sky130_fd_sc_hd__inv_2
VDUM     dumsrc 0      pulse({vdd} 0 3150n 0.5n 0.5n 99.5n 10u)
RDUM     dumsrc dumdrv 200
XDUM     dumdrv 0 0 vdd vdd dum sky130_fd_sc_hd__inv_2

XDUT     top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 dum vdd 0 pecsar_cdac

.control
save v(top) v(b9) v(vdd)
tran 0.1n 3300n 0 0.5n

* group steps, 1 ns before and 95 ns after each rising control
meas tran before_b9  find v(top) at=149n
meas tran after_b9   find v(top) at=245n
meas tran before_b8  find v(top) at=449n
meas tran after_b8   find v(top) at=545n
meas tran before_b7  find v(top) at=749n
meas tran after_b7   find v(top) at=845n
meas tran before_b6  find v(top) at=1049n
meas tran after_b6   find v(top) at=1145n
meas tran before_b5  find v(top) at=1349n
meas tran after_b5   find v(top) at=1445n
meas tran before_b4  find v(top) at=1649n
meas tran after_b4   find v(top) at=1745n
meas tran before_b3  find v(top) at=1949n
meas tran after_b3   find v(top) at=2045n
meas tran before_b2  find v(top) at=2249n
meas tran after_b2   find v(top) at=2345n
meas tran before_b1  find v(top) at=2549n
meas tran after_b1   find v(top) at=2645n
meas tran before_b0  find v(top) at=2849n
meas tran after_b0   find v(top) at=2945n
meas tran before_dum find v(top) at=3149n
meas tran after_dum  find v(top) at=3245n

let step_b9_mv    = abs(after_b9 - before_b9) * 1000
let step_b8_mv    = abs(after_b8 - before_b8) * 1000
let step_b7_mv    = abs(after_b7 - before_b7) * 1000
let step_b6_mv    = abs(after_b6 - before_b6) * 1000
let step_b5_mv    = abs(after_b5 - before_b5) * 1000
let step_b4_mv    = abs(after_b4 - before_b4) * 1000
let step_b3_mv    = abs(after_b3 - before_b3) * 1000
let step_b2_mv    = abs(after_b2 - before_b2) * 1000
let step_b1_mv    = abs(after_b1 - before_b1) * 1000
let step_b0_mv    = abs(after_b0 - before_b0) * 1000
let dummy_step_mv = abs(after_dum - before_dum) * 1000
print step_b9_mv step_b8_mv step_b7_mv step_b6_mv step_b5_mv step_b4_mv step_b3_mv step_b2_mv step_b1_mv step_b0_mv dummy_step_mv

* MSB settling to 0.25 LSB of one side (VDD/4096) from the B9 edge at the
* array, for both edges, against the top plate 95 ns and 45 ns after them
let half = v(vdd)[0] / 2
meas tran rise_b9 when v(b9)=$&half rise=1
meas tran fall_b9 when v(b9)=$&half fall=1
meas tran final_fall_b9 find v(top) at=295n
let rise_error = abs(v(top) - after_b9) - v(vdd) / 4096
let fall_error = abs(v(top) - final_fall_b9) - v(vdd) / 4096
meas tran settled_rise_b9 when rise_error=0 fall=last from=150n to=245n
meas tran settled_fall_b9 when fall_error=0 fall=last from=250n to=295n
let settle_rise_ns = (settled_rise_b9 - rise_b9) * 1e9
let settle_fall_ns = (settled_fall_b9 - fall_b9) * 1e9
let msb_settle_ns = max(settle_rise_ns, settle_fall_ns)
print settle_rise_ns settle_fall_ns msb_settle_ns
.endc
.end
