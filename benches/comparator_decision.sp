pecsar comparator decision time
* ---------------------------------------------------------------------------
* comparator_decision.sp  decision time at 1 mV with array loads
* ---------------------------------------------------------------------------

.param spd=1
.param vcm=0.9
.param vstep=1m
* 100 ns clock in fast mode, 1 us in slow mode
.param period={100n + (1-spd)*900n}

* supplies
VDDC  vddc  0 {vdd}
VDDL  vddl  0 {vdd}
VSPD  spd   0 {spd*vdd}

* clock through kit inverters, CLK high is the evaluate half
VCK   ck0 0 pulse(0 {vdd} {period/2} 0.5n 0.5n {period/2-0.5n} {period})
XCK1  ck0  0 0 vddl vddl ck1  sky130_fd_sc_hd__inv_2
XCK2  ck1  0 0 vddl vddl clk  sky130_fd_sc_hd__inv_2
XCK3  clk  0 0 vddl vddl ckff sky130_fd_sc_hd__inv_1

* inputs alternate -1, +1, -1 ... mV, stepping early in each precharge
* cycle 0 is a warm-up that sets the RS latch from its unknown start
VIP   vip 0 pwl(0 {vcm-vstep/2}
+ {1.1*period} {vcm-vstep/2} {1.1*period+1n} {vcm+vstep/2} {2.1*period} {vcm+vstep/2} {2.1*period+1n} {vcm-vstep/2}
+ {3.1*period} {vcm-vstep/2} {3.1*period+1n} {vcm+vstep/2} {4.1*period} {vcm+vstep/2} {4.1*period+1n} {vcm-vstep/2}
+ {5.1*period} {vcm-vstep/2} {5.1*period+1n} {vcm+vstep/2} {6.1*period} {vcm+vstep/2} {6.1*period+1n} {vcm-vstep/2})
VIN   vin 0 pwl(0 {vcm+vstep/2}
+ {1.1*period} {vcm+vstep/2} {1.1*period+1n} {vcm-vstep/2} {2.1*period} {vcm-vstep/2} {2.1*period+1n} {vcm+vstep/2}
+ {3.1*period} {vcm+vstep/2} {3.1*period+1n} {vcm-vstep/2} {4.1*period} {vcm-vstep/2} {4.1*period+1n} {vcm+vstep/2}
+ {5.1*period} {vcm+vstep/2} {5.1*period+1n} {vcm-vstep/2} {6.1*period} {vcm-vstep/2} {6.1*period+1n} {vcm+vstep/2})
VPER  per 0 {period}

* source resistance onto the array capacitance
RSP   vip inp 1k
RSN   vin inn 1k
XCP   inp 0 sky130_fd_pr__cap_mim_m3_1 w=52.8 l=52.8
XCN   inn 0 sky130_fd_pr__cap_mim_m3_1 w=52.8 l=52.8

* device under test, OUT into the sequencer flip-flop
XDUT  inp inn clk spd out outb vddc 0 pecsar_comparator
XFF   ckff out 0 0 vddl vddl q sky130_fd_sc_hd__dfxtp_1

* The maximum step stays at 0.1 ns in slow mode too. At 1 ns the latch
* regenerated within one or two steps and decided against the input.
.tran 0.05n {7.6*period} 0 0.1n

.control
set num_threads=1
save v(clk) v(out) v(outb) v(vddc) v(per) i(VDDC)
run
let mid = v(vddc)[0]/2
let period = v(per)[0]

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

let decision_ns = worst*1e9
let cmp_changes_in_precharge = changes
let wrong_decisions = wrong
let energy_pj = energy*1e12
echo "decision_ns = $&decision_ns"
echo "cmp_changes_in_precharge = $&cmp_changes_in_precharge"
echo "wrong_decisions = $&wrong_decisions"
echo "energy_pj = $&energy_pj"
.endc

.end
