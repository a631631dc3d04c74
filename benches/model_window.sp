Tekmel window comparator trip points, slow ramps with track low and high
* vc ramps through each trip point and back. model_window.inc holds the supply,
* the ramp and the run length, written by python3 -m tekmel.model_bench.
.include header.spice
.include cells.spice
.include model_window.inc
.option noopiter

vsupply vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
xbias bias_en nbias pbias vdd 0 bias
rt0 t0 track0 2000
vt1 t1 0 {vdd}
rt1 t1 track1 2000
vt0 t0 0 0
xw0 vc track0 nbias hi0 lo0 vdd 0 window
xw1 vc track1 nbias hi1 lo1 vdd 0 window
ch0 hi0 0 5f
cl0 lo0 0 5f
ch1 hi1 0 5f
cl1 lo1 0 5f

.control
tran $&tstep $&tstop 0 $&tmax
let half = vdd_v/2
meas tran t_hi_r when v(hi0)=$&half rise=1
meas tran t_hi_f when v(hi0)=$&half fall=1
meas tran t_lo_f when v(lo0)=$&half rise=1 td=$&t_low
meas tran t_lo_r when v(lo0)=$&half fall=1 td=$&t_low
meas tran t_hit_r when v(hi1)=$&half rise=1
meas tran t_lot_r when v(lo1)=$&half fall=1 td=$&t_low
meas tran hi_rise find v(vc) at=t_hi_r
meas tran hi_fall find v(vc) at=t_hi_f
meas tran lo_rise find v(vc) at=t_lo_r
meas tran lo_fall find v(vc) at=t_lo_f
meas tran hi_track find v(vc) at=t_hit_r
meas tran lo_track find v(vc) at=t_lot_r
echo "v_hi_rise = $&hi_rise"
echo "v_hi_fall = $&hi_fall"
echo "v_lo_rise = $&lo_rise"
echo "v_lo_fall = $&lo_fall"
echo "v_hi_track = $&hi_track"
echo "v_lo_track = $&lo_track"
rusage time
.endc
.end
