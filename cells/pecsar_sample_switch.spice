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
* bottom plate to ground in hold, 0.8 kOhm against 0.3 pF
XM1      BOTTOM SEB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* top plate to VDD in hold, 2.2 kOhm against 0.3 pF at ss_cold. Its well is
* on BOOT because BOOT rises to VIN + VDD.
XM2      VDD   GATE  BOOT  BOOT sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---------------------------------------------------------------------------
* Track-phase boost path
* ---------------------------------------------------------------------------
* BOTTOM follows IN rather than OUT, so the top plate sees only XMS. XM3 is
* kept weak because at turn-off XM1 pulls BOTTOM down while GATE is still
* high, and the current that XM3 then draws through the source resistance
* dips IN under the still-closed XMS by an input-dependent amount. At W 2
* L 0.15 this gave 0.9 mV of odd top-plate residue error, and W 0.42 L 4
* (about 57 kOhm from 900 Ohm um in the switch table at 0.9 V, tt) leaves
* 0.02 to 0.04 mV. BOTTOM then follows IN in about 2 ns. XM4 at W 2 lifts
* GATE in under 1 ns.
XM3      IN    GATE  BOTTOM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.122 as=0.122 pd=1.42  ps=1.42
XM4      BOOT  DRIVE GATE  BOOT sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* XM4 gate follows BOTTOM while tracking, so its oxide sees VDD and not
* VIN + VDD. XM5 starts the boost while BOTTOM is still at ground and XM6
* holds it once GATE is up. These three drive only the XM4 gate, so they are
* near minimum size.
XM5      DRIVE SE    BOTTOM VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XM6      DRIVE GATE  BOTTOM VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XM7      DRIVE SE    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* ---------------------------------------------------------------------------
* Gate discharge
* ---------------------------------------------------------------------------
* XM8 is a cascode with its gate at VDD, and XM10 holds its source at VDD
* while tracking, so no static drain-source voltage exceeds VIN although
* GATE reaches VIN + VDD. XM9 is kept weak and XM8 wide, so CLAMP cannot fall
* far ahead of GATE at turn-off and the XM8 transient stays near VDD.
XM8      GATE  VDD   CLAMP VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XM9      CLAMP SEB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XM10     CLAMP SEB   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* ---------------------------------------------------------------------------
* Estimated wiring
* ---------------------------------------------------------------------------
* estimate, local routing of GATE
CWGATE   GATE   VSS  4f
* estimate, local routing of BOOT and its well
CWBOOT   BOOT   VSS  6f
* estimate, MIM bottom plate and routing of BOTTOM
CWBOTTOM BOTTOM VSS  15f
* estimate, OUT stub to the top plate
CWOUT    OUT    VSS  3f

.ends pecsar_sample_switch
