Tekmel output buffer bench
.include header.spice
.include cells.spice

* Supplies
* The buffer has its own source so that its power is measured alone.
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}
Vss vss 0 0

* Shape ck like the combiner's driver
Vsrc src 0 pulse(0 {vdd} 1n 100p 100p 0.9n 2n)
Xdrv1 src ckm vdd vss outbuf_bench_inv
Xdrv2 ckm ck vdd vss outbuf_bench_inv

* Toggle the enable at eleven phases of ck
Ven en_src 0 pwl(0 0 4.3n 0 4.35n {vdd}
+ 40.00n {vdd} 40.05n 0  46.27n 0 46.32n {vdd}  52.54n {vdd} 52.59n 0
+ 58.81n 0 58.86n {vdd}  65.08n {vdd} 65.13n 0  71.35n 0 71.40n {vdd}
+ 77.62n {vdd} 77.67n 0  83.89n 0 83.94n {vdd}  90.16n {vdd} 90.21n 0
+ 96.43n 0 96.48n {vdd}  102.70n {vdd} 102.75n 0)
Ren en_src fclk_en 200

* Release the clear before the first enable
Vbias bias_src 0 pwl(0 0 1n 0 1.1n {vdd})
Rbias bias_src bias_en 2k
Vpre pre_src 0 0
Rpre pre_src pre 2k

* Device under test
Xbuf ck fclk_en pre bias_en fclk fmon vbuf vss outbuf

* Load the spine and the monitor pin
Cnear fclk vss 1p
Rspine fclk far 50
Cfar far vss 1p
Xfmon_load fmon fmon_out vdd vss outbuf_bench_load

* Stop ck high, clear the enable, then precharge
* ck sticks high after its seventh rise, as when the reference pulse dies inside the
* line. fclk_en falls 3 ns later, pre rises two reference cycles (32 ns) after that and
* stays high for four, and the fast line restarts ck near 900 MHz 2 ns after pre.
Vstop_early stop_early 0 pwl(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0 3n 0 3.1n {vdd} 4n {vdd} 4.1n 0
+ 5n 0 5.1n {vdd} 6n {vdd} 6.1n 0 7n 0 7.1n {vdd} 8n {vdd} 8.1n 0 9n 0 9.1n {vdd} 10n {vdd} 10.1n 0
+ 11n 0 11.1n {vdd} 12n {vdd} 12.1n 0 13n 0 13.1n {vdd})
Vstop_fast stop_fast 0 pulse({vdd} 0 50n 100p 100p 0.45n 1.1n)
Xstop_drv1 stop_early stop_fast stop_ckm vdd vss outbuf_bench_nand
Xstop_drv2 stop_ckm stop_ck vdd vss outbuf_bench_inv
Vstop_en stop_en_src 0 pwl(0 {vdd} 16n {vdd} 16.05n 0)
Rstop_en stop_en_src stop_fclk_en 200
Vstop_pre stop_pre_src 0 pwl(0 0 48n 0 48.1n {vdd} 112n {vdd} 112.1n 0)
Rstop_pre stop_pre_src stop_pre 2k
Vstop_bias stop_bias_src 0 {vdd}
Rstop_bias stop_bias_src stop_bias_en 2k
Xstop stop_ck stop_fclk_en stop_pre stop_bias_en stop_fclk stop_fmon vdd vss outbuf
Cstop_near stop_fclk vss 1p
Rstop_spine stop_fclk stop_far 50
Cstop_far stop_far vss 1p
Xstop_fmon_load stop_fmon stop_fmon_out vdd vss outbuf_bench_load

* Power up with the flops preset enabled
* The flops hold the enabled state when the run starts, the worst a random power-up can
* leave. bias_en rises at 10 ns and fclk_en at 24.3 ns, while ck runs from the start.
Xup_drv1 src up_ckm vdd vss outbuf_bench_inv
Xup_drv2 up_ckm up_ck vdd vss outbuf_bench_inv
Vup_bias up_bias_src 0 pwl(0 0 10n 0 10.1n {vdd})
Rup_bias up_bias_src up_bias_en 2k
Vup_pre up_pre_src 0 0
Rup_pre up_pre_src up_pre 2k
Vup_en up_en_src 0 pwl(0 0 24.3n 0 24.35n {vdd})
Rup_en up_en_src up_fclk_en 200
Xup up_ck up_fclk_en up_pre up_bias_en up_fclk up_fmon vdd vss outbuf
Cup_near up_fclk vss 1p
Rup_spine up_fclk up_far 50
Cup_far up_far vss 1p
Xup_fmon_load up_fmon up_fmon_out vdd vss outbuf_bench_load
.ic v(xup.xsample.m)={vdd} v(xup.xsample.s)=0 v(xup.xhold.m)={vdd} v(xup.xhold.s)=0

* Power up from a supply ramp
* The buffer, its ck drivers and its loads share a supply that ramps from 0 V over 10 ns.
* bias_en stays low until 20 ns and fclk_en rises at 34.3 ns.
Vramp ramp 0 pwl(0 0 10n {vdd})
Xramp_drv1 src ramp_ckm ramp vss outbuf_bench_inv
Xramp_drv2 ramp_ckm ramp_ck ramp vss outbuf_bench_inv
Vramp_bias ramp_bias_src 0 pwl(0 0 20n 0 20.1n {vdd})
Rramp_bias ramp_bias_src ramp_bias_en 2k
Vramp_pre ramp_pre_src 0 0
Rramp_pre ramp_pre_src ramp_pre 2k
Vramp_en ramp_en_src 0 pwl(0 0 34.3n 0 34.35n {vdd})
Rramp_en ramp_en_src ramp_fclk_en 200
Xramp ramp_ck ramp_fclk_en ramp_pre ramp_bias_en ramp_fclk ramp_fmon ramp vss outbuf
Cramp_near ramp_fclk vss 1p
Rramp_spine ramp_fclk ramp_far 50
Cramp_far ramp_far vss 1p
Xramp_fmon_load ramp_fmon ramp_fmon_out ramp vss outbuf_bench_load

.subckt outbuf_bench_inv a y vdd vss
XN y a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends

.subckt outbuf_bench_nand a b y vdd vss
XNA y a x vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNB x b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPA y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPB y b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends

* About 5 fF of logic input
.subckt outbuf_bench_load a y vdd vss
XN y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends

.options method=trap
.tran 10p 125n

.control
run
let v = v(vdd)[1]
let lo = 0.2*v
let hi = 0.8*v
let mid = 0.5*v

echo "measuring edges at the far end"
meas tran tr trig v(far) val=$&lo rise=1 td=20n targ v(far) val=$&hi rise=1 td=20n
meas tran tf trig v(far) val=$&hi fall=1 td=20n targ v(far) val=$&lo fall=1 td=20n
meas tran tck when v(ck)=$&mid rise=1 td=20n
meas tran tfar when v(far)=$&mid rise=1 td=$&tck
meas tran tmon when v(fmon)=$&mid rise=1 td=$&tck
meas tran iavg avg i(Vbuf) from=20n to=36n
if (tr > 0) and (tf > 0) and (tfar > tck)
  let rise_ps = tr*1e12
  let fall_ps = tf*1e12
  let delay_ps = (tfar - tck)*1e12
  let fmon_delay_ps = (tmon - tck)*1e12
  let power_mw = -iavg*v*1e3
  echo "far_rise_ps = $&rise_ps"
  echo "far_fall_ps = $&fall_ps"
  echo "delay_ps = $&delay_ps"
  echo "fmon_delay_ps = $&fmon_delay_ps"
  echo "power_mw = $&power_mw"
else
  echo "edge measurement failed"
end

echo "counting pulses on fclk while the enable toggles"
* Count pulses that pass 20 % and those that pass 80 %, then find the narrowest at 50 %.
let f = v(fclk)
let n = length(f)
let before = f[0,n-2]
let after = f[1,n-1]
let pass20 = (before lt lo) and (after ge lo)
let up20 = mean(pass20)*length(pass20)
let pass80 = (before lt hi) and (after ge hi)
let up80 = mean(pass80)*length(pass80)
let runt_count = abs(up20 - up80)
let wmin = 1
let k = 1
while k <= up20
  let width = 1
  meas tran width trig v(fclk) val=$&mid rise=$&k td=3n targ v(fclk) val=$&mid fall=$&k td=3n
  if width < wmin
    let wmin = width
  end
  let k = k + 1
end
let min_width_ps = wmin*1e12
echo "pulses = $&up20"
echo "runt_count = $&runt_count"
echo "min_width_ps = $&min_width_ps"

echo "checking that fclk is low while disabled"
meas tran vdis max v(fclk) from=2n to=4n
let disabled_high_mv = vdis*1e3
echo "disabled_high_mv = $&disabled_high_mv"

echo "case stop: ck held high while fclk_en falls, pre 32 ns later"
let tend = 125n
meas tran stop_t_pre when v(stop_pre)=$&mid rise=1
meas tran stop_t_fall when v(stop_far)=$&mid fall=1 td=$&stop_t_pre
meas tran stop_vheld min v(stop_fclk) from=20n to=$&stop_t_pre
let settle = stop_t_fall + 1n
meas tran stop_vlow max v(stop_fclk) from=$&settle to=$&tend
let f = v(stop_fclk)
let n = length(f)
let late = time[1,n-1] gt stop_t_pre
let rise20 = (f[0,n-2] lt lo) and (f[1,n-1] ge lo) and late
let stop_pulses = mean(rise20)*length(rise20)
let m = v(stop_fmon)
let mon20 = (m[0,n-2] lt lo) and (m[1,n-1] ge lo) and late
let stop_fmon_pulses = mean(mon20)*length(mon20)
let stop_held_mv = stop_vheld*1e3
let stop_fall_ps = (stop_t_fall - stop_t_pre)*1e12
let stop_low_max_mv = stop_vlow*1e3
echo "stop_held_mv = $&stop_held_mv"
echo "stop_fall_ps = $&stop_fall_ps"
echo "stop_pulses = $&stop_pulses"
echo "stop_low_max_mv = $&stop_low_max_mv"
echo "stop_fmon_pulses = $&stop_fmon_pulses"

echo "case up: power-up with the flops preset enabled"
meas tran up_t_bias when v(up_bias_en)=$&mid rise=1
meas tran up_t_en when v(up_fclk_en)=$&mid rise=1
meas tran up_vearly max v(up_fclk) from=0 to=$&up_t_en
let f = v(up_fclk)
let early = time[1,n-1] lt up_t_en
let rise20 = (f[0,n-2] lt lo) and (f[1,n-1] ge lo)
let rise80 = (f[0,n-2] lt hi) and (f[1,n-1] ge hi)
let up_early_pulses = mean(rise20 and early)*length(rise20)
let up20 = mean(rise20)*length(rise20)
let up_runt_count = abs(up20 - mean(rise80)*length(rise80))
let up_pulses = up20 - up_early_pulses
let m = v(up_fmon)
let cleared = time[1,n-1] lt up_t_bias
let mon20 = (m[0,n-2] lt lo) and (m[1,n-1] ge lo) and cleared
let up_fmon_cleared = mean(mon20)*length(mon20)
let wmin = 1
let k = 1
while k <= up_pulses
  let width = 1
  meas tran width trig v(up_fclk) val=$&mid rise=$&k td=$&up_t_en targ v(up_fclk) val=$&mid fall=$&k td=$&up_t_en
  if width < wmin
    let wmin = width
  end
  let k = k + 1
end
let up_early_max_mv = up_vearly*1e3
let up_min_width_ps = wmin*1e12
echo "up_early_pulses = $&up_early_pulses"
echo "up_early_max_mv = $&up_early_max_mv"
echo "up_pulses = $&up_pulses"
echo "up_runt_count = $&up_runt_count"
echo "up_min_width_ps = $&up_min_width_ps"
echo "up_fmon_cleared = $&up_fmon_cleared"

echo "case ramp: power-up from a supply ramp"
meas tran ramp_t_en when v(ramp_fclk_en)=$&mid rise=1
meas tran ramp_vearly max v(ramp_fclk) from=0 to=$&ramp_t_en
let f = v(ramp_fclk)
let early = time[1,n-1] lt ramp_t_en
let rise20 = (f[0,n-2] lt lo) and (f[1,n-1] ge lo)
let rise80 = (f[0,n-2] lt hi) and (f[1,n-1] ge hi)
let ramp_early_pulses = mean(rise20 and early)*length(rise20)
let up20 = mean(rise20)*length(rise20)
let ramp_runt_count = abs(up20 - mean(rise80)*length(rise80))
let ramp_pulses = up20 - ramp_early_pulses
let wmin = 1
let k = 1
while k <= ramp_pulses
  let width = 1
  meas tran width trig v(ramp_fclk) val=$&mid rise=$&k td=$&ramp_t_en targ v(ramp_fclk) val=$&mid fall=$&k td=$&ramp_t_en
  if width < wmin
    let wmin = width
  end
  let k = k + 1
end
let ramp_early_max_mv = ramp_vearly*1e3
let ramp_min_width_ps = wmin*1e12
echo "ramp_early_pulses = $&ramp_early_pulses"
echo "ramp_early_max_mv = $&ramp_early_max_mv"
echo "ramp_pulses = $&ramp_pulses"
echo "ramp_runt_count = $&ramp_runt_count"
echo "ramp_min_width_ps = $&ramp_min_width_ps"
.endc
.end
