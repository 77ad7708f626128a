* calibration sequencer, verilated and run through d_cosim
* the including deck defines cal_logic_model, e.g.
* .model cal_logic_model d_cosim simulation="/abs/path/build/cosim/cal_logic_cosim.so" delay=150p

* Hold rst_n low across at least one rising clk edge, because the verilated
* model starts from zero and sees no reset edge at time zero. Run one transient
* with the logic per ngspice process, because the shim keeps its last outputs
* in static storage that neither reset nor a new analysis clears.

.subckt cal_logic clk rst_n cmp pre chop strobe sample t0 t1 t2 t3 t4 t5 t6 b0 b1 b2
+ done range_err c0 c1 c2 c3 c4 c5

* input bridges
ain [clk rst_n cmp] [dclk drst_n dcmp] cal_logic_in
.model cal_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

* d_cosim feeds bit i of each vector from list position (width - 1 - i)
acore [dcmp drst_n dclk]
+ [dsample dpre dchop dstrobe dt6 dt5 dt4 dt3 dt2 dt1 dt0 db2 db1 db0 ddone drange_err
+ dc5 dc4 dc3 dc2 dc1 dc0] cal_logic_model

* output bridges
aout [dsample dpre dchop dstrobe dt0 dt1 dt2 dt3 dt4 dt5 dt6 db0 db1 db2 ddone drange_err
+ dc0 dc1 dc2 dc3 dc4 dc5]
+ [sample pre chop strobe t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 done range_err c0 c1 c2 c3 c4 c5] cal_logic_out
.model cal_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p

.ends cal_logic
