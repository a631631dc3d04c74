VIC driving the delay line, delay against vc in every band
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vc vc 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* make nbias from 5 uA into the convention diode
ibias vdd nbias 5u
xnb nbias nbias 0 0 sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* gain code 10, the code that calibration picks at tt and 62.5 MHz, through 2 kohm
vg3 gs3 0 {vdd}
vg2 gs2 0 0
vg1 gs1 0 {vdd}
vg0 gs0 0 0
rg3 gs3 gain3 2k
rg2 gs2 gain2 2k
rg1 gs1 gain1 2k
rg0 gs0 gain0 2k
cg3 gain3 0 2f
cg2 gain2 0 2f
cg1 gain1 0 2f
cg0 gain0 0 2f

xvic vc trim1 trim0 gain3 gain2 gain1 gain0 nbias vbn vbp icp_ref vdd 0 vic

* take Icp into a copy of the pump's reference diode
vicp icp_ref icp_in 0
xpump icp_in icp_in 0 0 sg13_lv_nmos w=5u l=1u m=4 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* drive one falling reference edge through a source resistance
vref src 0 pulse({vdd} 0 1n 100p 100p 200n 400n)
rref src ref 200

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
* Keep every result in the constants plot, which each transient plot can read
op
let vdd_op = v(vdd)
set tp = $curplot
setplot const
let vsup = {$tp}.vdd_op
destroy $tp
let half = vsup/2
let vc_lo_w = 0.32*vsup + 0.02
let vc_hi_w = 0.46*vsup - 0.02
set half = "$&half"
echo "vc_lo_w = $&vc_lo_w"
echo "vc_hi_w = $&vc_hi_w"
let vcs = vector(4)
let vcs[0] = vsup
let vcs[1] = vc_hi_w
let vcs[2] = vc_lo_w
let vcs[3] = 0
let d_all = vector(16)
* 4.26 pF of MIM and the 0.18 pF that the loop bench measures besides it
let loopcap = 4.44p

* time one edge at vc = VDD, vc_hi_w, vc_lo_w and 0 in every band
* Each run stops a little after the expected tap 16 edge, estimated from the
* previous, shorter delay of the same band.
foreach b 0 1 2 3
  let t1 = floor($b/2)*vsup
  let t0 = ($b - 2*floor($b/2))*vsup
  alter vt1 dc = $&t1
  alter vt0 dc = $&t0
  let tstop = 40n
  foreach p 0 1 2 3
    let x = vcs[$p]
    alter vc dc = $&x
    let dval = 0
    foreach attempt 1 2
      if dval = 0
        tran 20p $&tstop
        meas tran d trig v(tap0) val=$half rise=1 targ v(tap16) val=$half rise=1
        let found = 0
        if length(d) > 0
          let found = d
        end
        set tp = $curplot
        setplot const
        let dval = {$tp}.found
        destroy $tp
        if dval = 0
          let tstop = 2*tstop
        end
      end
    end
    let d_all[4*$b + $p] = dval
    if dval > 0
      let x = dval*1e9
      echo "band $b point $p delay $&x ns"
      if $p = 0
        let tstop = 5n + 4*dval
      else
        let tstop = 5n + 1.6*dval
      end
    else
      echo "no tap 16 edge in band $b at vc point $p"
    end
  end
end

* report the table in named rows
foreach b 0 1 2 3
  let x = d_all[4*$b + 0]*1e9
  echo "d_b{$b}_vdd_ns = $&x"
  let x = d_all[4*$b + 1]*1e9
  echo "d_b{$b}_hi_ns = $&x"
  let x = d_all[4*$b + 2]*1e9
  echo "d_b{$b}_lo_ns = $&x"
  let x = d_all[4*$b + 3]*1e9
  echo "d_b{$b}_0_ns = $&x"
end

* check the range rules at the worst trip points
let tstart = vector(4)
let tstart[3] = 16n
foreach b 0 1 2
  let x = d_all[4*($b + 1) + 2]
  let tstart[$b] = 16n
  if x > 16n
    let tstart[$b] = x
  end
end
let start_min_ratio = 0
let start_max_ratio = 0
let overlap_pct = 100
foreach b 0 1 2 3
  let x = d_all[4*$b + 0]/tstart[$b]
  if x > start_min_ratio
    let start_min_ratio = x
  end
  let x = d_all[4*$b + 3]/(2*tstart[$b])
  if x > start_max_ratio
    let start_max_ratio = x
  end
end
foreach b 0 1 2
  let x = 100*(d_all[4*($b + 1) + 2] - d_all[4*$b + 1])/d_all[4*$b + 1]
  if x < overlap_pct
    let overlap_pct = x
  end
end
echo "start_min_ratio = $&start_min_ratio"
echo "start_max_ratio = $&start_max_ratio"
echo "overlap_pct = $&overlap_pct"

* find the band that locks each reference and the vc there
* The search steps down from band 3 and stops at the first band whose slow
* edge reaches the period. Inside the window D^(-1.25) is nearly linear in vc.
foreach target 16 25
  let period = $target*1e-9
  let lock_band = -1
  foreach b 0 1 2 3
    if d_all[4*$b + 2] >= period
      let lock_band = $b
    end
  end
  if lock_band < 0
    echo "no band reaches $target ns"
  else
    let d_hi = d_all[4*lock_band + 1]
    let d_lo = d_all[4*lock_band + 2]
    if d_hi > period
      echo "no band holds $target ns inside the window"
    end
    let y_hi = d_hi^(-1.25)
    let y_lo = d_lo^(-1.25)
    let y_t = period^(-1.25)
    let vc_lock = vc_lo_w + (vc_hi_w - vc_lo_w)*(y_t - y_lo)/(y_hi - y_lo)
    echo "lock_band_{$target}ns = $&lock_band"
    echo "vc_lock_{$target}ns = $&vc_lock"

    * measure the local slope 10 mV either side
    let t1 = floor(lock_band/2)*vsup
    let t0 = (lock_band - 2*floor(lock_band/2))*vsup
    alter vt1 dc = $&t1
    alter vt0 dc = $&t0
    let tstop = 5n + 1.3*period
    let slope_d = vector(2)
    let slope_i = vector(2)
    foreach side 0 1
      let x = vc_lock - 0.01 + 0.02*$side
      alter vc dc = $&x
      tran 20p $&tstop
      meas tran d trig v(tap0) val=$half rise=1 targ v(tap16) val=$half rise=1
      meas tran icp find i(vicp) at=1n
      set tp = $curplot
      setplot const
      let slope_d[$side] = {$tp}.d
      let slope_i[$side] = {$tp}.icp
      destroy $tp
    end
    let slope = (slope_d[0] - slope_d[1])/0.02
    let icp = (slope_i[0] + slope_i[1])/2
    let beta = icp*slope/loopcap
    let x = (slope_d[0] + slope_d[1])/2*1e9
    echo "d_lock_{$target}ns = $&x"
    let x = slope*1e9
    echo "slope_{$target}ns_ns_per_v = $&x"
    let x = icp*1e6
    echo "icp_lock_{$target}ns_ua = $&x"
    echo "beta_{$target}ns = $&beta"
  end
end
.endc
.end
