Tekmel window comparator bench
.include header.spice
.include cells.spice

* supplies
VDD vdd 0 {vdd}
VDDW vddw 0 {vdd}
VSS vss 0 0

* bias from the project bias cell
XBIAS vdd nbias pbias vdd vss bias
CNL nbias vss 0.5p
CPL pbias vdd 0.5p

* track levels behind 200 ohm
VTR0 tr0_src 0 0
RTR0 tr0_src track0 200
VTR1 tr1_src 0 {vdd}
RTR1 tr1_src track1 200

* Ramp vc at 5 mV/us across each pair of thresholds and fast in between.
* A 20 us sweep of the whole range (30 mV/us) reads about 5 mV more hysteresis
* from the recovery of the off side of the latch, far faster than the loop moves vc.
.param lo_a={0.2867*vdd-0.03} lo_b={0.32*vdd+0.03} hi_a={0.46*vdd-0.03} hi_b={0.4933*vdd+0.03}
VVC vc 0 pwl(0 0.2 1u 0.2 3u {lo_a} 23u {lo_b} 25u {hi_a} 45u {hi_b} 47u 0.8
+ 48u 0.8 50u {hi_b} 70u {hi_a} 72u {lo_b} 92u {lo_a} 94u 0.2)
CVC vc vss 2p

* comparators on the ramp, track 0 and track 1
XW0 vc track0 nbias hi0 lo0 vddw vss window
XW1 vc track1 nbias hi1 lo1 vdd vss window

* step of 50 mV overdrive around each threshold
VST vcs 0 pwl(0 {0.46*vdd-0.05} 1u {0.46*vdd-0.05} 1.0001u {0.46*vdd+0.05} 2u {0.46*vdd+0.05} 2.0001u {0.46*vdd-0.05}
+ 3u {0.46*vdd-0.05} 3.0001u {0.32*vdd+0.05} 4u {0.32*vdd+0.05} 4.0001u {0.32*vdd-0.05} 5u {0.32*vdd-0.05} 5.0001u {0.32*vdd+0.05})
XWS vcs track0 nbias his los vdd vss window

* flop input loads
CH0 hi0 vss 5f
CL0 lo0 vss 5f
CH1 hi1 vss 5f
CL1 lo1 vss 5f
CHS his vss 5f
CLS los vss 5f

.control
tran 1n 94u 0 10n
echo "window bench transient done"
meas tran vsup find v(vdd) at=1u
let half = vsup/2

* trip points, rise and fall name the direction of vc
meas tran t_hi0_r when v(hi0)=half rise=1
meas tran t_hi0_f when v(hi0)=half fall=1
meas tran t_lo0_r when v(lo0)=half fall=1 td=1.5u
meas tran t_lo0_f when v(lo0)=half rise=1 td=1.5u
meas tran t_hi1_r when v(hi1)=half rise=1
meas tran t_hi1_f when v(hi1)=half fall=1
meas tran t_lo1_r when v(lo1)=half fall=1 td=1.5u
meas tran t_lo1_f when v(lo1)=half rise=1 td=1.5u
meas tran v_hi_rise find v(vc) at=t_hi0_r
meas tran v_hi_fall find v(vc) at=t_hi0_f
meas tran v_lo_rise find v(vc) at=t_lo0_r
meas tran v_lo_fall find v(vc) at=t_lo0_f
meas tran v_hi_rise_track find v(vc) at=t_hi1_r
meas tran v_hi_fall_track find v(vc) at=t_hi1_f
meas tran v_lo_rise_track find v(vc) at=t_lo1_r
meas tran v_lo_fall_track find v(vc) at=t_lo1_f
let f_hi_rise = v_hi_rise/vsup
let f_hi_fall = v_hi_fall/vsup
let f_lo_rise = v_lo_rise/vsup
let f_lo_fall = v_lo_fall/vsup
let f_hi_rise_track = v_hi_rise_track/vsup
let f_hi_fall_track = v_hi_fall_track/vsup
let f_lo_rise_track = v_lo_rise_track/vsup
let f_lo_fall_track = v_lo_fall_track/vsup
echo "v_hi_rise = $&v_hi_rise"
echo "v_hi_fall = $&v_hi_fall"
echo "v_lo_rise = $&v_lo_rise"
echo "v_lo_fall = $&v_lo_fall"
echo "v_hi_rise_track = $&v_hi_rise_track"
echo "v_hi_fall_track = $&v_hi_fall_track"
echo "v_lo_rise_track = $&v_lo_rise_track"
echo "v_lo_fall_track = $&v_lo_fall_track"
echo "f_hi_rise = $&f_hi_rise"
echo "f_hi_fall = $&f_hi_fall"
echo "f_lo_rise = $&f_lo_rise"
echo "f_lo_fall = $&f_lo_fall"
echo "f_hi_rise_track = $&f_hi_rise_track"
echo "f_hi_fall_track = $&f_hi_fall_track"
echo "f_lo_rise_track = $&f_lo_rise_track"
echo "f_lo_fall_track = $&f_lo_fall_track"

* hysteresis and ladder error against the ideal thresholds
let hyst_hi_mv = (v_hi_rise - v_hi_fall)*1e3
let hyst_lo_mv = (v_lo_rise - v_lo_fall)*1e3
let hysteresis_mv = (hyst_hi_mv + hyst_lo_mv)/2
let hi_centre_err_mv = ((v_hi_rise + v_hi_fall)/2 - 0.46*vsup)*1e3
let lo_centre_err_mv = ((v_lo_rise + v_lo_fall)/2 - 0.32*vsup)*1e3
let track_hi_shift_mv = ((v_hi_rise_track + v_hi_fall_track - v_hi_rise - v_hi_fall)/2)*1e3
let track_lo_shift_mv = ((v_lo_rise + v_lo_fall - v_lo_rise_track - v_lo_fall_track)/2)*1e3
echo "hyst_hi_mv = $&hyst_hi_mv"
echo "hyst_lo_mv = $&hyst_lo_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "hi_centre_err_mv = $&hi_centre_err_mv"
echo "lo_centre_err_mv = $&lo_centre_err_mv"
echo "track_hi_shift_mv = $&track_hi_shift_mv"
echo "track_lo_shift_mv = $&track_lo_shift_mv"

* response to 50 mV overdrive
meas tran d_hi_r trig v(vcs) val={0.46*vsup} rise=1 targ v(his) val=half rise=1
meas tran d_hi_f trig v(vcs) val={0.46*vsup} fall=1 targ v(his) val=half fall=1
meas tran d_lo_r trig v(vcs) val={0.32*vsup} fall=1 targ v(los) val=half rise=1
meas tran d_lo_f trig v(vcs) val={0.32*vsup} rise=1 targ v(los) val=half fall=1 td=4.5u
let delay_hi_rise_ns = d_hi_r*1e9
let delay_hi_fall_ns = d_hi_f*1e9
let delay_lo_rise_ns = d_lo_r*1e9
let delay_lo_fall_ns = d_lo_f*1e9
let delay_ns = max(max(d_hi_r, d_hi_f), max(d_lo_r, d_lo_f))*1e9
echo "delay_hi_rise_ns = $&delay_hi_rise_ns"
echo "delay_hi_fall_ns = $&delay_hi_fall_ns"
echo "delay_lo_rise_ns = $&delay_lo_rise_ns"
echo "delay_lo_fall_ns = $&delay_lo_fall_ns"
echo "delay_ns = $&delay_ns"

* supply current of one window cell at vc 0.8 V
meas tran iw avg i(vddw) from=47.2u to=47.9u
let i_window_ua = -iw*1e6
echo "i_window_ua = $&i_window_ua"
.endc
.end
