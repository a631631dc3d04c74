Delay line at a fixed starving current with its real tap loads
.include header.spice
.include cells.spice

* Starve at 65 uA, 2.6 times the 25 uA that the cell with the 2u/0.26u switching pair
* needed, as the band legs are. The larger switching pair loads every tap.
.param ib=65u period=16n tline=28n
.csparam per={period}
.csparam flight={tline}
vdd vdd 0 {vdd}

* drive the reference, 62.5 MHz unless set, through a source resistance
vref src 0 pulse({vdd} 0 1n 100p 100p {period/2 - 100p} {period})
rref src ref 200

* bias the starving devices from four diodes at four times the cell current
ibn vdd vbn {4*ib}
xbn vbn vbn 0 0 sg13_lv_nmos w=28u l=5u ng=8 m=4 ad=5.32p as=6.37p pd=31.04u ps=38.64u
cbn vbn 0 20p
ibp vbp 0 {4*ib}
xbp vbp vbp vdd vdd sg13_lv_pmos w=48u l=2.5u ng=8 m=4 ad=9.12p as=10.92p pd=51.04u ps=63.64u
cbp vbp vdd 10p

xline ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vbn vbp vdd 0 delay_line

* load the taps with the combiner, its output buffer and the spine
xcomb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 ck vdd 0 combiner
xbuf ck vdd 0 vdd fclk fmon vdd 0 outbuf
cnear fclk 0 1p
rspine fclk far 50
cfar far 0 1p
cfmon fmon 0 5f

* load taps 0 and 16 with the PFD, held disarmed
xpfd tap0 tap16 0 up upb dn dnb vdd 0 pfd
cup up 0 5f
cupb upb 0 5f
cdn dn 0 5f
cdnb dnb 0 5f

.control
let tstop = 2*per + flight
tran 20p $&tstop
let half = v(vdd)[0]/2
set half = "$&half"

* time the third edge family, even taps rising, tap by tap
let tthird = 2*per
meas tran t_ref when v(ref)=$half fall=1 td=$&tthird
meas tran t_pre2 when v(xline.pre2)=$half fall=1 td=t_ref
let tprev = t_pre2
let times = vector(17)
let rising = 1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  if rising = 1
    meas tran t_tap when v(tap$k)=$half rise=1 td=$&tprev
  else
    meas tran t_tap when v(tap$k)=$half fall=1 td=$&tprev
  end
  let times[$k] = t_tap
  let tprev = t_tap
  let rising = 1 - rising
end

* report line, cell and output-period figures
let d_line_ns = (times[16] - times[0])*1e9
let cell = times[1,16] - times[0,15]
let cell_ps = cell*1e12
let periods = times[2,16] - times[0,14]
let p_even = vector(8)
foreach j 0 1 2 3 4 5 6 7
  let p_even[$j] = periods[2*$j]
end
let c_fall = vector(8)
let c_rise = vector(8)
foreach j 0 1 2 3 4 5 6 7
  let c_fall[$j] = cell[2*$j]
  let c_rise[$j] = cell[2*$j + 1]
end
let fall_spread_ps = (vecmax(c_fall) - vecmin(c_fall))*1e12
let rise_spread_ps = (vecmax(c_rise) - vecmin(c_rise))*1e12
let period_spread_ps = (vecmax(p_even) - vecmin(p_even))*1e12
let d_cell1_ps = (times[0] - t_pre2)*1e12
let d_cell17_ps = cell_ps[15]
let tap_match_ps = d_cell17_ps - d_cell1_ps
print cell_ps
print p_even
echo "d_line_ns = $&d_line_ns"
echo "fall_spread_ps = $&fall_spread_ps"
echo "rise_spread_ps = $&rise_spread_ps"
echo "period_spread_ps = $&period_spread_ps"
echo "d_cell1_ps = $&d_cell1_ps"
echo "d_cell17_ps = $&d_cell17_ps"
echo "tap_match_ps = $&tap_match_ps"
.endc
.end
