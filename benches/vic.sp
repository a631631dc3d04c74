VIC law, band copies and Icp output
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vc vc vcs dc 0 pulse({0.32*vdd} {0.46*vdd} 200n 1n 1n 800n 2u)
vstep vcs 0 dc 0 pulse(0 0.01 5u 20p 20p 1u 10u)
vt1 trim1 0 0
vt0 trim0 0 0

* make nbias from 5 uA into the convention diode
ibias vdd nbias 5u
xnb nbias nbias 0 0 sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u

xvic vc trim1 trim0 vdd 0 0 0 nbias vbn vbp icp_ref vdd 0 vic

* take Icp into a stand-in pump diode
vicp icp_ref icp_in 0
xpump icp_in icp_in 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* hang the quiet delay line on the bias lines, reference held high
xline vdd t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vbn vbp vdd 0 delay_line

* read the cell current with a starving NMOS and a starving PMOS at mid-rail drains
vsn sn_meas 0 0.3
xsn sn_meas vbn 0 0 sg13_lv_nmos w=12u l=3u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
vsp sp_meas vdd -0.3
xsp sp_meas vbp vdd vdd sg13_lv_pmos w=24u l=2u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u

* measure R_u on a replica of its geometry
vru ru_top 0 0.5
xru ru_top 0 0 rppd w=1u l=75.4u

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
  * Read I_u through the Icp copy, which carries k = 0.75 of it.
  let icp = i(vicp)
  let iu = icp/0.75
  let gu = deriv(iu)
  let icell = -i(vsn)
  let icellp = i(vsp)
  meas dc icp_lo_a find icp at=$vlo
  meas dc iu_lo find iu at=$vlo
  meas dc iu_hi find iu at=$vhi
  let iu_0 = iu[0]
  let iu_vdd = iu[length(iu)-1]
  meas dc gu_lo find gu at=$vlo
  meas dc gu_hi find gu at=$vhi
  meas dc ic_lo find icell at=$vlo
  meas dc ic_hi find icell at=$vhi
  meas dc icp_lo find icellp at=$vlo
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
