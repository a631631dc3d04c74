Tekmel closed loop at one reference, preset off lock, PFD armed by run
.include views.spice
.include loop_closed_params.spice
.option method=trap noopiter

* Supply from a pin of the test board
vsupply vdd 0 1.2
.end
