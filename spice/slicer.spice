* ---------------------------------------------------------------------------
* slicer.spice: StrongARM cell with the wire of its layout
* ---------------------------------------------------------------------------
* The wire estimates sit here and not in the cell, because the drawn cell is
* compared with the cell's netlist by LVS, where an ideal capacitor fails.
* Each one is the planned route's length times the kit's maximum-corner
* figures, plus a fifth for contacts, via landings and crossings.  Once the
* cell is drawn, its extracted netlist replaces them.

.subckt slicer inp inn clk outp outn vdd vss
xsa      inp inn clk outp outn vdd vss
+        set_b reset_b set reset set_buf_b reset_buf_b drain_p drain_n tail
+        strongarm

* latch nodes
* drain strap, 3.6 um shielded m2 crossing, far latch and inverter gate poly
Cw_set_b       set_b       vss  2.1f
* mirror of set_b
Cw_reset_b     reset_b     vss  2.1f

* first inverter outputs
* 7 um of m2 from the latch rows up to the buffer gates
Cw_set         set         vss  1.5f
* mirror of set
Cw_reset       reset       vss  1.5f

* buffer outputs
* drain-to-drain m1 across the logic rows, NAND gate poly
Cw_set_buf_b   set_buf_b   vss  1.0f
* mirror of set_buf_b
Cw_reset_buf_b reset_buf_b vss  1.0f

* pair drains
* 3.6 um m2 strap over the ABBA row, m2 up to the latch and precharge devices
Cw_drain_p     drain_p     vss  2.0f
* same strap length as drain_p, so the two match
Cw_drain_n     drain_n     vss  2.0f

* tail
* 0.3 um m1 strap over the pair's five sources, down to the tail drains
Cw_tail        tail        vss  1.1f

* outputs
* NAND drains, 5.5 um shielded m2 crossing to the far NAND, pin stub
Cw_outp        outp        vss  2.4f
* mirror of outp
Cw_outn        outn        vss  2.4f
.ends slicer
