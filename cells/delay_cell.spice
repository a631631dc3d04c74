* Current-starved delay cell

* Floorplan
* One column 14 um wide and 52 um tall. The PMOS starving device (eight fingers
* in four rows of two) sits on top against vdd, the switching pair in the middle
* and the NMOS starving device (eight fingers in four rows of two) at the bottom
* against vss. vbn and vbp run straight over the column as wide straps, so the
* starving gates need no wire of their own.
* Wires: out 6 um (drain to drain and to the cell edge), sp and sn 20 um each
* (the starving drains strapped up the four rows).

.subckt delay_cell in out vbn vbp vdd vss

* starve the rising edge
xstp sp vbp vdd vdd sg13_lv_pmos w=48u l=2.5u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u
* Monte Carlo at 41 uA, 1.52 to 1.61 ns a cell (benches/cell_mismatch.sp): 0.14 % of a cell delay
* Both starving gates sit straight on the driven lines. A series gate resistor
* turned each cell's own kick into a memory of the edges before it and killed
* the reference pulse at low current.

* switching pair
xswp out in sp vdd sg13_lv_pmos w=8u l=0.6u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* nine times the first 2u/0.26u in gate area; Monte Carlo 0.24 % of a cell delay
xswn out in sn vss sg13_lv_nmos w=8u l=0.6u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* Monte Carlo 0.64 % of a cell delay, the largest share. 4u/1.2u read 0.35 %, but beside
* an 8 um starving NMOS it added about 0.4 ns to every cell at 120 uA.

* starve the falling edge
xstn sn vbn vss vss sg13_lv_nmos w=28u l=5u ng=8 ad=5.32p as=6.37p pd=31.04u ps=38.64u
* Monte Carlo 0.55 % of a cell delay. At 8 um of length its share fell to 0.06 %, but its
* channel charge in triode then set the edges and the delay hardly followed the current.

* wire loads
Cw_out out vss 1.2f
Cw_sp sp vss 4f
Cw_sn sn vss 4f

.ends delay_cell
