min3_1 output transition at its max_capacitance with the slowest input, at ss, -40 C, 0.81 V

* models, the extracted cell, vdd, load and ramp, written by run_case
.include setup.spice

* each input against both side states that let it move Y
Xa1 a1 0 vdd 0 0 vdd vdd y1 min3_1
Xa2 a2 vdd 0 0 0 vdd vdd y2 min3_1
Xb1 0 b3 vdd 0 0 vdd vdd y3 min3_1
Xb2 vdd b4 0 0 0 vdd vdd y4 min3_1
Xc1 0 vdd c5 0 0 vdd vdd y5 min3_1
Xc2 vdd 0 c6 0 0 vdd vdd y6 min3_1
Vdd vdd 0 {vdd}
Va1 a1 0 pulse(0 {vdd} 1n {ramp} {ramp} 40u 100u)
Va2 a2 0 pulse(0 {vdd} 1n {ramp} {ramp} 40u 100u)
Vb3 b3 0 pulse(0 {vdd} 1n {ramp} {ramp} 40u 100u)
Vb4 b4 0 pulse(0 {vdd} 1n {ramp} {ramp} 40u 100u)
Vc5 c5 0 pulse(0 {vdd} 1n {ramp} {ramp} 40u 100u)
Vc6 c6 0 pulse(0 {vdd} 1n {ramp} {ramp} 40u 100u)
C1 y1 0 {load}
C2 y2 0 {load}
C3 y3 0 {load}
C4 y4 0 {load}
C5 y5 0 {load}
C6 y6 0 {load}

.temp -40
.tran 1n 90u
.meas tran fall1 trig v(y1) val={0.8*vdd} fall=1 targ v(y1) val={0.2*vdd} fall=1
.meas tran rise1 trig v(y1) val={0.2*vdd} rise=1 targ v(y1) val={0.8*vdd} rise=1
.meas tran fall2 trig v(y2) val={0.8*vdd} fall=1 targ v(y2) val={0.2*vdd} fall=1
.meas tran rise2 trig v(y2) val={0.2*vdd} rise=1 targ v(y2) val={0.8*vdd} rise=1
.meas tran fall3 trig v(y3) val={0.8*vdd} fall=1 targ v(y3) val={0.2*vdd} fall=1
.meas tran rise3 trig v(y3) val={0.2*vdd} rise=1 targ v(y3) val={0.8*vdd} rise=1
.meas tran fall4 trig v(y4) val={0.8*vdd} fall=1 targ v(y4) val={0.2*vdd} fall=1
.meas tran rise4 trig v(y4) val={0.2*vdd} rise=1 targ v(y4) val={0.8*vdd} rise=1
.meas tran fall5 trig v(y5) val={0.8*vdd} fall=1 targ v(y5) val={0.2*vdd} fall=1
.meas tran rise5 trig v(y5) val={0.2*vdd} rise=1 targ v(y5) val={0.8*vdd} rise=1
.meas tran fall6 trig v(y6) val={0.8*vdd} fall=1 targ v(y6) val={0.2*vdd} fall=1
.meas tran rise6 trig v(y6) val={0.2*vdd} rise=1 targ v(y6) val={0.8*vdd} rise=1

.end
