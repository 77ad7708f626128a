rc lowpass sample for the wrdata reader

* run from tests/cases, writes measure_rc_ac.txt
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n

.control
set num_threads=1
ac dec 2 1k 1meg
set wr_singlescale
set wr_vecnames
wrdata measure_rc_ac.txt v(in) v(out) vr(out)
.endc

.end
