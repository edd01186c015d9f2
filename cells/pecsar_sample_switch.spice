* ---------------------------------------------------------------------------
* pecsar_sample_switch.spice  Bootstrapped NMOS top-plate sampling switch
* ---------------------------------------------------------------------------
* Single-finger devices use ad = as = 0.29*w and pd = ps = 2*(w + 0.29), in um.

.subckt pecsar_sample_switch IN OUT SE SEB VDD VSS

* ---------------------------------------------------------------------------
* Main switch
* ---------------------------------------------------------------------------
* L 0.2 rather than 0.15 cuts the Vgs = 0 leakage at ff_hot about threefold
* (switch table ff_hot, nfet_01v8, 17.6 pA/um at L 0.15), to 49 pA at W 7.
* The width is set by the resistance change over the input, which the body
* effect makes worst at 1.71 V and 85 C: 121 Ohm at W 5 and 84 Ohm at W 7
* (ss and ff), against the 100 Ohm of the tracking budget.
XMS      IN    GATE  OUT   VSS  sky130_fd_pr__nfet_01v8 w=7    l=0.2  ad=2.03  as=2.03  pd=14.58 ps=14.58

* ---------------------------------------------------------------------------
* Boot capacitor and its hold-phase charge path
* ---------------------------------------------------------------------------
* 12 x 12 um gives about 0.3 pF, so the boost loses under 10% to the
* parasitics of GATE and BOOT
XCB      BOOT  BOTTOM  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* Bottom plate to ground in hold. XM1 pulls it down at once at turn-off, and
* XM11 holds it down through the first 1.6 ns of tracking (tt), while XM4
* lifts GATE to VDD, so that BOTTOM and DRIVE do not start below ground.
XM1      BOTTOM SEB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XM11     BOTTOM RELEASE VSS VSS sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
* top plate to VDD in hold, 2.2 kOhm against 0.3 pF at ss_cold. Its well is
* on BOOT because BOOT rises to VIN + VDD.
XM2      VDD   GATE  BOOT  BOOT sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---------------------------------------------------------------------------
* Track-phase boost path
* ---------------------------------------------------------------------------
* BOTTOM follows IN rather than OUT, so the top plate sees only XMS. XM3 is
* weak (about 57 kOhm) because at turn-off its current through the source
* resistance dips IN under the still-closed XMS: W 2 L 0.15 gave 0.9 mV of
* odd top-plate residue error. XM4 at W 2 lifts GATE in under 1 ns.
XM3      IN    GATE  BOTTOM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.122 as=0.122 pd=1.42  ps=1.42
XM4      BOOT  DRIVE GATE  BOOT sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* XM5 and XM12 pull DRIVE down from the SE rise until RELEASE falls, which
* starts the boost with BOTTOM still at ground; XM6 then holds DRIVE at
* BOTTOM. XM7 lifts DRIVE to VDD when CLAMP falls at turn-off.
XM5      DRIVE RELEASE KICK VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XM12     KICK  SE    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
* KICK floats while both are off. Without XCK the SE fall at turn-off kicked
* it to -0.19 V under a DRIVE still at the input, 1.955 V across XM5 at ss,
* 1.89 V, -40 C; about 3 fF holds it above -0.07 V.
XCK      KICK  VSS   sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XM6      DRIVE GATE  BOTTOM VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XM7      DRIVE CLAMP VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---------------------------------------------------------------------------
* Gate discharge
* ---------------------------------------------------------------------------
* XM8 is a cascode with its gate at VDD. GATE reaches VIN + VDD, and no
* 1.8 V device there keeps VDS within 1.95 V at turn-off above mid-range
* inputs, so it is thick oxide (rated 5.5 V gate, 10.5 V drain). XCC on
* CLAMP keeps XM7 within 1.95 V VGD at turn-off at ss, 1.89 V, -40 C (1.97 V
* without it).
XM8      GATE  VDD   CLAMP VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
XM9      CLAMP SEB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XM10     CLAMP SEB   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XCC      CLAMP VSS   sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* ---------------------------------------------------------------------------
* Bottom-plate release
* ---------------------------------------------------------------------------
* LATE rises through weak XM13 and XCL about 1.6 ns after SEB falls (tt) and
* falls at once when SEB rises; RELEASE is its inverse.
XM13     LATE  SEB   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42
XM14     LATE  SEB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XCL      LATE  VSS   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XM15     RELEASE LATE VDD   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XM16     RELEASE LATE VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* About 25 fF on each control input slows the sequencer's edges enough to
* keep XM3 within 1.95 V VGS at turn-off at ss, 1.89 V, -40 C (1.99 V
* without them).
XCSE     SE    VSS   sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCSEB    SEB   VSS   sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

.ends pecsar_sample_switch
