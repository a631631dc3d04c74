VIC law, band copies and Icp at every gain code
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vc vc vcs dc 0 pulse({0.32*vdd} {0.46*vdd} 200n 1n 1n 800n 2u)
vstep vcs 0 dc 0 pulse(0 0.01 5u 20p 20p 1u 10u)
vt1 trim1 0 0
vt0 trim0 0 0

* gain code from the logic through 2 kohm, code 8 to start
vg3 gs3 0 {vdd}
vg2 gs2 0 0
vg1 gs1 0 0
vg0 gs0 0 0
rg3 gs3 gain3 2k
rg2 gs2 gain2 2k
rg1 gs1 gain1 2k
rg0 gs0 gain0 2k
cg3 gain3 0 2f
cg2 gain2 0 2f
cg1 gain1 0 2f
cg0 gain0 0 2f

* make nbias from 5 uA into the convention diode
ibias vdd nbias 5u
xnb nbias nbias 0 0 sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u

xvic vc trim1 trim0 gain3 gain2 gain1 gain0 nbias vbn vbp icp_ref vdd 0 vic

* take Icp into a copy of the pump's reference diode
vicp icp_ref icp_in 0
xpump icp_in icp_in 0 0 sg13_lv_nmos w=5u l=1u m=4 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* hang the quiet delay line on the bias lines, reference held high
xline vdd t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vbn vbp vdd 0 delay_line

* read the cell current with a starving NMOS and a starving PMOS at mid-rail drains
vsn sn_meas 0 0.3
xsn sn_meas vbn 0 0 sg13_lv_nmos w=12u l=3u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
vsp sp_meas vdd -0.3
xsp sp_meas vbp vdd vdd sg13_lv_pmos w=24u l=2u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u

* measure R_u on a replica of its geometry
vru ru_top 0 0.5
xru ru_top 0 0 rppd w=1u l=75.4u m=5

* read I_u from replicas of R_u and R_f held at the VIC's own resistor nodes
esl sl_copy 0 xvic.sl 0 1
vsl sl_copy sl_rep 0
xrurep sl_rep 0 0 rppd w=1u l=75.4u m=5
esf sf_copy 0 xvic.sf 0 1
vsf sf_copy sf_rep 0
xrfrep sf_rep 0 0 rppd w=0.5u l=213u m=5

.control
op
let r_u = 0.5/(-i(vru))
let r_u_kohm = r_u/1e3
echo "r_u_kohm = $&r_u_kohm"
let vlo = 0.32*v(vdd)
let vhi = 0.46*v(vdd)
let vsup = v(vdd)
set r_u = "$&r_u"
set vlo = "$&vlo"
set vhi = "$&vhi"
set vsup = "$&vsup"

* sweep vc in every band
foreach b 0 1 2 3
  if $b = 0
    alter vt1 dc = 0
    alter vt0 dc = 0
  end
  if $b = 1
    alter vt1 dc = 0
    alter vt0 dc = $vsup
  end
  if $b = 2
    alter vt1 dc = $vsup
    alter vt0 dc = 0
  end
  if $b = 3
    alter vt1 dc = $vsup
    alter vt0 dc = $vsup
  end
  dc vc 0 $vsup 0.005
  * I_u from the resistor replicas, Icp at code 8
  let icp = i(vicp)
  let iu = i(vsl) + i(vsf)
  let gu = deriv(iu)
  let gicp = deriv(icp)
  let icell = -i(vsn)
  let icellp = i(vsp)
  meas dc icp_lo_a find icp at=$vlo
  meas dc iu_lo find iu at=$vlo
  meas dc iu_hi find iu at=$vhi
  let iu_0 = iu[0]
  let iu_vdd = iu[length(iu)-1]
  meas dc gu_lo find gu at=$vlo
  meas dc gu_hi find gu at=$vhi
  meas dc gicp_lo find gicp at=$vlo
  meas dc gicp_hi find gicp at=$vhi
  meas dc icp_hi_a find icp at=$vhi
  meas dc ic_lo find icell at=$vlo
  meas dc ic_hi find icell at=$vhi
  meas dc icp_lo find icellp at=$vlo
  * V0 and each driver's error at vc = VDD, where a railed line passes the
  * master's shortfall through R_D into its reference
  let v0 = v(xvic.v0)
  meas dc v0_lo find v0 at=$vlo
  let last = length(v0) - 1
  let x = 1e3*(v0[last] - v0_lo)
  echo "v0_rise_vdd_mv_b$b = $&x"
  let dn_err = v(xvic.dn) - v(xvic.vref_n)
  let dp_err = v(xvic.dp) - v(xvic.vref_p)
  let x = 1e3*dn_err[last]
  echo "dn_error_vdd_mv_b$b = $&x"
  let x = 1e3*dp_err[last]
  echo "dp_error_vdd_mv_b$b = $&x"
  let x = v(vbn)[last]
  echo "vbn_vdd_b$b = $&x"
  let x = v(vbp)[last]
  echo "vbp_vdd_b$b = $&x"
  if $b = 0
    let x = icp_lo_a*1e6
    echo "icp_lo_ua = $&x"
    let x = iu_lo*1e6
    echo "iu_lo_ua = $&x"
    let x = iu_hi*1e6
    echo "iu_hi_ua = $&x"
    let x = iu_0*1e6
    echo "iu_0_ua = $&x"
    let x = iu_vdd*1e6
    echo "iu_vdd_ua = $&x"
    let x = gu_lo*$r_u
    echo "gu_ru_lo = $&x"
    let x = gu_hi*$r_u
    echo "gu_ru_hi = $&x"
    * the pump's view, through the code 8 copy and its mean ratio to I_u
    let k8 = (icp_lo_a + icp_hi_a)/(iu_lo + iu_hi)
    echo "k_code8 = $&k8"
    let x = gicp_lo*$r_u/k8
    echo "gu_ru_icp_lo = $&x"
    let x = gicp_hi*$r_u/k8
    echo "gu_ru_icp_hi = $&x"
    wrdata vic_law.txt iu icell icellp
  end
  let x = ic_lo*1e6
  echo "icell_lo_ua_b$b = $&x"
  let x = ic_hi*1e6
  echo "icell_hi_ua_b$b = $&x"
  let x = ic_lo/iu_lo
  echo "m_b$b = $&x"
  let x = icp_lo/ic_lo
  echo "p_over_n_b$b = $&x"
end

* sweep the window at every gain code in band 3, code 8 first
* Each code's Icp is held to 1.1^(g - 8) of code 8 at every point of the window.
reset
alter vt1 dc = $vsup
alter vt0 dc = $vsup
let vstep_dc = (0.46 - 0.32)*$vsup/14
set vstep_dc = "$&vstep_dc"
set tp = $curplot
setplot const
let worst_err = 0
setplot $tp
foreach g 8 0 1 2 3 4 5 6 7 9 10 11 12 13 14 15
  let b3 = floor($g/8)
  let b2 = floor($g/4) - 2*b3
  let b1 = floor($g/2) - 2*floor($g/4)
  let b0 = $g - 2*floor($g/2)
  let x = b3*$vsup
  alter vg3 dc = $&x
  let x = b2*$vsup
  alter vg2 dc = $&x
  let x = b1*$vsup
  alter vg1 dc = $&x
  let x = b0*$vsup
  alter vg0 dc = $&x
  dc vc $vlo $vhi $vstep_dc
  let icp_now = i(vicp)
  let x = icp_now[0]*1e6
  echo "icp_c{$g}_lo_ua = $&x"
  let x = icp_now[7]*1e6
  echo "icp_c{$g}_mid_ua = $&x"
  let x = icp_now[14]*1e6
  echo "icp_c{$g}_hi_ua = $&x"
  if $g = 10
    let vlock = 0.35*$vsup
    meas dc icp_lock find icp_now at=$&vlock
    let x = icp_lock*1e6
    echo "icp_c10_lock_ua = $&x"
  end
  set tp = $curplot
  setplot const
  if $g = 8
    let icp8 = {$tp}.icp_now
  end
  let err = 100*({$tp}.icp_now/icp8/(1.1^($g - 8)) - 1)
  let e = vecmax(err)
  if abs(vecmin(err)) > abs(e)
    let e = vecmin(err)
  end
  echo "ratio_err_c{$g}_pct = $&e"
  if abs(e) > worst_err
    let worst_err = abs(e)
  end
  destroy $tp
end
echo "ratio_err_worst_pct = $&worst_err"

* check that the code 15 copy stays saturated: 100 mV more on its drain at V_hi
alter vc dc = $vhi
op
let x = i(vicp)*1e6
echo "icp_c15_hi_op_ua = $&x"
alter vicp dc = 0.1
op
let x = i(vicp)*1e6
echo "icp_c15_hi_drain_0v1_ua = $&x"
let x = v(vdd) - v(icp_ref)
echo "icp_c15_hi_vsd = $&x"
reset

* step vc across the window in band 3 and watch the cell current settle
alter vt1 dc = $vsup
alter vt0 dc = $vsup
tran 1n 1.8u
let icell = -i(vsn)
meas tran ic_start find icell at=190n
meas tran ic_end find icell at=990n
meas tran ic_peak max icell from=200n to=1000n
meas tran ic_low_end find icell at=1790n
meas tran ic_low_min min icell from=1000n to=1800n
let x = 100*(ic_peak - ic_end)/(ic_end - ic_start)
echo "step_up_overshoot_pct = $&x"
let x = 100*(ic_low_end - ic_low_min)/(ic_end - ic_start)
echo "step_down_undershoot_pct = $&x"

* step vc by 10 mV inside the window in band 2 and time the settling
* Every loop of the VIC and both line drivers lie between vc and the two read-out
* devices, so the figures cover the whole path up to the starving gates.
alter vt1 dc = $vsup
alter vt0 dc = 0
let vmid = 0.39*$vsup
alter @vc[pulse] = [ $&vmid $&vmid 0 1n 1n 1u 2u ]
alter @vstep[pulse] = [ 0 0.01 100n 20p 20p 1u 2u ]
tran 5p 160n 90n 5p
let icn = -i(vsn)
let icpp = i(vsp)
let iu = i(vicp)
foreach name icn icpp iu
  meas tran before find $name at=99n
  meas tran after avg $name from=140n to=160n
  let change = after - before
  let band = 0.02*abs(change)
  let err = abs($name - after)
  meas tran t_out when err=band cross=last from=99n to=160n
  let x = (t_out - 100n)*1e9
  echo "small_step_settle_2pct_ns_$name = $&x"
  let target = before + 0.63*change
  meas tran t63 when $name=target cross=1 from=100n to=160n
  let x = (t63 - 100n)*1e9
  echo "small_step_t63_ns_$name = $&x"
  let x = 100*change/abs(change)
  meas tran peak max $name from=100n to=160n
  meas tran trough min $name from=100n to=160n
  if change > 0
    let x = 100*(peak - after)/change
  else
    let x = 100*(after - trough)/(-change)
  end
  echo "small_step_overshoot_pct_$name = $&x"
end
.endc
.end
