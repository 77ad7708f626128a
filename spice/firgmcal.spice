* firgmcal top level, the sequencer sits outside behind the kit buffers on the *_l nets
* the cmfb sense ports of the core are joined to their nodes here

.subckt firgmcal vdd vss inp inn outp outn vrefp vrefn iref clk rst_n done range_err
+ code0 code1 code2 code3 code4 code5
+ clk_l rst_l cmp_l pre_l chop_l strobe_l sample_l t0_l t1_l t2_l t3_l t4_l t5_l t6_l b0_l b1_l b2_l
+ done_l err_l c0_l c1_l c2_l c3_l c4_l c5_l
xcore vdd vss inp inn outp outn n2p n2n outp outn n2p n2n repp repn repp repn topp topn
+ vbp vbpc vbnc vbn vcm vcmr vtp vtn vrst vrefp vrefn prep pren pre preb sample sampleb chop chopb
+ chopo chopob core
xbias vdd vss idac vbp vbpc vbn vbnc bias
xdac vdd vss iref idac t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 dac
xdivider vrefp vrefn vss vcm vcmr vtp vtn vrst prep pren divider
xcomp vdd vss topp topn strobe q qb compen comparator

* inputs to the sequencer
xbclk clk_l clk vdd vss sg13g2_buf_1
xbrst rst_l rst_n vdd vss sg13g2_buf_1
xbcmp cmp_l q vdd vss sg13g2_buf_1

* replica switches need both phases
xbpre pre pre_l vdd vss sg13g2_buf_2
xipre preb pre vdd vss sg13g2_inv_2
xbchop chop chop_l vdd vss sg13g2_buf_2
xichop chopb chop vdd vss sg13g2_inv_2
* the replica's output chopper lags chop by about the slices' delay, two kit delay cells
xdchop1 chopm chop vdd vss sg13g2_dlygate4sd3_1
xdchop2 chopo chopm vdd vss sg13g2_dlygate4sd2_1
xichopo chopob chopo vdd vss sg13g2_inv_2
xbstrobe strobe strobe_l vdd vss sg13g2_buf_2
xbsample sample sample_l vdd vss sg13g2_buf_2
xisample sampleb sample vdd vss sg13g2_inv_2

* dac code
xbt0 t0 t0_l vdd vss sg13g2_buf_1
xbt1 t1 t1_l vdd vss sg13g2_buf_1
xbt2 t2 t2_l vdd vss sg13g2_buf_1
xbt3 t3 t3_l vdd vss sg13g2_buf_1
xbt4 t4 t4_l vdd vss sg13g2_buf_1
xbt5 t5 t5_l vdd vss sg13g2_buf_1
xbt6 t6 t6_l vdd vss sg13g2_buf_1
xbb0 b0 b0_l vdd vss sg13g2_buf_1
xbb1 b1 b1_l vdd vss sg13g2_buf_1
xbb2 b2 b2_l vdd vss sg13g2_buf_1

* status outputs; the comparator is powered down once the code is held
xicompen compen done vdd vss sg13g2_inv_2
xbdone done done_l vdd vss sg13g2_buf_1
xberr range_err err_l vdd vss sg13g2_buf_1
xbc0 code0 c0_l vdd vss sg13g2_buf_1
xbc1 code1 c1_l vdd vss sg13g2_buf_1
xbc2 code2 c2_l vdd vss sg13g2_buf_1
xbc3 code3 c3_l vdd vss sg13g2_buf_1
xbc4 code4 c4_l vdd vss sg13g2_buf_1
xbc5 code5 c5_l vdd vss sg13g2_buf_1
.ends firgmcal
