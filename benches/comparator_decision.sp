pecsar comparator decision time
* ---------------------------------------------------------------------------
* comparator_decision.sp  decision time at 1 mV about the trip point
* ---------------------------------------------------------------------------

.param spd=1
.param vcm=0.9
.param vstep=1m
.param trim=64
* 100 ns clock in fast mode, 1 us in slow mode
.param period={100n + (1-spd)*900n}
* centre and alternation, set by the control script
.param vos=0
.param alternate=1
.param warm=0
.param half={alternate*vstep/2}

* supplies
VDDC  vddc  0 {vdd}
VDDL  vddl  0 {vdd}
VSPD  spd   0 {spd*vdd}

* clock through kit inverters, CLK high is the evaluate half
VCK   ck0 0 pulse(0 {vdd} {period/2} 0.5n 0.5n {period/2-0.5n} {period})
XCK1  ck0  0 0 vddl vddl ck1  sky130_fd_sc_hd__inv_2
XCK2  ck1  0 0 vddl vddl clk  sky130_fd_sc_hd__inv_2
XCK3  clk  0 0 vddl vddl ckff sky130_fd_sc_hd__inv_1

* inputs alternate -1, +1, -1 ... mV about the centre vos, stepping early in
* each precharge
* cycle 0 is a warm-up that sets the RS latch from its unknown start, 10 mV
* further below a trimmed trip point, because the first decision after the
* operating point of the extracted core at ff_hot and code 0 tripped more than
* 1 mV away from the settled ones
VIP   vip 0 pwl(0 {vcm+vos/2-half-warm/2}
+ {1.1*period} {vcm+vos/2-half-warm/2} {1.1*period+1n} {vcm+vos/2+half} {2.1*period} {vcm+vos/2+half} {2.1*period+1n} {vcm+vos/2-half}
+ {3.1*period} {vcm+vos/2-half} {3.1*period+1n} {vcm+vos/2+half} {4.1*period} {vcm+vos/2+half} {4.1*period+1n} {vcm+vos/2-half}
+ {5.1*period} {vcm+vos/2-half} {5.1*period+1n} {vcm+vos/2+half} {6.1*period} {vcm+vos/2+half} {6.1*period+1n} {vcm+vos/2-half})
VIN   vin 0 pwl(0 {vcm-vos/2+half+warm/2}
+ {1.1*period} {vcm-vos/2+half+warm/2} {1.1*period+1n} {vcm-vos/2-half} {2.1*period} {vcm-vos/2-half} {2.1*period+1n} {vcm-vos/2+half}
+ {3.1*period} {vcm-vos/2+half} {3.1*period+1n} {vcm-vos/2-half} {4.1*period} {vcm-vos/2-half} {4.1*period+1n} {vcm-vos/2+half}
+ {5.1*period} {vcm-vos/2+half} {5.1*period+1n} {vcm-vos/2-half} {6.1*period} {vcm-vos/2-half} {6.1*period+1n} {vcm-vos/2+half})
VPER  per  0 {period}
VCODE code 0 {trim}

* source resistance onto the array capacitance
RSP   vip inp 1k
RSN   vin inn 1k
XCP   inp 0 sky130_fd_pr__cap_mim_m3_1 w=52.8 l=52.8
XCN   inn 0 sky130_fd_pr__cap_mim_m3_1 w=52.8 l=52.8

* trim code and short, each from a DC level through a kit inverter
VTB6  tb6 0 {(1 - (floor(trim/64) - 2*floor(trim/128)))*vdd}
VTB5  tb5 0 {(1 - (floor(trim/32) - 2*floor(trim/64)))*vdd}
VTB4  tb4 0 {(1 - (floor(trim/16) - 2*floor(trim/32)))*vdd}
VTB3  tb3 0 {(1 - (floor(trim/8) - 2*floor(trim/16)))*vdd}
VTB2  tb2 0 {(1 - (floor(trim/4) - 2*floor(trim/8)))*vdd}
VTB1  tb1 0 {(1 - (floor(trim/2) - 2*floor(trim/4)))*vdd}
VTB0  tb0 0 {(1 - (floor(trim/1) - 2*floor(trim/2)))*vdd}
VSHB  shb 0 {vdd}
XTB6  tb6 0 0 vddl vddl trim6 sky130_fd_sc_hd__inv_1
XTB5  tb5 0 0 vddl vddl trim5 sky130_fd_sc_hd__inv_1
XTB4  tb4 0 0 vddl vddl trim4 sky130_fd_sc_hd__inv_1
XTB3  tb3 0 0 vddl vddl trim3 sky130_fd_sc_hd__inv_1
XTB2  tb2 0 0 vddl vddl trim2 sky130_fd_sc_hd__inv_1
XTB1  tb1 0 0 vddl vddl trim1 sky130_fd_sc_hd__inv_1
XTB0  tb0 0 0 vddl vddl trim0 sky130_fd_sc_hd__inv_1
XSH   shb 0 0 vddl vddl short sky130_fd_sc_hd__inv_1

* device under test, OUT into the sequencer flip-flop
XDUT  inp inn clk spd short trim6 trim5 trim4 trim3 trim2 trim1 trim0 out outb vddc 0 pecsar_comparator
XFF   ckff out 0 0 vddl vddl q sky130_fd_sc_hd__dfxtp_1

* The maximum step stays at 0.1 ns in slow mode too. At 1 ns the latch
* regenerated within one or two steps and decided against the input.
.control
set num_threads=1
save v(clk) v(out) v(outb) v(vddc) v(per) v(code) v(inp) v(inn) i(VDDC)

* supply, period and code, kept in the const plot for every later run
tran 0.1n 1n
let value = v(vddc)[0]/2
set mid = $&value
let value = v(per)[0]
set period = $&value
let value = v(code)[0]
set code = $&value
setplot const
let mid = $mid
let period = $period
let code = $code

* trip point of a trimmed code
* Away from code 64 the trip point moves by tens of mV, so it is found by
* bisection over +-60 mV with the inputs held, three decisions a step with
* the last one read. Code 64 stays centred on 0 V, as it was untrimmed.
let centre = 0
if code ne 64
  alterparam alternate = 0
  let low = -60m
  let high = 60m
  let stop = 2.95*period
  let step = 0
  while step lt 12
    let trial = (low + high)/2
    alterparam vos = $&trial
    reset
    tran 0.1n $&stop 0 0.1n
    meas tran vdecide find v(out) at=$&stop
    if vdecide gt mid
      let high = trial
    else
      let low = trial
    end
    let step = step + 1
  end
  let centre = (low + high)/2
  alterparam alternate = 1
  alterparam warm = 10m
end
alterparam vos = $&centre
reset
let finish = 7.6*period
tran 0.05n $&finish 0 0.1n

* decision time, cycles 1 to 6
* Each cycle is timed to the later of OUT and OUTB crossing mid-rail.
let worst = 0
let wrong = 0
let k = 1
while k le 6
  let edge = k + 1
  meas tran tclk when v(clk)=$&mid rise=$&edge
  let tout = 1
  let toutb = 1
  meas tran tout when v(out)=$&mid cross=1 td=$&tclk
  meas tran toutb when v(outb)=$&mid cross=1 td=$&tclk
  let tlast = tout
  if toutb gt tout
    let tlast = toutb
  end
  if tlast - tclk gt worst
    let worst = tlast - tclk
  end
  let k = k + 1
end

* decision read just before each precharge, cycles 0 to 6
let k = 0
while k le 6
  let tsample = (k + 1.48)*period
  meas tran vsample find v(out) at=$&tsample
  let expect = 0
  if k % 2 eq 1
    let expect = 1
  end
  if (vsample gt mid) ne expect
    let wrong = wrong + 1
  end
  let k = k + 1
end

* OUT crossings while CLK is low, after the first decision
meas tran tfirst when v(clk)=$&mid rise=1
let high = v(out) gt mid
let low = v(clk) lt mid
let n = length(high)
let change = (high[1,n-1] ne high[0,n-2]) * low[1,n-1] * (time[1,n-1] gt tfirst)
let changes = mean(change)*length(change)

* supply energy a decision over cycles 1 to 6
let from = 1.5*period
let to = 7.5*period
meas tran charge integ i(VDDC) from=$&from to=$&to
let energy = -charge*v(vddc)[0]/6

* kick-back, differential disturbance of the input capacitors while evaluating
let kick = 0
let k = 1
while k le 6
  let edge = k + 1
  meas tran tclk when v(clk)=$&mid rise=$&edge
  meas tran vpstart find v(inp) at=$&tclk
  meas tran vnstart find v(inn) at=$&tclk
  let inside = (time ge tclk) * (time le tclk + period/2)
  let moved = abs(v(inp) - v(inn) - vpstart + vnstart) * inside
  if vecmax(moved) gt kick
    let kick = vecmax(moved)
  end
  let k = k + 1
end

let decision_ns = worst*1e9
let cmp_changes_in_precharge = changes
let wrong_decisions = wrong
let energy_pj = energy*1e12
let trip_mv = centre*1e3
let kickback_mv = kick*1e3
echo "decision_ns = $&decision_ns"
echo "cmp_changes_in_precharge = $&cmp_changes_in_precharge"
echo "wrong_decisions = $&wrong_decisions"
echo "energy_pj = $&energy_pj"
echo "trip_mv = $&trip_mv"
echo "kickback_mv = $&kickback_mv"
.endc

.end
