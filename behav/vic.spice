* VIC, behavioural view

* vbn carries the cells' current as 100 uA per volt, icp_ref sources I_u
.subckt vic vc trim1 trim0 gain3 gain2 gain1 gain0 nbias vbn vbp icp_ref vdd vss
.param ru=30k m0=1.35
bunit iu vss v = 0.231*v(vdd,vss)/ru
+ + 0.5*((v(vc,vss)-0.25*v(vdd,vss)) + sqrt((v(vc,vss)-0.25*v(vdd,vss))**2 + 1e-6))/ru
bcopy vbn vss v = 1e4*v(iu,vss)*m0*pow(1.25, 2*(v(trim1,vss) > 0.5*v(vdd,vss)) + (v(trim0,vss) > 0.5*v(vdd,vss)))
bpcopy vbp vss v = v(vbn,vss)
bicp vdd icp_ref i = v(iu,vss)
.ends vic
