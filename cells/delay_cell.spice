* Current-starved delay cell

* Floorplan
* One column 16 um tall and 11 um wide. The PMOS starving device (two fingers)
* sits on top against vdd, the switching pair in the middle and the NMOS
* starving device (one 10 um square finger) at the bottom against vss. vbn and
* vbp run straight over the column as wide straps, so the gates need no wire
* of their own.
* Wires: out 6 um (drain to drain and to the cell edge), sp and sn 2 um each.

.subckt delay_cell in out vbn vbp vdd vss

* starve the rising edge
xstp sp vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=0.76p as=1.52p pd=4.76u ps=9.52u
* Pelgrom: 16 um2, sigma Vt 0.55 mV, 0.34 % of current at gm/ID 5.8 and 13 uA (40 MHz)

* switching pair
xswp out in sp vdd sg13_lv_pmos w=2u l=0.26u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 2xLmin for flicker; Pelgrom: 0.52 um2, sigma Vt 3.0 mV, 0.5 % of a cell delay on the tap edge
xswn out in sn vss sg13_lv_nmos w=2u l=0.26u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 2xLmin for flicker; Pelgrom: 0.52 um2, sigma Vt 5.4 mV, 0.9 % of a cell delay on the tap edge
* A 5 um2 NMOS would meet the cell budget, but its gate load slowed the tap
* edges so much that the reference pulse died in the line at the band currents.

* starve the falling edge
xstn sn vbn vss vss sg13_lv_nmos w=10u l=10u ad=3.4p as=3.4p pd=20.68u ps=20.68u
* Pelgrom: 100 um2, sigma Vt 0.39 mV, 0.28 % of current at gm/ID 7 and 13 uA (40 MHz)

* wire loads
Cw_out out vss 1.2f
Cw_sp sp vss 0.4f
Cw_sn sn vss 0.4f

.ends delay_cell
