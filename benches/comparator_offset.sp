pecsar comparator offset by trim search
* ---------------------------------------------------------------------------
* comparator_offset.sp  input offset by bisection of the trip point
* ---------------------------------------------------------------------------

.param spd=1
.param vcm=0.9
.param period=100n
.param trim=64

* supplies
VDDC  vddc  0 {vdd}
VDDL  vddl  0 {vdd}
VSPD  spd   0 {spd*vdd}

* clock through kit inverters
VCK   ck0 0 pulse(0 {vdd} {period/2} 0.5n 0.5n {period/2-0.5n} {period})
XCK1  ck0  0 0 vddl vddl ck1  sky130_fd_sc_hd__inv_2
XCK2  ck1  0 0 vddl vddl clk  sky130_fd_sc_hd__inv_2
XCK3  clk  0 0 vddl vddl ckff sky130_fd_sc_hd__inv_1

* differential input, each side through 1 kOhm onto the array capacitance;
* the series sources VSP and VSN carry the trial input of the bisection
VIP   vip0 0 {vcm}
VIN   vin0 0 {vcm}
VSP   vip vip0 dc 0
VSN   vin vin0 dc 0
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

XDUT  inp inn clk spd short trim6 trim5 trim4 trim3 trim2 trim1 trim0 out outb vddc 0 pecsar_comparator
XFF   ckff out 0 0 vddl vddl q sky130_fd_sc_hd__dfxtp_1

* Bisection over the differential input from -60 to +60 mV in 12 steps, wide
* enough for the trip point at the extreme trim codes, in one transient
* stopped 5 ns into the precharge after each evaluation (CLK high), where the
* RS output holds the decision and the trial input is set for the next one.
* Two decisions at zero input come first, and each decision then follows the
* one before it, as in a search. The input settles through 1 kOhm on the
* array capacitance in the 45 ns before the next evaluation, 8 time constants.
.control
set num_threads=1
save v(out) v(vddc)
let period = 100n
let low = -60m
let high = 60m
let stopat = period + 5n
stop when time > $&stopat
tran 0.1n 1.5u 0 0.2n
let stopat = stopat + period
delete all
stop when time > $&stopat
resume
let step = 0
while step lt 12
  let trial = (low + high)/2
  let half = trial/2
  alter vsp dc = $&half
  let half = -half
  alter vsn dc = $&half
  let stopat = stopat + period
  delete all
  stop when time > $&stopat
  resume
  let vdecide = v(out)[length(v(out)) - 1]
  let vsupply = v(vddc)[length(v(vddc)) - 1]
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
