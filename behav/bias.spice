* Bias, behavioural view

.subckt bias bias_en nbias pbias vdd vss
bn nbias vss v = 0.55*(v(bias_en,vss) > 0.5*v(vdd,vss))
bp pbias vss v = v(vdd,vss) - 0.6*(v(bias_en,vss) > 0.5*v(vdd,vss))
.ends bias
