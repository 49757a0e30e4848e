* ---------------------------------------------------------------------------
* channel.spice: 100 mm board and package lines
* ---------------------------------------------------------------------------
* Three coupled DQ microstrips (victim in the middle) and two uncoupled DQS
* lines, each 40 RLGC segments of 2.5 mm (15 ps), so the ladder holds its
* phase to about 1 % at 5 GHz.  Ground is node 0.
*
* Per 100 mm the line carries 6 ohm DC, a skin branch of three R||L sections
* (21.9, 49.1, 110 ohm at 0.25, 1.25, 6.25 GHz) and a dielectric branch of
* three series R-C sections (2.25, 11.2, 56.2 mS at the same corners, 1.43 pF
* each).  L and C outside the branches (21.6 nH, 9.45 pF) are set so that the
* line is 50 ohm and 600 ps at 0.8 GHz.  The loss is large and nearly constant
* in tan(delta), so the delay falls from about 770 ps at 0.1 GHz to 500 ps at
* 5 GHz, as causality requires.

* ---------------------------------------------------------------- one line, series loss

* The external inductance (539 pH a segment) is placed by the caller, because
* a K element must see both of its inductors in one subcircuit.
.subckt line_loss in out
Rdc      in     s1     0.15
Rskin1   s1     s2     0.549
Lskin1   s1     s2     349p
Rskin2   s2     s3     1.227
Lskin2   s2     s3     156p
Rskin3   s3     out    2.743
Lskin3   s3     out    69.9p
.ends line_loss

* ---------------------------------------------------------------- one line, shunt part

* share scales the segment's shunt, 0.5 at either end of a line so the ladder
* is symmetric.  cground is the line's own capacitance to ground.
.subckt line_shunt node share=1 cground=236.3e-15
Cground  node   0      {share*cground}
Rdiel1   node   d1     {17.80e3/share}
Cdiel1   d1     0      {share*35.76e-15}
Rdiel2   node   d2     {3.561e3/share}
Cdiel2   d2     0      {share*35.76e-15}
Rdiel3   node   d3     {712.1/share}
Cdiel3   d3     0      {share*35.76e-15}
.ends line_shunt

* ---------------------------------------------------------------- coupled DQ segment

* kl couples the external inductances of neighbours, cm is the mutual
* capacitance.  Inductive coupling exceeds capacitive coupling, as in every
* microstrip, which gives the far-end crosstalk.  The two aggressors are not
* coupled to each other.
.subckt dq_shunt a1 v a2 share=1
.param cm=9.45e-15
Xa1      a1     line_shunt share={share} cground={236.3e-15-cm}
Xv       v      line_shunt share={share} cground={236.3e-15-2*cm}
Xa2      a2     line_shunt share={share} cground={236.3e-15-cm}
Cm1      a1     v      {share*cm}
Cm2      v      a2     {share*cm}
.ends dq_shunt

.subckt dq_segment a1 v a2 a1_out v_out a2_out share=1
Xa1      a1     a1_l   line_loss
Xv       v      v_l    line_loss
Xa2      a2     a2_l   line_loss
La1      a1_l   a1_out 539p
Lv       v_l    v_out  539p
La2      a2_l   a2_out 539p
K1       La1    Lv     0.10
K2       Lv     La2    0.10
Xshunt   a1_out v_out  a2_out dq_shunt share={share}
.ends dq_segment

* ---------------------------------------------------------------- DQ lines

.subckt dq_channel a1_near v_near a2_near a1_far v_far a2_far
Xnear    a1_near v_near a2_near dq_shunt share=0.5
X1       a1_near v_near a2_near a1_1  v_1  a2_1  dq_segment
X2       a1_1  v_1  a2_1  a1_2  v_2  a2_2  dq_segment
X3       a1_2  v_2  a2_2  a1_3  v_3  a2_3  dq_segment
X4       a1_3  v_3  a2_3  a1_4  v_4  a2_4  dq_segment
X5       a1_4  v_4  a2_4  a1_5  v_5  a2_5  dq_segment
X6       a1_5  v_5  a2_5  a1_6  v_6  a2_6  dq_segment
X7       a1_6  v_6  a2_6  a1_7  v_7  a2_7  dq_segment
X8       a1_7  v_7  a2_7  a1_8  v_8  a2_8  dq_segment
X9       a1_8  v_8  a2_8  a1_9  v_9  a2_9  dq_segment
X10      a1_9  v_9  a2_9  a1_10 v_10 a2_10 dq_segment
X11      a1_10 v_10 a2_10 a1_11 v_11 a2_11 dq_segment
X12      a1_11 v_11 a2_11 a1_12 v_12 a2_12 dq_segment
X13      a1_12 v_12 a2_12 a1_13 v_13 a2_13 dq_segment
X14      a1_13 v_13 a2_13 a1_14 v_14 a2_14 dq_segment
X15      a1_14 v_14 a2_14 a1_15 v_15 a2_15 dq_segment
X16      a1_15 v_15 a2_15 a1_16 v_16 a2_16 dq_segment
X17      a1_16 v_16 a2_16 a1_17 v_17 a2_17 dq_segment
X18      a1_17 v_17 a2_17 a1_18 v_18 a2_18 dq_segment
X19      a1_18 v_18 a2_18 a1_19 v_19 a2_19 dq_segment
X20      a1_19 v_19 a2_19 a1_20 v_20 a2_20 dq_segment
X21      a1_20 v_20 a2_20 a1_21 v_21 a2_21 dq_segment
X22      a1_21 v_21 a2_21 a1_22 v_22 a2_22 dq_segment
X23      a1_22 v_22 a2_22 a1_23 v_23 a2_23 dq_segment
X24      a1_23 v_23 a2_23 a1_24 v_24 a2_24 dq_segment
X25      a1_24 v_24 a2_24 a1_25 v_25 a2_25 dq_segment
X26      a1_25 v_25 a2_25 a1_26 v_26 a2_26 dq_segment
X27      a1_26 v_26 a2_26 a1_27 v_27 a2_27 dq_segment
X28      a1_27 v_27 a2_27 a1_28 v_28 a2_28 dq_segment
X29      a1_28 v_28 a2_28 a1_29 v_29 a2_29 dq_segment
X30      a1_29 v_29 a2_29 a1_30 v_30 a2_30 dq_segment
X31      a1_30 v_30 a2_30 a1_31 v_31 a2_31 dq_segment
X32      a1_31 v_31 a2_31 a1_32 v_32 a2_32 dq_segment
X33      a1_32 v_32 a2_32 a1_33 v_33 a2_33 dq_segment
X34      a1_33 v_33 a2_33 a1_34 v_34 a2_34 dq_segment
X35      a1_34 v_34 a2_34 a1_35 v_35 a2_35 dq_segment
X36      a1_35 v_35 a2_35 a1_36 v_36 a2_36 dq_segment
X37      a1_36 v_36 a2_36 a1_37 v_37 a2_37 dq_segment
X38      a1_37 v_37 a2_37 a1_38 v_38 a2_38 dq_segment
X39      a1_38 v_38 a2_38 a1_39 v_39 a2_39 dq_segment
X40      a1_39 v_39 a2_39 a1_far v_far a2_far dq_segment share=0.5
.ends dq_channel

* ---------------------------------------------------------------- DQS line

.subckt strobe_segment in out share=1
Xloss    in     mid    line_loss
Lext     mid    out    539p
Xshunt   out    line_shunt share={share}
.ends strobe_segment

.subckt strobe_line near far
Xnear    near   line_shunt share=0.5
X1       near   n1     strobe_segment
X2       n1     n2     strobe_segment
X3       n2     n3     strobe_segment
X4       n3     n4     strobe_segment
X5       n4     n5     strobe_segment
X6       n5     n6     strobe_segment
X7       n6     n7     strobe_segment
X8       n7     n8     strobe_segment
X9       n8     n9     strobe_segment
X10      n9     n10    strobe_segment
X11      n10    n11    strobe_segment
X12      n11    n12    strobe_segment
X13      n12    n13    strobe_segment
X14      n13    n14    strobe_segment
X15      n14    n15    strobe_segment
X16      n15    n16    strobe_segment
X17      n16    n17    strobe_segment
X18      n17    n18    strobe_segment
X19      n18    n19    strobe_segment
X20      n19    n20    strobe_segment
X21      n20    n21    strobe_segment
X22      n21    n22    strobe_segment
X23      n22    n23    strobe_segment
X24      n23    n24    strobe_segment
X25      n24    n25    strobe_segment
X26      n25    n26    strobe_segment
X27      n26    n27    strobe_segment
X28      n27    n28    strobe_segment
X29      n28    n29    strobe_segment
X30      n29    n30    strobe_segment
X31      n30    n31    strobe_segment
X32      n31    n32    strobe_segment
X33      n32    n33    strobe_segment
X34      n33    n34    strobe_segment
X35      n34    n35    strobe_segment
X36      n35    n36    strobe_segment
X37      n36    n37    strobe_segment
X38      n37    n38    strobe_segment
X39      n38    n39    strobe_segment
X40      n39    far    strobe_segment share=0.5
.ends strobe_line
