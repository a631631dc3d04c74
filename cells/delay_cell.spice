* Current-starved delay cell

* Floorplan
* One column about 14 um wide and 60 um tall. The PMOS starving device (eight
* fingers in four rows of two) sits on top against vdd, the switching pair in
* the middle and the NMOS starving device (eight fingers in four rows of two)
* at the bottom against vss. vbn and vbp run straight over the column as wide
* straps, so the starving gates need no wire of their own.
* Wires: out 6 um (drain to drain and to the cell edge), sp and sn 20 um each
* (the starving drains strapped up the four rows).

.subckt delay_cell in out vbn vbp vdd vss

* starve the rising edge
xstp sp vbp vdd vdd sg13_lv_pmos w=48u l=2.5u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u
* Monte Carlo at 48 uA, 1.53 and 1.59 ns a cell (benches/cell_mismatch.sp): 0.14 % of a cell delay
* Both starving gates sit straight on the driven lines. A series gate resistor
* turned each cell's own kick into a memory of the edges before it and killed
* the reference pulse at low current.

* switching pair
xswp out in sp vdd sg13_lv_pmos w=8u l=0.6u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* 0.24 % of a cell delay
xswn out in sn vss sg13_lv_nmos w=12u l=0.8u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
* 0.80 % of a cell delay, above the 0.64 % of 8u/0.6u despite twice the area. Likely
* cause, not measured: a wider switch turns off lower on the falling input, where the
* ramp is slower, so each mV of its threshold costs more time.

* starve the falling edge
xstn sn vbn vss vss sg13_lv_nmos w=40u l=7u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
* 0.43 % of a cell delay (28u/5u read 0.55 %). 12u/5u and 10u/7u have less channel
* charge, but the delay then rose only 1.31 to 1.43 times for 1.5 times the current.

* wire loads
Cw_out out vss 1.2f
Cw_sp sp vss 4f
Cw_sn sn vss 4f

.ends delay_cell
