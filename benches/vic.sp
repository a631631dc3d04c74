VIC law, band copies and Icp output
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vc vc 0 dc 0 pulse({0.32*vdd} {0.46*vdd} 200n 1n 1n 800n 2u)
vt1 trim1 0 0
vt0 trim0 0 0

* make nbias from 5 uA into the convention diode
ibias vdd nbias 5u
xnb nbias nbias 0 0 sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u

xvic vc trim1 trim0 nbias vbn vbp icp_ref vdd 0 vic

* take Icp into a stand-in pump diode
vicp icp_ref icp_in 0
xpump icp_in icp_in 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* read the cell current with a starving NMOS and a starving PMOS at mid-rail drains
vsn sn_meas 0 0.3
xsn sn_meas vbn 0 0 sg13_lv_nmos w=12u l=3u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
vsp sp_meas vdd -0.3
xsp sp_meas vbp vdd vdd sg13_lv_pmos w=24u l=2u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u

* measure R_u on a replica of its geometry
vru ru_top 0 0.5
xru ru_top 0 0 rppd w=1u l=101u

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
  let iu = i(vicp)
  let gu = deriv(iu)
  let icell = -i(vsn)
  let icellp = i(vsp)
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
let icp = -i(vicp)
meas tran ic_start find icell at=190n
meas tran ic_end find icell at=990n
meas tran ic_peak max icell from=200n to=1000n
meas tran ic_low_end find icell at=1790n
meas tran ic_low_min min icell from=1000n to=1800n
let x = 100*(ic_peak - ic_end)/(ic_end - ic_start)
echo "step_up_overshoot_pct = $&x"
let x = 100*(ic_low_end - ic_low_min)/(ic_end - ic_start)
echo "step_down_undershoot_pct = $&x"
let target = ic_end - 0.01*(ic_end - ic_start)
meas tran t_settle when icell=target cross=last from=200n to=1000n
let x = (t_settle - 200n)*1e9
echo "step_settle_1pct_ns = $&x"
.endc
.end
