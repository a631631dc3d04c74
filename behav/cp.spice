* Charge pump, behavioural view

* icp_ref is sensed across 10 kohm
.subckt cp up upb dn dnb pre gcal icp_ref pbias vc vdd vss
rsense icp_ref vss 10k
bpump vdd vc i = v(icp_ref,vss)/10k*(
+ (0.5+0.5*tanh(40*(v(up,vss)-0.5*v(vdd,vss)))) - (0.5+0.5*tanh(40*(v(dn,vss)-0.5*v(vdd,vss)))))
bpre vdd vc i = (0.5+0.5*tanh(40*(v(pre,vss)-0.5*v(vdd,vss))))*v(vdd,vc)/2k
.ends cp
