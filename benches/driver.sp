Bias-line drivers, loop gain with the line's gates and decoupling
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}

* make nbias from 5 uA into the convention diode
ibias vdd nbias 5u
xnb nbias nbias 0 0 sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* copy the VIC's two driver references and their capacitors
xrn1 vdd vref_n 0 rppd w=0.5u l=96u m=5
xrn2 vref_n 0 0 rppd w=0.5u l=96u m=5
xcrn vref_n 0 cap_cmim w=58u l=58u
xrp1 vdd vref_p 0 rppd w=0.5u l=96u m=5
xrp2 vref_p 0 0 rppd w=0.5u l=96u m=5
xcrp vref_p 0 cap_cmim w=58u l=58u

* feed each driver its leg current through a leg-sized copy
ilegn pgate 0 225u
xpd pgate pgate vdd vdd sg13_lv_pmos w=9.4u l=0.26u m=10 ad=3.2p as=3.2p pd=20.2u ps=20.2u
xpc dn pgate vdd vdd sg13_lv_pmos w=9.4u l=0.26u m=10 ad=3.2p as=3.2p pd=20.2u ps=20.2u

* hang the unused band legs' drains on dn
xpoff0 dn vdd vdd vdd sg13_lv_pmos w=5u l=0.26u m=10 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xpoff1 dn vdd vdd vdd sg13_lv_pmos w=6.06u l=0.26u m=10 ad=2.06p as=2.06p pd=12.8u ps=12.8u
xpoff2 dn vdd vdd vdd sg13_lv_pmos w=7.53u l=0.26u m=10 ad=2.56p as=2.56p pd=15.74u ps=15.74u
ilegp vdd ngate 225u
xnd ngate ngate 0 0 sg13_lv_nmos w=4.12u l=1u m=5 ad=1.4p as=1.4p pd=9.2u ps=9.2u
xnc dp ngate 0 0 sg13_lv_nmos w=4.12u l=1u m=5 ad=1.4p as=1.4p pd=9.2u ps=9.2u

* hang the unused band legs' drains on dp
xnoff0 dp 0 0 0 sg13_lv_nmos w=2.18u l=1u m=5 ad=0.74p as=0.74p pd=5.04u ps=5.04u
xnoff1 dp 0 0 0 sg13_lv_nmos w=2.66u l=1u m=5 ad=0.9p as=0.9p pd=6u ps=6u
xnoff2 dp 0 0 0 sg13_lv_nmos w=3.3u l=1u m=5 ad=1.12p as=1.12p pd=7.28u ps=7.28u

* drivers, each loop broken at its master's gate
xdrn dn vref_n vbn sensen nbias vdd 0 vic_drive_n
xdrp dp vref_p vbp sensep nbias vdd 0 vic_drive_p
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
.nodeset v(vbn)=0.4 v(sensen)=0.4 v(vbp)=0.65 v(sensep)=0.65
xline vdd t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vbn vbp vdd 0 delay_line

.control
set wr_singlescale
let pm_n = vector(3)
let pm_p = vector(3)
let fc_n = vector(3)
let fc_p = vector(3)
let level = 0

* leg currents from band 0 at vc = 0 to band 3 at VDD
foreach ileg 100u 225u 650u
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
