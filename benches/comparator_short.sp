pecsar comparator input short, leakage and injection
* ---------------------------------------------------------------------------
* comparator_short.sp  off leakage and opening charge of the input short
* ---------------------------------------------------------------------------

.param spd=1
.param trim=64
.param period=100n

* supplies
VDDC  vddc  0 {vdd}
VDDL  vddl  0 {vdd}
VSPD  spd   0 {spd*vdd}

* clock through kit inverters, CLK high is the evaluate half
VCK   ck0 0 pulse(0 {vdd} {period/2} 0.5n 0.5n {period/2-0.5n} {period})
XCK1  ck0  0 0 vddl vddl ck1  sky130_fd_sc_hd__inv_2
XCK2  ck1  0 0 vddl vddl clk  sky130_fd_sc_hd__inv_2
VCKL  ckl  0 {vdd}
XCKL  ckl  0 0 vddl vddl clkl sky130_fd_sc_hd__inv_1

* trim code from DC levels through kit inverters
VTB6  tb6 0 {(1 - (floor(trim/64) - 2*floor(trim/128)))*vdd}
VTB5  tb5 0 {(1 - (floor(trim/32) - 2*floor(trim/64)))*vdd}
VTB4  tb4 0 {(1 - (floor(trim/16) - 2*floor(trim/32)))*vdd}
VTB3  tb3 0 {(1 - (floor(trim/8) - 2*floor(trim/16)))*vdd}
VTB2  tb2 0 {(1 - (floor(trim/4) - 2*floor(trim/8)))*vdd}
VTB1  tb1 0 {(1 - (floor(trim/2) - 2*floor(trim/4)))*vdd}
VTB0  tb0 0 {(1 - (floor(trim/1) - 2*floor(trim/2)))*vdd}
XTB6  tb6 0 0 vddl vddl trim6 sky130_fd_sc_hd__inv_1
XTB5  tb5 0 0 vddl vddl trim5 sky130_fd_sc_hd__inv_1
XTB4  tb4 0 0 vddl vddl trim4 sky130_fd_sc_hd__inv_1
XTB3  tb3 0 0 vddl vddl trim3 sky130_fd_sc_hd__inv_1
XTB2  tb2 0 0 vddl vddl trim2 sky130_fd_sc_hd__inv_1
XTB1  tb1 0 0 vddl vddl trim1 sky130_fd_sc_hd__inv_1
XTB0  tb0 0 0 vddl vddl trim0 sky130_fd_sc_hd__inv_1

* leakage: SHORT low, INP at 0.9 V and INN at 0 V through 1 kOhm, CLK held in
* precharge
VSHL  shl 0 {vdd}
XSHL  shl 0 0 vddl vddl shortl sky130_fd_sc_hd__inv_1
VLP   lp  0 0.9
VLN   ln  0 0
RLP   lp  linp 1k
RLN   ln  linn 1k
XLEAK linp linn clkl spd shortl trim6 trim5 trim4 trim3 trim2 trim1 trim0 lout loutb vddc 0 pecsar_comparator

* injection: both plates float at 0.9 V, as at the end of a calibration, and
* SHORT falls 1 ns into a precharge, as the sequencer clears it
VSHI  shi 0 pwl(0 0 {3*period+1n} 0 {3*period+1.2n} {vdd})
XSHI  shi 0 0 vddl vddl shorti sky130_fd_sc_hd__inv_1
* 54.3 um squares make about 5.9 pF, the drawn array with the input parasitics
XCP   iinp 0 sky130_fd_pr__cap_mim_m3_1 w=54.3 l=54.3
XCN   iinn 0 sky130_fd_pr__cap_mim_m3_1 w=54.3 l=54.3
XINJ  iinp iinn clk spd shorti trim6 trim5 trim4 trim3 trim2 trim1 trim0 iout ioutb vddc 0 pecsar_comparator
.ic v(iinp)=0.9 v(iinn)=0.9

* Floating plates keep every charge error of the solver, so this deck runs
* gear at reltol 1e-5.
.option method=gear reltol=1e-5

.control
set num_threads=1
save v(iinp) v(iinn) i(VLP) i(VLN)
tran 0.05n 560n 0 0.1n

* leakage from the operating point, current drawn from each plate
let drawn_p = -i(VLP)[0]
let drawn_n = -i(VLN)[0]
* droop of the differential over a slow-mode hold of 10 us, per plate of 5.9 pF
let cplate = 5.9e-12
let hold = 10e-6
let short_leak_p_pa = drawn_p*1e12
let short_leak_n_pa = drawn_n*1e12
let short_droop_mv = 1e3*hold*abs(drawn_p - drawn_n)/(2*cplate)
echo "short_leak_p_pa = $&short_leak_p_pa"
echo "short_leak_n_pa = $&short_leak_n_pa"
echo "short_droop_mv = $&short_droop_mv"

* injection, late in the precharge before and after SHORT falls, and after two
* decisions on the floating plates
meas tran pbefore find v(iinp) at=245n
meas tran nbefore find v(iinn) at=245n
meas tran pafter find v(iinp) at=345n
meas tran nafter find v(iinn) at=345n
meas tran plater find v(iinp) at=545n
meas tran nlater find v(iinn) at=545n
let short_injection_mv = 1e3*(pafter - nafter - pbefore + nbefore)
let short_injection_later_mv = 1e3*(plater - nlater - pbefore + nbefore)
let short_injection_cm_mv = 1e3*(pafter + nafter - pbefore - nbefore)/2
echo "short_injection_mv = $&short_injection_mv"
echo "short_injection_later_mv = $&short_injection_later_mv"
echo "short_injection_cm_mv = $&short_injection_cm_mv"
.endc

.end
