* ---------------------------------------------------------------------------
* pu_cal.spice: pull-up calibration against the ZQ pull-down
* ---------------------------------------------------------------------------
* Hand-written level above the leaf cells of cells/.  Every device here is a
* leaf cell or a kit resistor or capacitor.

.subckt pu_cal u[5] u[4] u[3] u[2] u[1] u[0] g[5] g[4] g[3] g[2] g[1] g[0]
+ clk swap high vdd vss
* Four pull-up replica legs (u low is on) pull against one zq_leg at the ZQ
* code, so at 240 ohm a leg the node sits near 0.8 VDDQ and each pull-up sees
* 0.2 VDDQ, where the driver launches an isolated one into 120 ohm.  The logic
* searches twice, the second time with swap high, and averages the two codes.
* high is high once the pull-ups beat the reference (swap low).
xpu1     mid u[5] u[4] u[3] u[2] u[1] u[0] vdd zq_pu_leg
xpu2     mid u[5] u[4] u[3] u[2] u[1] u[0] vdd zq_pu_leg
xpu3     mid u[5] u[4] u[3] u[2] u[1] u[0] vdd zq_pu_leg
xpu4     mid u[5] u[4] u[3] u[2] u[1] u[0] vdd zq_pu_leg
xpd      mid g[5] g[4] g[3] g[2] g[1] g[0] vss zq_leg

* The pull-down replica runs at 0.8 VDDQ, where it reads 7.6 to 8.1 % above
* its value at 0.5 VDDQ over the corners, so the divider sits at 0.812 of VDD,
* not 0.8.  That takes out the chord ratio of 1.078 and leaves the pull-up
* about 1.5 % under the pull-down at 0.5 VDDQ after rounding, which centres
* it on the ZQ search's own 0 to 3 % high at 0.5 VDDQ and on the pull-down's
* level where it launches an isolated zero.
xrtop    vdd vref vss sky130_fd_pr__res_high_po w=2 l=12.61 mult=1
xrbot    vref vss vss sky130_fd_pr__res_high_po w=2 l=58.59 mult=1
xcdec    vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1
xpu_swap mid vref swap cmp_p cmp_n vdd vss zq_swap
xcmp_p   cmp_p vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=1
xcmp_n   cmp_n vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=1
xpu_cmp  cmp_p cmp_n clk high high_b vdd vss slicer
.ends pu_cal
