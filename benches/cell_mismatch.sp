Delay cell mismatch at the 40 MHz operating point
.include header.spice
.include cells.spice
.include cell_mc.spice

* Operating point
* operating.spice holds ib, mc_runs and period. The tool first runs the deck
* with mc_runs=0 to find the ib that gives 1.5625 ns a cell (40 MHz) at the
* corner. The masters and every cell but xdut carry no mismatch.
.include operating.spice
.param on_stp=0 on_swp=0 on_swn=0 on_stn=0
.option method=trap noopiter
.csparam per={period}
.csparam mc_runs={mc_runs}

vdd vdd 0 {vdd}
vref src 0 pulse({vdd} 0 2n 150p 150p {period/2 - 150p} {period})
rref src ref 100

* Bias the lines from one master copy of each starving device
ibn vdd vbn {ib}
xbn vbn vbn 0 0 delay_cell_master_vbn
cbn vbn 0 80p
ibp vbp 0 {ib}
xbp vbp vbp vdd vdd delay_cell_master_vbp
cbp vbp vdd 48p

* Eight chains, each with its own xdut in the middle and every output loaded like a tap
xpre1_1 ref pre1_1 vbn vbp vdd 0 delay_cell_mc
xpre2_1 pre1_1 pre2_1 vbn vbp vdd 0 delay_cell_mc
x1_1 pre2_1 n1_1 vbn vbp vdd 0 delay_cell_mc
xdut_1 n1_1 n2_1 vbn vbp vdd 0 delay_cell_mc mm_stp={on_stp} mm_swp={on_swp} mm_swn={on_swn} mm_stn={on_stn}
x3_1 n2_1 n3_1 vbn vbp vdd 0 delay_cell_mc
x4_1 n3_1 n4_1 vbn vbp vdd 0 delay_cell_mc
xl_pre1_1 pre1_1 vdd 0 delay_line_tap_mc
cw_pre1_1 pre1_1 0 4f
xl_pre2_1 pre2_1 vdd 0 delay_line_tap_mc
cw_pre2_1 pre2_1 0 4f
xl_n1_1 n1_1 vdd 0 delay_line_tap_mc
cw_n1_1 n1_1 0 4f
xl_n2_1 n2_1 vdd 0 delay_line_tap_mc
cw_n2_1 n2_1 0 4f
xl_n3_1 n3_1 vdd 0 delay_line_tap_mc
cw_n3_1 n3_1 0 4f
xl_n4_1 n4_1 vdd 0 delay_line_tap_mc
cw_n4_1 n4_1 0 4f

xpre1_2 ref pre1_2 vbn vbp vdd 0 delay_cell_mc
xpre2_2 pre1_2 pre2_2 vbn vbp vdd 0 delay_cell_mc
x1_2 pre2_2 n1_2 vbn vbp vdd 0 delay_cell_mc
xdut_2 n1_2 n2_2 vbn vbp vdd 0 delay_cell_mc mm_stp={on_stp} mm_swp={on_swp} mm_swn={on_swn} mm_stn={on_stn}
x3_2 n2_2 n3_2 vbn vbp vdd 0 delay_cell_mc
x4_2 n3_2 n4_2 vbn vbp vdd 0 delay_cell_mc
xl_pre1_2 pre1_2 vdd 0 delay_line_tap_mc
cw_pre1_2 pre1_2 0 4f
xl_pre2_2 pre2_2 vdd 0 delay_line_tap_mc
cw_pre2_2 pre2_2 0 4f
xl_n1_2 n1_2 vdd 0 delay_line_tap_mc
cw_n1_2 n1_2 0 4f
xl_n2_2 n2_2 vdd 0 delay_line_tap_mc
cw_n2_2 n2_2 0 4f
xl_n3_2 n3_2 vdd 0 delay_line_tap_mc
cw_n3_2 n3_2 0 4f
xl_n4_2 n4_2 vdd 0 delay_line_tap_mc
cw_n4_2 n4_2 0 4f

xpre1_3 ref pre1_3 vbn vbp vdd 0 delay_cell_mc
xpre2_3 pre1_3 pre2_3 vbn vbp vdd 0 delay_cell_mc
x1_3 pre2_3 n1_3 vbn vbp vdd 0 delay_cell_mc
xdut_3 n1_3 n2_3 vbn vbp vdd 0 delay_cell_mc mm_stp={on_stp} mm_swp={on_swp} mm_swn={on_swn} mm_stn={on_stn}
x3_3 n2_3 n3_3 vbn vbp vdd 0 delay_cell_mc
x4_3 n3_3 n4_3 vbn vbp vdd 0 delay_cell_mc
xl_pre1_3 pre1_3 vdd 0 delay_line_tap_mc
cw_pre1_3 pre1_3 0 4f
xl_pre2_3 pre2_3 vdd 0 delay_line_tap_mc
cw_pre2_3 pre2_3 0 4f
xl_n1_3 n1_3 vdd 0 delay_line_tap_mc
cw_n1_3 n1_3 0 4f
xl_n2_3 n2_3 vdd 0 delay_line_tap_mc
cw_n2_3 n2_3 0 4f
xl_n3_3 n3_3 vdd 0 delay_line_tap_mc
cw_n3_3 n3_3 0 4f
xl_n4_3 n4_3 vdd 0 delay_line_tap_mc
cw_n4_3 n4_3 0 4f

xpre1_4 ref pre1_4 vbn vbp vdd 0 delay_cell_mc
xpre2_4 pre1_4 pre2_4 vbn vbp vdd 0 delay_cell_mc
x1_4 pre2_4 n1_4 vbn vbp vdd 0 delay_cell_mc
xdut_4 n1_4 n2_4 vbn vbp vdd 0 delay_cell_mc mm_stp={on_stp} mm_swp={on_swp} mm_swn={on_swn} mm_stn={on_stn}
x3_4 n2_4 n3_4 vbn vbp vdd 0 delay_cell_mc
x4_4 n3_4 n4_4 vbn vbp vdd 0 delay_cell_mc
xl_pre1_4 pre1_4 vdd 0 delay_line_tap_mc
cw_pre1_4 pre1_4 0 4f
xl_pre2_4 pre2_4 vdd 0 delay_line_tap_mc
cw_pre2_4 pre2_4 0 4f
xl_n1_4 n1_4 vdd 0 delay_line_tap_mc
cw_n1_4 n1_4 0 4f
xl_n2_4 n2_4 vdd 0 delay_line_tap_mc
cw_n2_4 n2_4 0 4f
xl_n3_4 n3_4 vdd 0 delay_line_tap_mc
cw_n3_4 n3_4 0 4f
xl_n4_4 n4_4 vdd 0 delay_line_tap_mc
cw_n4_4 n4_4 0 4f

xpre1_5 ref pre1_5 vbn vbp vdd 0 delay_cell_mc
xpre2_5 pre1_5 pre2_5 vbn vbp vdd 0 delay_cell_mc
x1_5 pre2_5 n1_5 vbn vbp vdd 0 delay_cell_mc
xdut_5 n1_5 n2_5 vbn vbp vdd 0 delay_cell_mc mm_stp={on_stp} mm_swp={on_swp} mm_swn={on_swn} mm_stn={on_stn}
x3_5 n2_5 n3_5 vbn vbp vdd 0 delay_cell_mc
x4_5 n3_5 n4_5 vbn vbp vdd 0 delay_cell_mc
xl_pre1_5 pre1_5 vdd 0 delay_line_tap_mc
cw_pre1_5 pre1_5 0 4f
xl_pre2_5 pre2_5 vdd 0 delay_line_tap_mc
cw_pre2_5 pre2_5 0 4f
xl_n1_5 n1_5 vdd 0 delay_line_tap_mc
cw_n1_5 n1_5 0 4f
xl_n2_5 n2_5 vdd 0 delay_line_tap_mc
cw_n2_5 n2_5 0 4f
xl_n3_5 n3_5 vdd 0 delay_line_tap_mc
cw_n3_5 n3_5 0 4f
xl_n4_5 n4_5 vdd 0 delay_line_tap_mc
cw_n4_5 n4_5 0 4f

xpre1_6 ref pre1_6 vbn vbp vdd 0 delay_cell_mc
xpre2_6 pre1_6 pre2_6 vbn vbp vdd 0 delay_cell_mc
x1_6 pre2_6 n1_6 vbn vbp vdd 0 delay_cell_mc
xdut_6 n1_6 n2_6 vbn vbp vdd 0 delay_cell_mc mm_stp={on_stp} mm_swp={on_swp} mm_swn={on_swn} mm_stn={on_stn}
x3_6 n2_6 n3_6 vbn vbp vdd 0 delay_cell_mc
x4_6 n3_6 n4_6 vbn vbp vdd 0 delay_cell_mc
xl_pre1_6 pre1_6 vdd 0 delay_line_tap_mc
cw_pre1_6 pre1_6 0 4f
xl_pre2_6 pre2_6 vdd 0 delay_line_tap_mc
cw_pre2_6 pre2_6 0 4f
xl_n1_6 n1_6 vdd 0 delay_line_tap_mc
cw_n1_6 n1_6 0 4f
xl_n2_6 n2_6 vdd 0 delay_line_tap_mc
cw_n2_6 n2_6 0 4f
xl_n3_6 n3_6 vdd 0 delay_line_tap_mc
cw_n3_6 n3_6 0 4f
xl_n4_6 n4_6 vdd 0 delay_line_tap_mc
cw_n4_6 n4_6 0 4f

xpre1_7 ref pre1_7 vbn vbp vdd 0 delay_cell_mc
xpre2_7 pre1_7 pre2_7 vbn vbp vdd 0 delay_cell_mc
x1_7 pre2_7 n1_7 vbn vbp vdd 0 delay_cell_mc
xdut_7 n1_7 n2_7 vbn vbp vdd 0 delay_cell_mc mm_stp={on_stp} mm_swp={on_swp} mm_swn={on_swn} mm_stn={on_stn}
x3_7 n2_7 n3_7 vbn vbp vdd 0 delay_cell_mc
x4_7 n3_7 n4_7 vbn vbp vdd 0 delay_cell_mc
xl_pre1_7 pre1_7 vdd 0 delay_line_tap_mc
cw_pre1_7 pre1_7 0 4f
xl_pre2_7 pre2_7 vdd 0 delay_line_tap_mc
cw_pre2_7 pre2_7 0 4f
xl_n1_7 n1_7 vdd 0 delay_line_tap_mc
cw_n1_7 n1_7 0 4f
xl_n2_7 n2_7 vdd 0 delay_line_tap_mc
cw_n2_7 n2_7 0 4f
xl_n3_7 n3_7 vdd 0 delay_line_tap_mc
cw_n3_7 n3_7 0 4f
xl_n4_7 n4_7 vdd 0 delay_line_tap_mc
cw_n4_7 n4_7 0 4f

xpre1_8 ref pre1_8 vbn vbp vdd 0 delay_cell_mc
xpre2_8 pre1_8 pre2_8 vbn vbp vdd 0 delay_cell_mc
x1_8 pre2_8 n1_8 vbn vbp vdd 0 delay_cell_mc
xdut_8 n1_8 n2_8 vbn vbp vdd 0 delay_cell_mc mm_stp={on_stp} mm_swp={on_swp} mm_swn={on_swn} mm_stn={on_stn}
x3_8 n2_8 n3_8 vbn vbp vdd 0 delay_cell_mc
x4_8 n3_8 n4_8 vbn vbp vdd 0 delay_cell_mc
xl_pre1_8 pre1_8 vdd 0 delay_line_tap_mc
cw_pre1_8 pre1_8 0 4f
xl_pre2_8 pre2_8 vdd 0 delay_line_tap_mc
cw_pre2_8 pre2_8 0 4f
xl_n1_8 n1_8 vdd 0 delay_line_tap_mc
cw_n1_8 n1_8 0 4f
xl_n2_8 n2_8 vdd 0 delay_line_tap_mc
cw_n2_8 n2_8 0 4f
xl_n3_8 n3_8 vdd 0 delay_line_tap_mc
cw_n3_8 n3_8 0 4f
xl_n4_8 n4_8 vdd 0 delay_line_tap_mc
cw_n4_8 n4_8 0 4f

.control
let samples = mc_runs*8
let tstop = 2n + per/2 + 20n

* Seed here and not by .option seed, which would draw the same sample on every reset
setseed 1
reset

* Run once without mismatch for the cell delay
tran 20p $&tstop
let half = v(vdd)[0]/2
set half = "$&half"
meas tran t1f when v(n1_1)=$half fall=1
meas tran t3f when v(n3_1)=$half fall=1
meas tran t1r when v(n1_1)=$half rise=1
meas tran t3r when v(n3_1)=$half rise=1
let cell_fall_ps = (t3f - t1f)/2*1e12
let cell_rise_ps = (t3r - t1r)/2*1e12
echo "cell_fall_ps = $&cell_fall_ps"
echo "cell_rise_ps = $&cell_rise_ps"
let cell = (t3f - t1f + t3r - t1r)/4
set cell = "$&cell"
destroy tran1
if mc_runs > 0

* Time xdut from n1 to n3, so that its own threshold and the ramp it hands on both count
* Draw each device's mismatch alone, then all four together.
let group_index = 0
foreach group stp swp swn stn all
  let group_index = group_index + 1
  if group_index = 5
    alterparam on_stp=1
    alterparam on_swp=1
    alterparam on_swn=1
    alterparam on_stn=1
  else
    alterparam on_$group=1
  end
  setplot const
  let dfall = vector(samples)
  let drise = vector(samples)
  let k = 0
  let run = 0
  while run < mc_runs
    reset
    tran 20p $&tstop
    foreach c 1 2 3 4 5 6 7 8
      meas tran t1f when v(n1_$c)=$half fall=1
      meas tran t3f when v(n3_$c)=$half fall=1
      meas tran t1r when v(n1_$c)=$half rise=1
      meas tran t3r when v(n3_$c)=$half rise=1
      let const.dfall[const.k] = t3f - t1f
      let const.drise[const.k] = t3r - t1r
      let const.k = const.k + 1
    end
    setplot const
    destroy tran1
    let run = run + 1
  end
  let correction = sqrt(samples/(samples - 1))
  let sigma_fall_pct = sqrt(mean((dfall - mean(dfall))^2))*correction/$cell*100
  let sigma_rise_pct = sqrt(mean((drise - mean(drise))^2))*correction/$cell*100
  echo "sigma_fall_pct_$group = $&sigma_fall_pct"
  echo "sigma_rise_pct_$group = $&sigma_rise_pct"
  if group_index < 5
    alterparam on_$group=0
  end
end
end
.endc
.end
