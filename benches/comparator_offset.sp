pecsar comparator offset by trim search
* ---------------------------------------------------------------------------
* comparator_offset.sp  input offset by bisection of the trip point
* ---------------------------------------------------------------------------

.param spd=1
.param vcm=0.9
.param vos=0
.param period=100n

* supplies
VDDC  vddc  0 {vdd}
VDDL  vddl  0 {vdd}
VSPD  spd   0 {spd*vdd}

* clock through kit inverters
VCK   ck0 0 pulse(0 {vdd} {period/2} 0.5n 0.5n {period/2-0.5n} {period})
XCK1  ck0  0 0 vddl vddl ck1  sky130_fd_sc_hd__inv_2
XCK2  ck1  0 0 vddl vddl clk  sky130_fd_sc_hd__inv_2
XCK3  clk  0 0 vddl vddl ckff sky130_fd_sc_hd__inv_1

* differential input, each side through 1 kOhm onto the array capacitance
VIP   vip 0 {vcm+vos/2}
VIN   vin 0 {vcm-vos/2}
RSP   vip inp 1k
RSN   vin inn 1k
XCP   inp 0 sky130_fd_pr__cap_mim_m3_1 w=52.8 l=52.8
XCN   inn 0 sky130_fd_pr__cap_mim_m3_1 w=52.8 l=52.8

XDUT  inp inn clk spd out outb vddc 0 pecsar_comparator
XFF   ckff out 0 0 vddl vddl q sky130_fd_sc_hd__dfxtp_1

* Bisection over the differential input from -30 to +30 mV in 11 steps.
* Three decisions are made at each step and the last one is read, so the
* search sees the settled cycle and not the first one after the operating point.
.control
set num_threads=1
save v(out) v(vddc)
let low = -30m
let high = 30m
let step = 0
while step lt 11
  let trial = (low + high)/2
  alterparam vos = $&trial
  reset
  tran 0.1n 295n 0 0.2n
  meas tran vdecide find v(out) at=295n
  meas tran vsupply find v(vddc) at=295n
  if vdecide gt vsupply/2
    let high = trial
  else
    let low = trial
  end
  let step = step + 1
end
let offset_mv = 1e3*(low + high)/2
echo "offset_mv = $&offset_mv"
.endc

.end
