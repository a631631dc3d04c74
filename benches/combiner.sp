Tekmel edge combiner bench
.include header.spice
.include cells.spice

* Supplies
* The combiner has its own source so that its power is measured alone.
Vdd vdd 0 {vdd}
Vcomb vcomb 0 {vdd}
Vss vss 0 0

* Shape the taps of a locked line at 62.5 MHz
* Tap k crosses 50 % at 2 ns + k ns, even taps rising there. Each ramp is 750 ps long
* (600 ps from 10 to 90 %) and reaches the combiner through 2 kohm, like a starved cell.
.param ramp=750p
Vsrc0 src0 0 pulse(0 {vdd} {2n+0n-ramp/2} {ramp} {ramp} {8n-ramp} 16n)
Rsrc0 src0 tap0 2k
Vsrc1 src1 0 pulse({vdd} 0 {2n+1n-ramp/2} {ramp} {ramp} {8n-ramp} 16n)
Rsrc1 src1 tap1 2k
Vsrc2 src2 0 pulse(0 {vdd} {2n+2n-ramp/2} {ramp} {ramp} {8n-ramp} 16n)
Rsrc2 src2 tap2 2k
Vsrc3 src3 0 pulse({vdd} 0 {2n+3n-ramp/2} {ramp} {ramp} {8n-ramp} 16n)
Rsrc3 src3 tap3 2k
Vsrc4 src4 0 pulse(0 {vdd} {2n+4n-ramp/2} {ramp} {ramp} {8n-ramp} 16n)
Rsrc4 src4 tap4 2k
Vsrc5 src5 0 pulse({vdd} 0 {2n+5n-ramp/2} {ramp} {ramp} {8n-ramp} 16n)
Rsrc5 src5 tap5 2k
Vsrc6 src6 0 pulse(0 {vdd} {2n+6n-ramp/2} {ramp} {ramp} {8n-ramp} 16n)
Rsrc6 src6 tap6 2k
Vsrc7 src7 0 pulse({vdd} 0 {2n+7n-ramp/2} {ramp} {ramp} {8n-ramp} 16n)
Rsrc7 src7 tap7 2k
Vsrc8 src8 0 pulse(0 {vdd} {2n+8n-ramp/2} {ramp} {ramp} {8n-ramp} 16n)
Rsrc8 src8 tap8 2k
Vsrc9 src9 0 pulse({vdd} 0 {2n+9n-ramp/2} {ramp} {ramp} {8n-ramp} 16n)
Rsrc9 src9 tap9 2k
Vsrc10 src10 0 pulse(0 {vdd} {2n+10n-ramp/2} {ramp} {ramp} {8n-ramp} 16n)
Rsrc10 src10 tap10 2k
Vsrc11 src11 0 pulse({vdd} 0 {2n+11n-ramp/2} {ramp} {ramp} {8n-ramp} 16n)
Rsrc11 src11 tap11 2k
Vsrc12 src12 0 pulse(0 {vdd} {2n+12n-ramp/2} {ramp} {ramp} {8n-ramp} 16n)
Rsrc12 src12 tap12 2k
Vsrc13 src13 0 pulse({vdd} 0 {2n+13n-ramp/2} {ramp} {ramp} {8n-ramp} 16n)
Rsrc13 src13 tap13 2k
Vsrc14 src14 0 pulse(0 {vdd} {2n+14n-ramp/2} {ramp} {ramp} {8n-ramp} 16n)
Rsrc14 src14 tap14 2k
Vsrc15 src15 0 pulse({vdd} 0 {2n+15n-ramp/2} {ramp} {ramp} {8n-ramp} 16n)
Rsrc15 src15 tap15 2k
Vsrc16 src16 0 pulse(0 {vdd} {2n+16n-ramp/2} {ramp} {ramp} {8n-ramp} 16n)
Rsrc16 src16 tap16 2k

* Device under test and its real load
Xcomb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 ck vcomb vss combiner
Xbuf ck vdd vss vdd fclk fmon vdd vss outbuf
Cnear fclk vss 1p
Rspine fclk far 50
Cfar far vss 1p
Xfmon_load fmon fmon_out vdd vss combiner_bench_load

* About 5 fF of logic input
.subckt combiner_bench_load a y vdd vss
XN y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends

.options method=trap
.tran 5p 50n

.control
run
let v = v(vdd)[1]
let mid = 0.5*v
* Measure the third reference period, which starts at 34 ns
let t0 = 34n

echo "timing the eight rising edges of ck"
let edges = vector(8)
let ok = 1
let j = 0
while j < 8
  let tap_time = t0 + 2n*j
  meas tran tck when v(ck)=$&mid rise=1 from=$&tap_time
  if tck > tap_time
    let edges[j] = tck - tap_time
  else
    let ok = 0
  end
  let tck = 0
  let j = j + 1
end
let skew_pp_ps = (vecmax(edges) - vecmin(edges))*1e12
let comb_latency_ps = mean(edges)*1e12
if ok = 1
  echo "skew_pp_ps = $&skew_pp_ps"
  echo "comb_latency_ps = $&comb_latency_ps"
else
  echo "ck edge timing failed"
end
print edges

echo "counting ck edges in one period"
let tend = t0 + 16n
meas tran ck_high avg v(ck) from=$&t0 to=$&tend
let duty_pct = 100*ck_high/v
echo "duty_pct = $&duty_pct"
let c = v(ck)
let t = time
let inside = (t ge t0) and (t lt tend)
let n = length(c)
let before = c[0,n-2]
let after = c[1,n-1]
let cross = (before lt mid) and (after ge mid) and inside[1,n-1]
let edges_per_period = mean(cross)*length(cross)
echo "edges_per_period = $&edges_per_period"

echo "timing the spine far end"
* Take the latency from tap 0 itself, behind its source resistor
let tap_time = t0 - 0.5n
meas tran ttap when v(tap0)=$&mid rise=1 from=$&tap_time
meas tran tfar when v(far)=$&mid rise=1 from=$&ttap
let tap_to_far_ps = (tfar - ttap)*1e12
if (ttap > tap_time) and (tfar > ttap)
  echo "tap_to_far_ps = $&tap_to_far_ps"
else
  echo "far-end timing failed"
end
let fedges = vector(8)
let j = 0
while j < 8
  let tap_time = t0 + 2n*j
  let tf = 0
  meas tran tf when v(far)=$&mid rise=1 from=$&tap_time
  let fedges[j] = tf - tap_time
  let j = j + 1
end
let far_skew_pp_ps = (vecmax(fedges) - vecmin(fedges))*1e12
echo "far_skew_pp_ps = $&far_skew_pp_ps"

echo "measuring power and tap loads"
meas tran icomb avg i(Vcomb) from=$&t0 to=$&tend
let comb_power_mw = -icomb*v*1e3
echo "comb_power_mw = $&comb_power_mw"
* Charge into a tap over its rising edge gives its input capacitance
let ta = t0 + 0n - 0.45n
let tb = ta + 0.95n
meas tran q0 integ i(Vsrc0) from=$&ta to=$&tb
let tap0_cin_ff = -q0/v*1e15
echo "tap0_cin_ff = $&tap0_cin_ff"
let ta = t0 + 9n - 0.45n
let tb = ta + 0.95n
meas tran q1 integ i(Vsrc1) from=$&ta to=$&tb
let tap1_cin_ff = -q1/v*1e15
echo "tap1_cin_ff = $&tap1_cin_ff"
let ta = t0 + 2n - 0.45n
let tb = ta + 0.95n
meas tran q2 integ i(Vsrc2) from=$&ta to=$&tb
let tap2_cin_ff = -q2/v*1e15
echo "tap2_cin_ff = $&tap2_cin_ff"
let ta = t0 - 0.45n
let tb = ta + 0.95n
meas tran q16 integ i(Vsrc16) from=$&ta to=$&tb
let tap16_cin_ff = -q16/v*1e15
echo "tap16_cin_ff = $&tap16_cin_ff"
.endc
.end
