Bias-line drivers, loop gain with the line's gates and decoupling
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}

* make nbias from 5 uA into the convention diode
ibias vdd nbias 5u
xnb nbias nbias 0 0 sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* copy the VIC's ladder and vref capacitor
xrl1 vdd lad3 0 rppd w=0.5u l=48u
xrl2 lad3 vref 0 rppd w=0.5u l=48u
xrl3 vref v0 0 rppd w=0.5u l=48u
xrl4 v0 0 0 rppd w=0.5u l=48u
xcref vref 0 cap_cmim w=26u l=26u

* feed each driver its leg current through a leg-sized copy
ilegn pgate 0 57u
xpd pgate pgate vdd vdd sg13_lv_pmos w=11.99u l=0.26u m=2 ad=4.08p as=4.08p pd=24.66u ps=24.66u
xpc dn pgate vdd vdd sg13_lv_pmos w=11.99u l=0.26u m=2 ad=4.08p as=4.08p pd=24.66u ps=24.66u

* hang the unused band legs' drains on dn
xpoff0 dn vdd vdd vdd sg13_lv_pmos w=6.38u l=0.26u m=2 ad=2.17p as=2.17p pd=13.44u ps=13.44u
xpoff1 dn vdd vdd vdd sg13_lv_pmos w=7.73u l=0.26u m=2 ad=2.63p as=2.63p pd=16.14u ps=16.14u
xpoff2 dn vdd vdd vdd sg13_lv_pmos w=9.6u l=0.26u m=2 ad=3.26p as=3.26p pd=19.88u ps=19.88u
ilegp vdd ngate 57u
xnd ngate ngate 0 0 sg13_lv_nmos w=5.25u l=1u ad=1.79p as=1.79p pd=11.18u ps=11.18u
xnc dp ngate 0 0 sg13_lv_nmos w=5.25u l=1u ad=1.79p as=1.79p pd=11.18u ps=11.18u

* hang the unused band legs' drains on dp
xnoff0 dp 0 0 0 sg13_lv_nmos w=2.78u l=1u ad=0.945p as=0.945p pd=6.24u ps=6.24u
xnoff1 dp 0 0 0 sg13_lv_nmos w=3.39u l=1u ad=1.15p as=1.15p pd=7.46u ps=7.46u
xnoff2 dp 0 0 0 sg13_lv_nmos w=4.21u l=1u ad=1.43p as=1.43p pd=9.1u ps=9.1u

* drivers, each loop broken at its master's gate
xdrn dn vref vbn sensen nbias vdd 0 vic_drive_n
xdrp dp vref vbp sensep nbias vdd 0 vic_drive_p
lbrn vbn sensen 1e9
cbrn sensen injn 1
vinjn injn 0 dc 0 ac 1
lbrp vbp sensep 1e9
cbrp sensep injp 1
vinjp injp 0 dc 0 ac 0

* load the lines with the VIC's wires and the quiet delay line
cwn vbn 0 20f
cwp vbp 0 20f
cwdn dn 0 12f
cwdp dp 0 12f
* Start each operating point near the driven state. With the loops broken for AC the
* transient start that ngspice falls back on leaves both lines at the rail.
.nodeset v(vbn)=0.4 v(sensen)=0.4 v(vbp)=0.65 v(sensep)=0.65 v(dn)=0.6 v(dp)=0.6
xline vdd t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vbn vbp vdd 0 delay_line

.control
set wr_singlescale
let pm_n = vector(3)
let pm_p = vector(3)
let fc_n = vector(3)
let fc_p = vector(3)
let level = 0

* leg currents from band 0 at vc = 0 to band 3 at VDD
foreach ileg 26u 57u 166u
  alter ilegn dc = $ileg
  alter ilegp dc = $ileg
  op
  let x = v(vbn)
  echo "leg $ileg: vbn $&x V"
  let x = v(vbp)
  echo "leg $ileg: vbp $&x V"

  * break vbn, then vbp
  foreach side n p
    alter vinjn acmag = 0
    alter vinjp acmag = 0
    alter vinj$side acmag = 1
    ac dec 40 1e5 5e9
    let loop = -v(vb$side)/v(sense$side)
    let mag = db(loop)
    let phase = 180/pi*cph(loop)
    let dcgain = mag[0]
    meas ac fc when mag=0 fall=1
    meas ac ph_c find phase at=fc
    let pm = 180 + ph_c
    let fc_mhz = fc/1e6
    meas ac peak_db max mag from={2*$&fc} to=5e9
    echo "loop_$side leg $ileg: gain above twice the crossover at most $&peak_db dB"
    echo "loop_$side leg $ileg: dc gain $&dcgain dB, crossover $&fc_mhz MHz, phase margin $&pm deg"
    set tp = $curplot
    setplot const
    let pm_{$side}[level] = {$tp}.pm
    let fc_{$side}[level] = {$tp}.fc_mhz
    setplot $tp
  end
  setplot const
  let level = level + 1
end
setplot const
let x = vecmin(pm_n)
echo "pm_n_deg = $&x"
let x = vecmin(pm_p)
echo "pm_p_deg = $&x"
let x = vecmin(fc_n)
echo "fc_n_min_mhz = $&x"
let x = vecmin(fc_p)
echo "fc_p_min_mhz = $&x"
.endc
.end
