pecsar sample switch device stress
* ---------------------------------------------------------------------------
* switch_stress.sp  Terminal voltages of every device of the sampling switch
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
VSUP     vdd   0     {vdd}

* ---------------------------------------------------------------------------
* Switches under test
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
save v(vdd) v(stin) v(stout) v(stse) v(stseb)
save v(xstress.gate) v(xstress.boot) v(xstress.bottom) v(xstress.release)
save v(xstress.drive) v(xstress.kick) v(xstress.clamp) v(xstress.late)

* The 10 ps step limit resolves the 0.1 ns stress peaks at the switch edges.
tran 0.2n 2000n 0 0.01n
let half = v(vdd)[0] / 2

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
