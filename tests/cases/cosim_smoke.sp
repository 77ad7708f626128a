cal_logic d_cosim smoke test with a behavioural comparator

* run from the project root after make cosim, with -D outdir=DIR -D code_target=N
.param vdd=1.2
.param target=22
.csparam half_vdd={vdd/2}

.model cal_logic_model d_cosim simulation="build/cosim/cal_logic_cosim.so" delay=150p
.include spice/cal_logic.spice

* clock and reset through their source resistance
vclk clk_source 0 pulse(0 {vdd} 10n 100p 100p 12.4n 25n)
rclk clk_source clk 100
cclk clk 0 5f
vrst rst_source 0 pwl(0 0 112.4n 0 112.6n {vdd})
rrst rst_source rst_n 100
crst rst_n 0 5f

* comparator stand-in, high while the code is above the target
bcmp cmp_source 0 v={vdd}/2*(1+tanh(20*((v(c0)+2*v(c1)+4*v(c2)+8*v(c3)+16*v(c4)+32*v(c5))/{vdd}-target-0.5)))
rcmp cmp_source cmp 1k
ccmp cmp 0 20f

xlogic clk rst_n cmp pre chop strobe sample t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 done range_err
+ c0 c1 c2 c3 c4 c5 cal_logic

* buffer input loads
cpre pre 0 3f
cchop chop 0 3f
cstrobe strobe 0 3f
csample sample 0 3f
ct0 t0 0 3f
ct1 t1 0 3f
ct2 t2 0 3f
ct3 t3 0 3f
ct4 t4 0 3f
ct5 t5 0 3f
ct6 t6 0 3f
cb0 b0 0 3f
cb1 b1 0 3f
cb2 b2 0 3f
cdone done 0 3f
crange range_err 0 3f
cc0 c0 0 3f
cc1 c1 0 3f
cc2 c2 0 3f
cc3 c3 0 3f
cc4 c4 0 3f
cc5 c5 0 3f

.control
set num_threads=1
if $?outdir = 0
  set outdir=build
end
if $?code_target = 0
  set code_target=22
end

* one target a run, because the verilator shim keeps its output history in
* static storage that a reset does not clear
alterparam target=$code_target
reset
tran 100p 1.5u

set wr_singlescale
set wr_vecnames
wrdata $outdir/cosim_smoke_$code_target clk rst_n cmp pre chop strobe sample done range_err c0 c1 c2 c3 c4 c5 t0 t1 t2 t3 t4 t5 t6 b0 b1 b2
meas tran done_time when v(done)=half_vdd rise=1
.endc

.end
