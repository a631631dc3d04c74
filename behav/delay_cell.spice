* Delay cell, behavioural view

* vbn carries the starving current as 100 uA per volt
.subckt delay_cell in out vbn vbp vdd vss
.param sharp=40 knee=0.02
bslew out vss i = 1e-4*v(vbn,vss)*(
+ (0.5+0.5*tanh(sharp*(v(in,vss)-0.5*v(vdd,vss))))*(1-exp(-v(out,vss)/knee))
+ - (0.5-0.5*tanh(sharp*(v(in,vss)-0.5*v(vdd,vss))))*(1-exp(-v(vdd,out)/knee)))
cload out vss 20f
.ends delay_cell
