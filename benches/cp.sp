Charge pump bench: current match, leakage, switch charge at lock, precharge and calibration sink
.include header.spice
.include cells.spice

* Supply and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ipb pbias 0 5u
Xpb pbias pbias vdd vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* Stand in for the VIC mirror with ideal sources
Iua vdd icpa 15u
Iub vdd icpb 15u
Iuc vdd icpc 15u
Iud vdd icpds 15u
Vid icpds icpd 0

* Hold vc and read the pump currents
Vvc vcx 0 0.46
Va vca vcx 0
Vb vcx vcb 0
Vl vcl vcx 0
Xa vdd vss vss vdd vss vss icpa pbias vca vdd vss cp
Xb vss vdd vdd vss vss vss icpb pbias vcb vdd vss cp
Xl vss vdd vss vdd vss vss icpc pbias vcl vdd vss cp

* Calibration sink alone on vc
* UP and DN are held off and pre is low, as while the logic calibrates. gcal comes through 2 kohm.
Vgcal sgcal 0 {vdd}
Rgcal sgcal gcal 2k
Vk vcx vck 0
Xk vss vdd vss vdd vss gcal icpd pbias vck vdd vss cp

* Drive a pump from the PFD at zero phase error
* Tap-like edges, 0 to 100 % in 1 ns (0.8 ns from 10 to 90 %) behind 200 ohm, 16 ns period.
Vrun run 0 pulse(0 {vdd} 1n 100p 100p 1u 2u)
Vr sr 0 pulse(0 {vdd} 3n 1n 1n 7n 16n)
Rr1 sr ref1 200
Vf sf 0 pulse(0 {vdd} 3n 1n 1n 7n 16n)
Rf1 sf fb1 200
Iu1 vdd icp1 10u
Xpfd1 ref1 fb1 run up1 upb1 dn1 dnb1 vdd vss pfd
Xcp1 up1 upb1 dn1 dnb1 vss vss icp1 pbias vc1 vdd vss cp
Vq1 vc1 vq1 0
Xc1 vq1 vss cap_cmim w=44.6u l=44.6u

* Repeat at 20 uA, inside the calibrated range
Rr2 sr ref2 200
Rf2 sf fb2 200
Iu2 vdd icp2 20u
Xpfd2 ref2 fb2 run up2 upb2 dn2 dnb2 vdd vss pfd
Xcp2 up2 upb2 dn2 dnb2 vss vss icp2 pbias vc2 vdd vss cp
Vq2 vc2 vq2 0
Xc2 vq2 vss cap_cmim w=44.6u l=44.6u

* Turn the calibration sink on above the window
* The capacitor starts at 1.0 V as after a precharge, and gcal rises through 2 kohm at 6 ns.
Vgs sgs 0 pulse(0 {vdd} 6n 100p 100p 1u 2u)
Rgs sgs gcals 2k
Ius vdd icpss 15u
Vis icpss icps 0
Xs vss vdd vss vdd vss gcals icps pbias vcs vdd vss cp
Vqs vcs vqs 0
Xcs vqs vss cap_cmim w=44.6u l=44.6u

* Precharge a second loop capacitor from 0.3 V
* Both loop capacitors are 3 pF, as in the core.
Vpre pre 0 pulse(0 {vdd} 1n 100p 100p 1u 2u)
Iup vdd icpp 15u
Xp vss vdd vss vdd pre vss icpp pbias vcp vdd vss cp
Xcp vcp vss cap_cmim w=44.6u l=44.6u
.ic v(vq1)=0.46 v(vq2)=0.46 v(vcp)=0.3 v(vqs)=1.0

.control
set noaskquit
option method=trap

* Run the PFD into the loop capacitor, 2 cycles of settling and 8 measured cycles
* The charge is the integral of the capacitor current over whole cycles, taken between pulses.
tran 2p 166n
echo "progress: transient done"
let qc1 = integ(i(vq1))
meas tran q1a find qc1 at=34.5n
meas tran q1b find qc1 at=162.5n
let q1 = (q1b - q1a)/8*1e18
let spe1 = q1*1e-18/10e-6*1e12
echo "net_charge_ac = $&q1"
echo "offset_ps = $&spe1"
let qc2 = integ(i(vq2))
meas tran q2a find qc2 at=34.5n
meas tran q2b find qc2 at=162.5n
let q2 = (q2b - q2a)/8*1e18
echo "net_charge_20u_ac = $&q2"
meas tran vca find v(vc1) at=34.5n
meas tran vcb find v(vc1) at=162.5n
let drift = (vcb - vca)*1e6
echo "vc_drift_uv = $&drift"

* Settle the calibration sink
let half = 0.5*maximum(v(vdd))
* The ratio is the sink current over Icp/16, read on the capacitor. Its final value is the mean of
* the last 20 ns. Settling counts from the middle of the gcal edge to the last exit from a 1 % band.
let cal_ratio = -16*i(vqs)/i(vis)
meas tran tgcal when v(gcals)=$&half rise=1
meas tran cal_final avg cal_ratio from=142n to=162n
meas tran cal_peak max cal_ratio from=6n to=162n
let cal_err = abs(cal_ratio/cal_final - 1)
meas tran tcal when cal_err=0.01 fall=last
let cal_settle = (tcal - tgcal)*1e9
let cal_over = 100*(cal_peak/cal_final - 1)
echo "cal_final_ratio = $&cal_final"
echo "cal_settle_ns = $&cal_settle"
echo "cal_overshoot_pct = $&cal_over"
foreach tcheck 7n 8n 9n 10n 12n 14n 16n 20n 25n 30n 40n 60n 80n 120n 160n
  meas tran rcheck find cal_ratio at=$tcheck
  echo "progress: sink ratio at $tcheck: $&rcheck"
end

* Time the precharge
let vtop = maximum(v(vdd)) - 0.02
meas tran tpre when v(vcp)=$&vtop rise=1
let tpre_ns = (tpre - 1n)*1e9
echo "precharge_ns = $&tpre_ns"

* Sweep vc over the tracking window at three pump currents
* The window runs from V_lo = 0.32 VDD to V_hi = 0.46 VDD. Icp spans the gain code's range.
let vlo = 0.32*maximum(v(vdd))
let vhi = 0.46*maximum(v(vdd))
let vstep = (vhi - vlo)/7
let vcal = maximum(v(vdd)) - 0.1
let cstep = (vcal - vlo)/20
set vlo = "$&vlo"
set vhi = "$&vhi"
set vstep = "$&vstep"
set vcal = "$&vcal"
set cstep = "$&cstep"
foreach iu 8u 20u 35u
  alter Iua dc=$iu
  alter Iub dc=$iu
  alter Iuc dc=$iu
  dc Vvc $vlo $vhi $vstep
  let mm = 100*(i(va) - i(vb))/i(vb)
  let mmax = maximum(abs(mm))
  let lmax = maximum(abs(i(vl)))*1e9
  echo "progress: corner supply, Icp $iu, mismatch in % over the window: $&mm"
  echo "mismatch_max_pct_$iu = $&mmax"
  echo "leak_max_na_$iu = $&lmax"
end

* Sweep the calibration sink from V_lo to 0.1 V below VDD
foreach iu 8u 20u 35u
  alter Iud dc=$iu
  dc Vvc $vlo $vcal $cstep
  let ratio = 16*i(vk)/i(vid)
  let rmin = minimum(ratio)
  let rmax = maximum(ratio)
  echo "progress: Icp $iu, sink over Icp/16 from V_lo to VDD - 0.1 V: $&ratio"
  echo "cal_ratio_min_$iu = $&rmin"
  echo "cal_ratio_max_$iu = $&rmax"
end

* Repeat the match at 1.14 V
alter Vdd dc=1.14
set vlo = 0.3648
set vhi = 0.5244
set vstep = 0.0228
foreach iu 8u 20u 35u
  alter Iua dc=$iu
  alter Iub dc=$iu
  dc Vvc $vlo $vhi $vstep
  let mm = 100*(i(va) - i(vb))/i(vb)
  let mmax = maximum(abs(mm))
  echo "progress: 1.14 V, Icp $iu, mismatch in % over the window: $&mm"
  echo "mismatch_max_pct_114_$iu = $&mmax"
end
.endc
.end
