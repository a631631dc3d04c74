* Delay line, behavioural view

.subckt delay_line ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ tap11 tap12 tap13 tap14 tap15 tap16 vbn vbp vdd vss
x1 ref tap0 vbn vbp vdd vss delay_cell
x2 tap0 tap1 vbn vbp vdd vss delay_cell
x3 tap1 tap2 vbn vbp vdd vss delay_cell
x4 tap2 tap3 vbn vbp vdd vss delay_cell
x5 tap3 tap4 vbn vbp vdd vss delay_cell
x6 tap4 tap5 vbn vbp vdd vss delay_cell
x7 tap5 tap6 vbn vbp vdd vss delay_cell
x8 tap6 tap7 vbn vbp vdd vss delay_cell
x9 tap7 tap8 vbn vbp vdd vss delay_cell
x10 tap8 tap9 vbn vbp vdd vss delay_cell
x11 tap9 tap10 vbn vbp vdd vss delay_cell
x12 tap10 tap11 vbn vbp vdd vss delay_cell
x13 tap11 tap12 vbn vbp vdd vss delay_cell
x14 tap12 tap13 vbn vbp vdd vss delay_cell
x15 tap13 tap14 vbn vbp vdd vss delay_cell
x16 tap14 tap15 vbn vbp vdd vss delay_cell
x17 tap15 tap16 vbn vbp vdd vss delay_cell
x18 tap16 dummy vbn vbp vdd vss delay_cell
.ends delay_line
