* ---------------------------------------------------------------------------
* dataslice.spice: controller end of one DQ bit and its strobe
* ---------------------------------------------------------------------------
* Hand-written level above the leaf cells of cells/.  Every device here is a
* leaf cell or a kit resistor.

.subckt strobe_path dqs_t dqs_c en code[7] code[6] code[5] code[4] code[3] code[2] code[1]
+ code[0] odt_trim[3] odt_trim[2] odt_trim[1] odt_trim[0] sclk sclk_b vdd vss
* One 120 ohm leg on each strobe line, since a periodic strobe suffers no
* data-dependent reflection.
xdqst_pad dqs_t vdd vss pad
xdqsc_pad dqs_c vdd vss pad
xdqst_odt dqs_t vdd vdd vss odt_trim[3] odt_trim[2] odt_trim[1] odt_trim[0] vdd vss odt
xdqsc_odt dqs_c vdd vdd vss odt_trim[3] odt_trim[2] odt_trim[1] odt_trim[0] vdd vss odt
* sclk and sclk_b each rise on their own line, so neither clock's duty sets
* the odd slicer's sample.
xdqs_rx dqs_t dqs_c en dqs_clk dqs_clk_b vdd vss dqs_rx
xdly    dqs_clk dqs_clk_b code[7] code[6] code[5] code[4] code[3] code[2]
+       code[1] code[0] sclk sclk_b vdd vss dqs_delay
.ends strobe_path

.subckt zq_cal zq g[5] g[4] g[3] g[2] g[1] g[0] clk swap low vdd vss
* The logic searches twice, the second time with swap high, and averages the
* two codes, which cancels the comparator's offset.  The top half of the
* divider is 0.83 um shorter, which lifts the reference by 0.57 % of VDD, so
* the search settles about 2.3 % high at 0.5 VDDQ, the middle of its rounding
* and of the leg's drop towards 0.2 VDDQ.  About 6 kohm a half keeps the
* divider at 150 uA, and the MIM holds the reference against the kickback.
* Halves of 2 x 36 um halve the divider's mismatch of the first 1 x 18 um.
* Equal MIMs behind the swap give both comparator inputs the same kickback
* load, because with the zq pin's 240 ohm on one side alone the mean of the
* straight and swapped thresholds moved by up to 8 mV between samples.
xzq_pad  zq vdd vss pad
xzq_leg  zq g[5] g[4] g[3] g[2] g[1] g[0] vss zq_leg
xrtop    vdd vref vss sky130_fd_pr__res_high_po w=2 l=35.17 mult=1
xrbot    vref vss vss sky130_fd_pr__res_high_po w=2 l=36 mult=1
xcdec    vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1
xzq_swap vref zq swap cmp_p cmp_n vdd vss zq_swap
xcmp_p   cmp_p vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=1
xcmp_n   cmp_n vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=1
xzq_cmp  cmp_p cmp_n clk low low_b vdd vss slicer
.ends zq_cal

.subckt dq_front dq tx_even tx_odd tx_clk tx_clk_b oe
+ pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0]
+ pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0]
+ odt_en_b[2] odt_en_b[1] odt_en_b[0] odt_trim[3] odt_trim[2] odt_trim[1] odt_trim[0] rx_en
+ vref sclk sclk_b ring_clk rx_even rx_odd mon vdd vss
* The DQ pin and the receive path from the attenuator to the three slicers,
* with Vref and the monitor clock as ports.  A characterisation deck of the
* pad's levels takes this part alone, with its own Vref.

* ---------------------------------------------------------------- write path
* Released (oe low) during a read, so its junctions load the pad.
xser    tx_even tx_odd tx_clk tx_clk_b tx_din vdd vss ser2
xpre    tx_din oe pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0]
+       pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0]
+       pd_g[5] pd_g[4] pd_g[3] pd_g[2] pd_g[1] pd_g[0]
+       pu_g[5] pu_g[4] pu_g[3] pu_g[2] pu_g[1] pu_g[0] vdd vss predriver
xdrv    dq pd_g[5] pd_g[4] pd_g[3] pd_g[2] pd_g[1] pd_g[0]
+       pu_g[5] pu_g[4] pu_g[3] pu_g[2] pu_g[1] pu_g[0] vdd vss driver

* ---------------------------------------------------------------- DQ pad and termination
xdq_pad dq vdd vss pad
xdq_odt dq odt_en_b[2] odt_en_b[1] odt_en_b[0] odt_trim[3] odt_trim[2] odt_trim[1] odt_trim[0] vdd vss odt

* ---------------------------------------------------------------- receive path
xatt    dq rx_en att vdd vss rx_atten
xamp    att vref rx_en ampp ampn vdd vss rx_amp
xeven   ampp ampn sclk rx_even rx_even_b vdd vss slicer
xodd    ampp ampn sclk_b rx_odd rx_odd_b vdd vss slicer
xmon    ampp ampn ring_clk mon mon_b vdd vss slicer
* amplifier outputs to the three slicers, 56 um of paired m2, m1 and li each
* (design notes, note 3.18).  The bench sets amp_out_wire: 8 fF with both
* cells from their schematics, the 3.9 fF trunk alone once both are drawn.
Cw_ampp ampp vss {amp_out_wire}
Cw_ampn ampn vss {amp_out_wire}
.ends dq_front

.subckt dq_path dq tx_even tx_odd tx_clk tx_clk_b oe
+ pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0]
+ pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0]
+ odt_en_b[2] odt_en_b[1] odt_en_b[0] odt_trim[3] odt_trim[2] odt_trim[1] odt_trim[0] rx_en
+ vref_code[6] vref_code[5] vref_code[4] vref_code[3] vref_code[2] vref_code[1] vref_code[0]
+ sclk sclk_b ring_en dither rx_even rx_odd mon vdd vss
xfront  dq tx_even tx_odd tx_clk tx_clk_b oe pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0]
+       pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0]
+       odt_en_b[2] odt_en_b[1] odt_en_b[0] odt_trim[3] odt_trim[2] odt_trim[1] odt_trim[0] rx_en
+       vref sclk sclk_b ring_clk rx_even rx_odd mon vdd vss dq_front
xdac    vref_code[6] vref_code[5] vref_code[4] vref_code[3] vref_code[2] vref_code[1] vref_code[0]
+       vref vdd vss vref_dac
xring   ring_en dither ring_clk vdd vss ring_osc
.ends dq_path

.subckt dataslice dq dqs_t dqs_c zq
+ tx_even tx_odd tx_clk tx_clk_b oe pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0]
+ pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0]
+ odt_en_b[2] odt_en_b[1] odt_en_b[0] odt_trim[3] odt_trim[2] odt_trim[1] odt_trim[0] rx_en
+ vref_code[6] vref_code[5] vref_code[4] vref_code[3] vref_code[2] vref_code[1] vref_code[0]
+ dqs_code[7] dqs_code[6] dqs_code[5] dqs_code[4] dqs_code[3] dqs_code[2] dqs_code[1] dqs_code[0]
+ ring_en dither zq_g[5] zq_g[4] zq_g[3] zq_g[2] zq_g[1] zq_g[0] zq_clk zq_swap
+ rx_even rx_odd mon zq_low vdd vss
xdq     dq tx_even tx_odd tx_clk tx_clk_b oe pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0]
+       pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0]
+       odt_en_b[2] odt_en_b[1] odt_en_b[0] odt_trim[3] odt_trim[2] odt_trim[1] odt_trim[0] rx_en
+       vref_code[6] vref_code[5] vref_code[4] vref_code[3] vref_code[2] vref_code[1] vref_code[0]
+       sclk sclk_b ring_en dither rx_even rx_odd mon vdd vss dq_path
xstrobe dqs_t dqs_c rx_en dqs_code[7] dqs_code[6] dqs_code[5] dqs_code[4] dqs_code[3]
+       dqs_code[2] dqs_code[1] dqs_code[0] odt_trim[3] odt_trim[2] odt_trim[1] odt_trim[0] sclk sclk_b vdd vss strobe_path
xzq     zq zq_g[5] zq_g[4] zq_g[3] zq_g[2] zq_g[1] zq_g[0] zq_clk zq_swap zq_low vdd vss zq_cal
.ends dataslice
