* Edge combiner, behavioural view

.subckt combiner tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ tap11 tap12 tap13 tap14 tap15 tap16 ck vdd vss
.func hi(x) {0.5+0.5*tanh(40*(x-0.6))}
bor ckraw vss v = 1.2*min(1, hi(v(tap0))*hi(v(tap1)) + hi(v(tap2))*hi(v(tap3))
+ + hi(v(tap4))*hi(v(tap5)) + hi(v(tap6))*hi(v(tap7))
+ + hi(v(tap8))*hi(v(tap9)) + hi(v(tap10))*hi(v(tap11))
+ + hi(v(tap12))*hi(v(tap13)) + hi(v(tap14))*hi(v(tap15)))
rout ckraw ck 1k
cout ck vss 20f
.ends combiner
