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

* Device under test
Xbuf ck fclk_en vss vbuf fclk fmon vbuf vss outbuf

* Load the spine and the monitor pin
Cnear fclk vss 1p
Rspine fclk far 50
Cfar far vss 1p
Xfmon_load fmon fmon_out vdd vss outbuf_bench_load

.subckt outbuf_bench_inv a y vdd vss
XN y a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends

* About 5 fF of logic input
.subckt outbuf_bench_load a y vdd vss
XN y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends

.options method=trap
.tran 10p 110n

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
.endc
.end
