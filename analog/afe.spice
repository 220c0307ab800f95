* orgel-pore analog front end: the six leaf blocks, the kit buffers from the controller, wire loads

.include tia_core.spice
.include bias.spice
.include chop_clkgen.spice
.include baseline_dac.spice
.include sar_cdac.spice
.include comparator.spice

.subckt afe IN TIA_OUT VCM VREFP VREFN IBIAS CLK_SAR CLK_CHOP
+ TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ MUXV TRACK TOP B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 COMP VDD VSS

* BIAS AND CHOPPER PHASES
xbias IBIAS ib_ota ib_dac VDD VSS bias
xbclk clk_chop_b CLK_CHOP VDD VSS sg13g2_buf_1
xchop clk_chop_b p1 p1b p2 p2b VDD VSS chop_clkgen

* TIA, FB TIED TO OUT
xtia IN TIA_OUT TIA_OUT VCM ib_ota p1 p1b p2 p2b
+ t0 t1 t2 t3 t4 t5 t6 t7 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 VDD VSS tia_core

* TAP SELECT
xbt0 t0 TAP0 VDD VSS sg13g2_buf_1
xbt1 t1 TAP1 VDD VSS sg13g2_buf_1
xbt2 t2 TAP2 VDD VSS sg13g2_buf_1
xbt3 t3 TAP3 VDD VSS sg13g2_buf_1
xbt4 t4 TAP4 VDD VSS sg13g2_buf_1
xbt5 t5 TAP5 VDD VSS sg13g2_buf_1
xbt6 t6 TAP6 VDD VSS sg13g2_buf_1
xbt7 t7 TAP7 VDD VSS sg13g2_buf_1
xit0 tb0 TAP0 VDD VSS sg13g2_inv_1
xit1 tb1 TAP1 VDD VSS sg13g2_inv_1
xit2 tb2 TAP2 VDD VSS sg13g2_inv_1
xit3 tb3 TAP3 VDD VSS sg13g2_inv_1
xit4 tb4 TAP4 VDD VSS sg13g2_inv_1
xit5 tb5 TAP5 VDD VSS sg13g2_inv_1
xit6 tb6 TAP6 VDD VSS sg13g2_inv_1
xit7 tb7 TAP7 VDD VSS sg13g2_inv_1

* BASELINE DAC
xdac IN VCM ib_dac ib_dac d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 VDD VSS baseline_dac
xbd0 d0 CODE0 VDD VSS sg13g2_buf_1
xbd1 d1 CODE1 VDD VSS sg13g2_buf_1
xbd2 d2 CODE2 VDD VSS sg13g2_buf_1
xbd3 d3 CODE3 VDD VSS sg13g2_buf_1
xbd4 d4 CODE4 VDD VSS sg13g2_buf_1
xbd5 d5 CODE5 VDD VSS sg13g2_buf_1
xid0 db0 CODE0 VDD VSS sg13g2_inv_1
xid1 db1 CODE1 VDD VSS sg13g2_inv_1
xid2 db2 CODE2 VDD VSS sg13g2_inv_1
xid3 db3 CODE3 VDD VSS sg13g2_inv_1
xid4 db4 CODE4 VDD VSS sg13g2_inv_1
xid5 db5 CODE5 VDD VSS sg13g2_inv_1

* SAR CAP DAC
xcdac TIA_OUT VCM VREFP VREFN muxv track top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 tp VDD VSS sar_cdac
xbmux muxv MUXV VDD VSS sg13g2_buf_1
xbtrk track TRACK VDD VSS sg13g2_buf_1
xbtop top TOP VDD VSS sg13g2_buf_1
xbb0 b0 B0 VDD VSS sg13g2_buf_1
xbb1 b1 B1 VDD VSS sg13g2_buf_1
xbb2 b2 B2 VDD VSS sg13g2_buf_1
xbb3 b3 B3 VDD VSS sg13g2_buf_1
xbb4 b4 B4 VDD VSS sg13g2_buf_1
xbb5 b5 B5 VDD VSS sg13g2_buf_1
xbb6 b6 B6 VDD VSS sg13g2_buf_1
xbb7 b7 B7 VDD VSS sg13g2_buf_1
xbb8 b8 B8 VDD VSS sg13g2_buf_1
xbb9 b9 B9 VDD VSS sg13g2_buf_1

* COMPARATOR, DECIDES WHILE CLK_SAR IS LOW
* Clocked only while the bottom plates are off the input. TRACK moves on CLK_SAR rising edges,
* so the gated clock has no glitch.
xgclk clk_cmp CLK_SAR TRACK VDD VSS sg13g2_nor2_1
xcmp VCM tp clk_cmp cmp_out VDD VSS comparator
xbcmp COMP cmp_out VDD VSS sg13g2_buf_1

* WIRE LOADS
* Estimated from a channel pitch of about 200 um: the TIA output and VCM run the length of the channel.
xwout TIA_OUT VSS cparasitic c=30f
xwvcm VCM VSS cparasitic c=40f
xwin IN VSS cparasitic c=10f
xwclk clk_cmp VSS cparasitic c=10f
xwchop clk_chop_b VSS cparasitic c=10f
.ends afe
