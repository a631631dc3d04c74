Reference pulse through 17 delay cells
.include header.spice
.include cells.spice
.include cell_mc.spice
.include operating.spice
.include pulse.spice

* ib and period from operating.spice, duty from pulse.spice
.option method=trap noopiter
.csparam per={period}
.csparam duty={duty}

vdd vdd 0 {vdd}
vref src 0 pulse(0 {vdd} 2n 150p 150p {duty*period - 150p} {period})
rref src ref 100

* Bias the lines from one master copy of each starving device
ibn vdd vbn {ib}
xbn vbn vbn 0 0 delay_cell_master_vbn
cbn vbn 0 80p
ibp vbp 0 {ib}
xbp vbp vbp vdd vdd delay_cell_master_vbp
cbp vbp vdd 48p

* Two cells ahead, then the 17 cells of tap 0 to tap 16, every output loaded like a tap
xpre1 ref pre1 vbn vbp vdd 0 delay_cell_mc
xpre2 pre1 t0 vbn vbp vdd 0 delay_cell_mc
xl_pre1 pre1 vdd 0 delay_line_tap_mc
cw_pre1 pre1 0 4f
xl_t0 t0 vdd 0 delay_line_tap_mc
cw_t0 t0 0 4f
x1 t0 t1 vbn vbp vdd 0 delay_cell_mc
x2 t1 t2 vbn vbp vdd 0 delay_cell_mc
x3 t2 t3 vbn vbp vdd 0 delay_cell_mc
x4 t3 t4 vbn vbp vdd 0 delay_cell_mc
x5 t4 t5 vbn vbp vdd 0 delay_cell_mc
x6 t5 t6 vbn vbp vdd 0 delay_cell_mc
x7 t6 t7 vbn vbp vdd 0 delay_cell_mc
x8 t7 t8 vbn vbp vdd 0 delay_cell_mc
x9 t8 t9 vbn vbp vdd 0 delay_cell_mc
x10 t9 t10 vbn vbp vdd 0 delay_cell_mc
x11 t10 t11 vbn vbp vdd 0 delay_cell_mc
x12 t11 t12 vbn vbp vdd 0 delay_cell_mc
x13 t12 t13 vbn vbp vdd 0 delay_cell_mc
x14 t13 t14 vbn vbp vdd 0 delay_cell_mc
x15 t14 t15 vbn vbp vdd 0 delay_cell_mc
x16 t15 t16 vbn vbp vdd 0 delay_cell_mc
x17 t16 t17 vbn vbp vdd 0 delay_cell_mc
xl_t1 t1 vdd 0 delay_line_tap_mc
cw_t1 t1 0 4f
xl_t2 t2 vdd 0 delay_line_tap_mc
cw_t2 t2 0 4f
xl_t3 t3 vdd 0 delay_line_tap_mc
cw_t3 t3 0 4f
xl_t4 t4 vdd 0 delay_line_tap_mc
cw_t4 t4 0 4f
xl_t5 t5 vdd 0 delay_line_tap_mc
cw_t5 t5 0 4f
xl_t6 t6 vdd 0 delay_line_tap_mc
cw_t6 t6 0 4f
xl_t7 t7 vdd 0 delay_line_tap_mc
cw_t7 t7 0 4f
xl_t8 t8 vdd 0 delay_line_tap_mc
cw_t8 t8 0 4f
xl_t9 t9 vdd 0 delay_line_tap_mc
cw_t9 t9 0 4f
xl_t10 t10 vdd 0 delay_line_tap_mc
cw_t10 t10 0 4f
xl_t11 t11 vdd 0 delay_line_tap_mc
cw_t11 t11 0 4f
xl_t12 t12 vdd 0 delay_line_tap_mc
cw_t12 t12 0 4f
xl_t13 t13 vdd 0 delay_line_tap_mc
cw_t13 t13 0 4f
xl_t14 t14 vdd 0 delay_line_tap_mc
cw_t14 t14 0 4f
xl_t15 t15 vdd 0 delay_line_tap_mc
cw_t15 t15 0 4f
xl_t16 t16 vdd 0 delay_line_tap_mc
cw_t16 t16 0 4f
xl_t17 t17 vdd 0 delay_line_tap_mc
cw_t17 t17 0 4f

.control
let tstop = 2n + 3*per
tran 20p $&tstop
let half = v(vdd)[0]/2
set half = "$&half"

* Time the pulse at tap 0 and tap 16 (an even number of cells apart, same sign)
meas tran a0 when v(t0)=$half rise=2
meas tran b0 when v(t0)=$half fall=2
meas tran a16 when v(t16)=$half rise=2
meas tran b16 when v(t16)=$half fall=2
let in_pct = (b0 - a0)/per*100
let out_pct = (b16 - a16)/per*100
let line_ns = (a16 - a0)*1e9
echo "pulse_in_pct = $&in_pct"
echo "pulse_out_pct = $&out_pct"
echo "line_ns = $&line_ns"
.endc
.end
