* Edge combiner, behavioural view

.subckt combiner tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ tap11 tap12 tap13 tap14 tap15 tap16 ck vdd vss
.func hi(x) {0.5+0.5*tanh(40*(x-0.6))}
bor ckraw vss v = 1.2*min(1, hi(v(tap0))*hi(v(tap1)) + hi(v(tap2))*hi(v(tap3))
+ + hi(v(tap4))*hi(v(tap5)) + hi(v(tap6))*hi(v(tap7))
+ + hi(v(tap8))*hi(v(tap9)) + hi(v(tap10))*hi(v(tap11))
+ + hi(v(tap12))*hi(v(tap13)) + hi(v(tap14))*hi(v(tap15)))

* Tap loads as the transistor view presents them
cin0 tap0 vss 32f
cin1 tap1 vss 32f
cin2 tap2 vss 32f
cin3 tap3 vss 32f
cin4 tap4 vss 32f
cin5 tap5 vss 32f
cin6 tap6 vss 32f
cin7 tap7 vss 32f
cin8 tap8 vss 32f
cin9 tap9 vss 32f
cin10 tap10 vss 32f
cin11 tap11 vss 32f
cin12 tap12 vss 32f
cin13 tap13 vss 32f
cin14 tap14 vss 32f
cin15 tap15 vss 32f
cin16 tap16 vss 32f

rout ckraw ck 1k
cout ck vss 20f
.ends combiner
