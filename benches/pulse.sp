Reference pulse width through the running line
.include header.spice
.include cells.spice

* Operating point and reference
* The short phase lasts phase*period, once with the reference high and once low.
* The pulse of reference cycle edge, counted from 0, is timed after the cycles
* before it have warmed the line up.
.param vc=0.405 band=1 period=25n phase=0.4 edge=8 high=1
.param trise=150p tstart=4n
.param trim1v={vdd*floor(band/2)}
.param trim0v={vdd*(band - 2*floor(band/2))}
.param vlead={high*vdd} vrest={(1 - high)*vdd}
.option method=trap noopiter
.csparam per={period}
.csparam t_start={tstart}
.csparam launch={edge}

* Supplies and logic levels
vsupply vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vtrim1 trim1 0 {trim1v}
vtrim0 trim0 0 {trim0v}
vrun run 0 0
vfclk_en fclk_en 0 {vdd}
vpre pre 0 0

* Hold vc through 10 ohm
vvc vc_hold 0 {vc}
rhold vc_hold vc 10

* Drive the reference through the source impedance
vsource src 0 pulse({vrest} {vlead} {tstart} {trise} {trise} {phase*period - trise} {period})
rsource src ref 100

* Bias, VIC and line
xbias bias_en nbias pbias vdd 0 bias
xvic vc trim1 trim0 vdd 0 0 0 nbias vbn vbp icp_ref vdd 0 vic
xline ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vbn vbp vdd 0 delay_line

* Take Icp into a diode like the pump's
xpump icp_ref icp_ref 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
cw_icp icp_ref 0 8f

* Load the taps with the combiner, the output buffer and the spine
xcomb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 ck vdd 0 combiner
xbuf ck fclk_en pre bias_en fclk fmon vdd 0 outbuf
cw_ck ck 0 6f
cnear fclk 0 1p
rspine fclk far 50
cfar far 0 1p
cmon fmon 0 5f

* Load taps 0 and 16 with the PFD, held disarmed
xpfd tap0 tap16 run up upb dn dnb vdd 0 pfd
cup up 0 5f
cupb upb 0 5f
cdn dn 0 5f
cdnb dnb 0 5f

.control
set filetype=binary
foreach level 1 0
  alterparam high = $level
  reset

  * Run the warm-up and the timed pulse, long enough for two periods of delay
  let tlaunch = t_start + launch*per
  let tstop = tlaunch + 3*per
  let tstep = 50p
  tran $&tstep $&tstop 0 $&tstep
  let half = v(vdd)[0]/2
  let tlaunch = t_start + launch*per
  set half = "$&half"

  * Follow both edges of the pulse down the taps
  * Tap 0 rises on the start of a low reference phase. A hop over a quarter of a
  * period, or an edge that is not inside the pulse, means the pulse died there.
  let lead = vector(17)
  let trail = vector(17)
  let alive = 17
  let falling = $level
  let after_lead = tlaunch
  let after_trail = tlaunch
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    if alive > $k
      let t_l = 0
      let t_t = 0
      if falling = 0
        meas tran t_l when v(tap$k)=$half rise=1 td=$&after_lead
        meas tran t_t when v(tap$k)=$half fall=1 td=$&after_trail
      else
        meas tran t_l when v(tap$k)=$half fall=1 td=$&after_lead
        meas tran t_t when v(tap$k)=$half rise=1 td=$&after_trail
      end
      if $k > 0
        if (t_l - after_lead > per/4) or (t_t - after_trail > per/4) or (t_t <= t_l)
          let alive = $k
        end
      else
        if (t_l <= tlaunch) or (t_t <= t_l)
          let alive = 0
        end
      end
      let lead[$k] = t_l
      let trail[$k] = t_t
      let after_lead = t_l
      let after_trail = t_t
      let falling = 1 - falling
    end
  end

  * Report the widths and the change a nanosecond of the tap 0 to tap 16 rise delay
  if $level = 1
    set name = ref_high
  else
    set name = ref_low
  end
  if alive < 17
    let last = alive - 1
    echo "Error: $name pulse lost after tap $&last"
    if last > 0
      let w0 = (trail[0] - lead[0])*1e9
      let w_last = (trail[last] - lead[last])*1e9
      if $level = 1
        let d_rise = (trail[last] - trail[0])*1e9
      else
        let d_rise = (lead[last] - lead[0])*1e9
      end
      let change = (w_last - w0)/d_rise
      echo "$name: $&w_last ns wide at tap $&last after $&d_rise ns, $&change ns a ns"
    end
  else
    let w0 = (trail[0] - lead[0])*1e9
    let w16 = (trail[16] - lead[16])*1e9
    let d_lead = (lead[16] - lead[0])*1e9
    let d_trail = (trail[16] - trail[0])*1e9
    if $level = 1
      let d_rise = d_trail
      let d_fall = d_lead
    else
      let d_rise = d_lead
      let d_fall = d_trail
    end
    let change = (w16 - w0)/d_rise

    * Compare cell 17 with cell 1 on the rising edge of tap 0 and tap 16
    if $level = 1
      let t_rise0 = trail[0]
      let t_fall15 = trail[15]
      let t_rise16 = trail[16]
    else
      let t_rise0 = lead[0]
      let t_fall15 = lead[15]
      let t_rise16 = lead[16]
    end
    let t_from = t_rise0 - per/4
    meas tran t_pre2 when v(xline.pre2)=$half fall=1 td=$&t_from
    let tap_match = ((t_rise16 - t_fall15) - (t_rise0 - t_pre2))*1e12
    echo "{$name}_width_tap0_ns = $&w0"
    echo "{$name}_width_tap16_ns = $&w16"
    echo "{$name}_delay_rise_ns = $&d_rise"
    echo "{$name}_delay_fall_ns = $&d_fall"
    echo "{$name}_change_ns_per_ns = $&change"
    echo "{$name}_tap_match_ps = $&tap_match"
  end
end
.endc
.end
