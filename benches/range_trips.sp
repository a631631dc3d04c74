Tekmel range trip points, window comparator on a slow ramp of vc

* Corner, views and the ramp's parameters
* range_trips.spice holds the model and cell includes, the supply, the two
* levels that the ramp is centred on, its span, the time of one slow sweep
* (span over slope, twice) and the time step.
.include range_trips.spice
.option method=trap noopiter

* Supply and held controls
vsupply vdd 0 {vdd}
vbias bias_en 0 {vdd}
vtrack track 0 0

* Ramp vc slowly through each threshold, up and then down, and fast between them
vvc vc 0 pwl(0 {lo - span} 2u {lo - span}
+ 3u {lo - span} {3u + sweep} {lo + span}
+ {4u + sweep} {hi - span} {4u + 2*sweep} {hi + span}
+ {5u + 2*sweep} {hi + span} {5u + 3*sweep} {hi - span}
+ {6u + 3*sweep} {lo + span} {6u + 4*sweep} {lo - span})

* Bias and window comparator, with the logic's inputs as their load
xbias bias_en nbias pbias vdd 0 bias
xwin vc track nbias vc_high vc_low vdd 0 window
chigh vc_high 0 5f
clow vc_low 0 5f

.csparam tstep={tstep}
.csparam tstop={6u + 4*sweep}
.control
set filetype=binary
save v(vc) v(vc_high) v(vc_low)
tran $&tstep $&tstop 0 $&tstep
write range_trips.raw
.endc
.end
