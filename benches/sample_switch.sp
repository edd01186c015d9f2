pecsar sample switch on-resistance, hold leakage and device stress
* ---------------------------------------------------------------------------
* sample_switch.sp  Switch resistance, hold leakage and device stress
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

* ---------------------------------------------------------------------------
* Stress device
* ---------------------------------------------------------------------------
* Every 200 ns from 100 ns the switch tracks for 120 ns and holds for 80 ns,
* and the input moves 40 ns into each hold. The ends of the range alternate
* first, so that a turn-on also starts from the far end, and the last
* turn-on at 1900 ns is judged without its turn-off.
.param range_bottom = {0.9 - vdd / 2}
.param range_top    = {0.9 + vdd / 2}
VSTIN    stsrc 0     pwl(0 {range_top}     260n {range_top}
+                        261n {range_bottom}  460n {range_bottom}
+                        461n {range_top}     660n {range_top}
+                        661n 0.5             860n 0.5
+                        861n 1.6            1060n 1.6
+                       1061n 0.9            1260n 0.9
+                       1261n 1.3            1460n 1.3
+                       1461n 0.2            1660n 0.2
+                       1661n {range_top}    1860n {range_top}
+                       1861n {range_bottom} 2000n {range_bottom})
RSTIN    stsrc stin  1k

* SE and SEB come from the sequencer's own drivers (buf_4 and inv_4 from one
* register output), and they load both switches of the pair as in the converter.
VSTCTRL  stctrl 0    pulse({vdd} 0 100n 0.5n 0.5n 119.5n 200n)
RSTCTRL  stctrl stctrlr 200
XSTREG   stctrlr 0 0 vdd vdd stsample sky130_fd_sc_hd__inv_2
XSTSE    stsample 0 0 vdd vdd stse  sky130_fd_sc_hd__buf_4
XSTSEB   stsample 0 0 vdd vdd stseb sky130_fd_sc_hd__inv_4
* estimates, as at the top level
CSTSE    stse  0     15f
CSTSEB   stseb 0     15f

XSTRESS  stin  stout stse  stseb vdd   0   pecsar_sample_switch
XSTLOAD  stout 0     sky130_fd_pr__cap_mim_m3_1 w=52 l=52

* the N side, which tracks the complement of the input
BSTINN   stsrcn 0    v = 1.8 - v(stsrc)
RSTINN   stsrcn stinn 1k
XSTRESSN stinn stoutn stse stseb vdd   0   pecsar_sample_switch
XSTLOADN stoutn 0    sky130_fd_pr__cap_mim_m3_1 w=52 l=52

.control
save v(in) v(out) v(se) v(vdd) i(vlowamp) i(vhighamp)
save v(stin) v(stout) v(stse) v(stseb)
save v(xstress.gate) v(xstress.boot) v(xstress.bottom) v(xstress.release)
save v(xstress.drive) v(xstress.kick) v(xstress.clamp) v(xstress.late)

* The 10 ps step limit resolves the 0.1 ns stress peaks at the switch edges.
tran 0.2n 2000n 0 0.01n

* ---------------------------------------------------------------------------
* Resistance and leakage
* ---------------------------------------------------------------------------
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

* ---------------------------------------------------------------------------
* Turn-off delay
* ---------------------------------------------------------------------------
* From SE at half supply to GATE within 0.5 V of IN, at the bottom of the
* range (second turn-off) and at its top (third)
let overdrive = v(xstress.gate) - v(stin)
meas tran off_bottom_edge when v(stse)=$&half fall=2
meas tran off_bottom_end  when overdrive=0.5 fall=1 from=400n to=440n
meas tran off_top_edge    when v(stse)=$&half fall=3
meas tran off_top_end     when overdrive=0.5 fall=1 from=600n to=640n
let turnoff_bottom_ns = (off_bottom_end - off_bottom_edge) * 1e9
let turnoff_top_ns = (off_top_end - off_top_edge) * 1e9
print turnoff_bottom_ns turnoff_top_ns

* ---------------------------------------------------------------------------
* Device stress
* ---------------------------------------------------------------------------
* Terminal voltages of every FET of the stress switch, in the order of the
* cell. Each 1.8 V device is judged on |VGS|, |VDS|, |VGD|, |VBS| and |VBD|,
* and every junction on its forward bias (body to n+ or p+ to body).
set devices = ( xms xm1 xm11 xm2 xm3 xm4 xm5 xm12 xm6 xm7 xm9 xm10 xm13 xm14 xm15 xm16 )
set drains  = ( v(stin) v(xstress.bottom) v(xstress.bottom) v(vdd) v(stin) v(xstress.boot) v(xstress.drive) v(xstress.kick) v(xstress.drive) v(xstress.drive) v(xstress.clamp) v(xstress.clamp) v(xstress.late) v(xstress.late) v(xstress.release) v(xstress.release) )
set gates   = ( v(xstress.gate) v(stseb) v(xstress.release) v(xstress.gate) v(xstress.gate) v(xstress.drive) v(xstress.release) v(stse) v(xstress.gate) v(xstress.clamp) v(stseb) v(stseb) v(stseb) v(stseb) v(xstress.late) v(xstress.late) )
set sources = ( v(stout) 0 0 v(xstress.boot) v(xstress.bottom) v(xstress.gate) v(xstress.kick) 0 v(xstress.bottom) v(vdd) 0 v(vdd) v(vdd) 0 v(vdd) 0 )
set bodies  = ( 0 0 0 v(xstress.boot) 0 v(xstress.boot) 0 0 0 v(vdd) 0 v(vdd) v(vdd) 0 v(vdd) 0 )
set types   = ( 1 1 1 -1 1 -1 1 1 1 -1 1 -1 -1 1 -1 1 )
set count = 16

let lv_v = -1
let lv_at = 0
set lv_device = none
set lv_pair = none
let forward_v = -1
let forward_at = 0
set forward_device = none
set forward_pair = none

let k = 1
while k <= $count
  set dev = $devices[$&k]
  set d = $drains[$&k]
  set g = $gates[$&k]
  set s = $sources[$&k]
  set b = $bodies[$&k]
  set first  = ( $g $d $g $b $b )
  set second = ( $s $s $d $s $d )
  set pairs  = ( vgs vds vgd vbs vbd )
  let j = 1
  while j <= 5
    set plus = $first[$&j]
    set minus = $second[$&j]
    let stress = abs($plus - $minus)
    let peak = vecmax(stress)
    if peak > lv_v
      let lv_v = peak
      let lv_at = vecmax((stress ge peak) * time)
      set lv_device = $dev
      set lv_pair = $pairs[$&j]
    end
    let j = j + 1
  end

  let sign = $types[$&k]
  set ends  = ( $d $s )
  set sides = ( drain source )
  let j = 1
  while j <= 2
    set terminal = $ends[$&j]
    let bias = sign * ($b - $terminal)
    let peak = vecmax(bias)
    if peak > forward_v
      let forward_v = peak
      let forward_at = vecmax((bias ge peak) * time)
      set forward_device = $dev
      set forward_pair = $sides[$&j]
    end
    let j = j + 1
  end
  let k = k + 1
end

* The thick-oxide cascode XM8 (drain GATE, gate VDD, source CLAMP, body VSS)
* is held to 5.5 V on every pair, the VGS and VBS rating of nfet_g5v0d10v5
* in the SKY130 PDK documentation (device details, 5.0V/10.5V NMOS FET),
* whose VDS rating is 11 V.
let thick = vector(5)
let thick_at = vector(5)
let stress = abs(v(vdd) - v(xstress.clamp))
let thick[0] = vecmax(stress)
let thick_at[0] = vecmax((stress ge thick[0]) * time)
let stress = abs(v(xstress.gate) - v(xstress.clamp))
let thick[1] = vecmax(stress)
let thick_at[1] = vecmax((stress ge thick[1]) * time)
let stress = abs(v(vdd) - v(xstress.gate))
let thick[2] = vecmax(stress)
let thick_at[2] = vecmax((stress ge thick[2]) * time)
let stress = abs(v(xstress.clamp))
let thick[3] = vecmax(stress)
let thick_at[3] = vecmax((stress ge thick[3]) * time)
let stress = abs(v(xstress.gate))
let thick[4] = vecmax(stress)
let thick_at[4] = vecmax((stress ge thick[4]) * time)
let thick_v = vecmax(thick)
set thick_pairs = ( vgs vds vgd vbs vbd )
let j = 0
while j < 5
  if thick[j] >= thick_v
    let thick_peak_at = thick_at[j]
    let j1 = j + 1
    set thick_pair = $thick_pairs[$&j1]
  end
  let j = j + 1
end

* junctions of the thick cascode and the BOOT well
set ends  = ( v(xstress.gate) v(xstress.clamp) v(xstress.boot) )
set sides = ( xm8_drain xm8_source boot_well )
let j = 1
while j <= 3
  set terminal = $ends[$&j]
  let bias = -($terminal)
  let peak = vecmax(bias)
  if peak > forward_v
    let forward_v = peak
    let forward_at = vecmax((bias ge peak) * time)
    set forward_device = $sides[$&j]
    set forward_pair = junction
  end
  let j = j + 1
end

let lv_ns = lv_at * 1e9
let thick_ns = thick_peak_at * 1e9
let forward_ns = forward_at * 1e9
echo worst 1.8 V stress $&lv_v V on $lv_device $lv_pair at $&lv_ns ns
echo worst thick-oxide stress $&thick_v V on xm8 $thick_pair at $&thick_ns ns
echo worst forward bias $&forward_v V on $forward_device $forward_pair at $&forward_ns ns
let stress_lv_v = lv_v
let stress_thick_v = thick_v
let forward_bias_v = forward_v
print stress_lv_v stress_thick_v forward_bias_v
.endc
.end
