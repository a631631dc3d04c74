* Window comparator, behavioural view

.subckt window vc track nbias vc_high vc_low vdd vss
bhigh vc_high vss v = v(vdd,vss)*(0.5+0.5*tanh(200*(v(vc,vss)
+ - 0.46*v(vdd,vss) - 0.04*(v(track,vss) > 0.5*v(vdd,vss)))))
blow vc_low vss v = v(vdd,vss)*(0.5+0.5*tanh(200*(0.32*v(vdd,vss)
+ - 0.04*(v(track,vss) > 0.5*v(vdd,vss)) - v(vc,vss))))
.ends window
