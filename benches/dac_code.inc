* dac from the 10 ua bench reference, code bits from .param code through 100 ohm
iref vdd iref 10u
xdac vdd 0 iref idac t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 dac
vt0 t0s 0 {floor(code/8) > 0 ? vdd : 0}
rt0 t0s t0 100
vt1 t1s 0 {floor(code/8) > 1 ? vdd : 0}
rt1 t1s t1 100
vt2 t2s 0 {floor(code/8) > 2 ? vdd : 0}
rt2 t2s t2 100
vt3 t3s 0 {floor(code/8) > 3 ? vdd : 0}
rt3 t3s t3 100
vt4 t4s 0 {floor(code/8) > 4 ? vdd : 0}
rt4 t4s t4 100
vt5 t5s 0 {floor(code/8) > 5 ? vdd : 0}
rt5 t5s t5 100
vt6 t6s 0 {floor(code/8) > 6 ? vdd : 0}
rt6 t6s t6 100
vb0 b0s 0 {floor(code/1) - 2*floor(code/2) > 0.5 ? vdd : 0}
rb0 b0s b0 100
vb1 b1s 0 {floor(code/2) - 2*floor(code/4) > 0.5 ? vdd : 0}
rb1 b1s b1 100
vb2 b2s 0 {floor(code/4) - 2*floor(code/8) > 0.5 ? vdd : 0}
rb2 b2s b2 100
