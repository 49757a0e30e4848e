* ---------------------------------------------------------------------------
* odt_cal.spice: odt trim calibration against the ZQ pull-down
* ---------------------------------------------------------------------------
* Hand-written level above the leaf cells of cells/.  Every device here is a
* leaf cell or a kit resistor or capacitor.

.subckt odt_cal trim[3] trim[2] trim[1] trim[0] g[5] g[4] g[3] g[2] g[1] g[0]
+ clk strong vdd vss
* Leg 0 of a whole odt cell pulls up against two zq_leg replicas at the ZQ
* code, 120 ohm, so the comparison sits at 0.5 VDDQ, where ZQ itself was
* found.  strong is high once the pull-up beats 120 ohm.
xrep    mid vdd vdd vss trim[3] trim[2] trim[1] trim[0] vdd vss odt
xpd1    mid g[5] g[4] g[3] g[2] g[1] g[0] vss zq_leg
xpd2    mid g[5] g[4] g[3] g[2] g[1] g[0] vss zq_leg

* The top half of the divider is 0.83 um shorter, which lifts the reference
* by 0.57 % of VDD, so the first code that beats it lies within half a step of
* 2.3 % under the pull-down.  That takes out the 2.3 % at which the ZQ search
* settles, and centres the leg's 3 to 5 % rise from 0.5 to 0.25 VDDQ.  The MIM
* holds the reference against the comparator's kickback.
xrtop   vdd vref vss sky130_fd_pr__res_high_po w=2 l=35.17 mult=1
xrbot   vref vss vss sky130_fd_pr__res_high_po w=2 l=36 mult=1
xcdec   vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1
xcmid   mid vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=1
xcmp    mid vref clk strong strong_b vdd vss slicer
.ends odt_cal
