* ---------------------------------------------------------------------------
* dram_end.spice: DRAM end of the read, from the slice's write path
* ---------------------------------------------------------------------------
* Victim, aggressors and strobe lines each get a copy of the slice's own write
* path at the ZQ code of the corner.  Separate supplies keep the victim and
* strobe energy apart from the aggressors, which belong to neighbouring slices.

.subckt write_lane d_even d_odd clk clk_b pad
+ pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0]
+ pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] vdd vss
xser  d_even d_odd clk clk_b din vdd vss ser2
xpre  din vdd pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0]
+     pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0]
+     pd_g[5] pd_g[4] pd_g[3] pd_g[2] pd_g[1] pd_g[0]
+     pu_g[5] pu_g[4] pu_g[3] pu_g[2] pu_g[1] pu_g[0] vdd vss predriver
xdrv  pad pd_g[5] pd_g[4] pd_g[3] pd_g[2] pd_g[1] pd_g[0]
+     pu_g[5] pu_g[4] pu_g[3] pu_g[2] pu_g[1] pu_g[0] vdd vss driver
xpad  pad vdd vss pad
.ends write_lane

.subckt dram_dq dq_a1 dq_v dq_a2 v_even v_odd a1_even a1_odd a2_even a2_odd clk clk_b
+ pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0]
+ pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] vdd_v vdd_a vss
xvictim v_even v_odd clk clk_b dq_v
+       pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0]
+       pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] vdd_v vss write_lane
xagg1   a1_even a1_odd clk clk_b dq_a1
+       pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0]
+       pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] vdd_a vss write_lane
xagg2   a2_even a2_odd clk clk_b dq_a2
+       pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0]
+       pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] vdd_a vss write_lane
.ends dram_dq

* Constant half-rate inputs make the clock pattern, edge aligned with DQ.
.subckt dram_dqs dqs_t dqs_c clk clk_b pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0]
+ pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] vdd_s vss
xdqst   vdd_s vss clk clk_b dqs_t
+       pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0]
+       pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] vdd_s vss write_lane
xdqsc   vss vdd_s clk clk_b dqs_c
+       pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0]
+       pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] vdd_s vss write_lane
.ends dram_dqs
