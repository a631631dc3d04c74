* Output buffer, behavioural view

.subckt outbuf ck fclk_en pre bias_en fclk fmon vdd vss
bdrive near vss v = v(vdd,vss)*(0.5+0.5*tanh(40*(v(ck,vss)-0.5*v(vdd,vss))))
+ *(v(fclk_en,vss) > 0.5*v(vdd,vss))
rdrive near fclk 20
bmon fmon vss v = v(vdd,vss)*(0.5+0.5*tanh(40*(v(ck,vss)-0.5*v(vdd,vss))))
.ends outbuf
