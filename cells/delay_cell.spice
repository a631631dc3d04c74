* Current-starved delay cell

* Floorplan
* One column 16 um tall and 12 um wide. The PMOS starving device (two fingers)
* sits on top against vdd, the switching pair in the middle and the NMOS
* starving device (one 10 um square finger) at the bottom against vss. vbn and
* vbp run straight over the column as wide straps, so the gates need no wire
* of their own.
* Wires: out 8 um (drain to drain and to the cell edge), sp and sn 2 um each.

.subckt delay_cell in out vbn vbp vdd vss

* starve the rising edge
xstp sp vbp vdd vdd sg13_lv_pmos w=7u l=3u ng=2 ad=0.67p as=1.33p pd=4.3u ps=8.6u
* Pelgrom: 21 um2, sigma Vt 0.48 mV, 0.29 % of current at gm/ID 6 and 13 uA (40 MHz)

* switching pair
xswp out in sp vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* Pelgrom: 2 um2, sigma Vt 1.6 mV, 0.26 % of a cell delay on the tap edge
xswn out in sn vss sg13_lv_nmos w=5u l=1u ad=1.7p as=1.7p pd=10.68u ps=10.68u
* Pelgrom: 5 um2, sigma Vt 1.7 mV, 0.29 % of a cell delay on the tap edge

* starve the falling edge
xstn sn vbn vss vss sg13_lv_nmos w=10u l=10u ad=3.4p as=3.4p pd=20.68u ps=20.68u
* Pelgrom: 100 um2, sigma Vt 0.39 mV, 0.28 % of current at gm/ID 7 and 13 uA (40 MHz)

* wire loads
Cw_out out vss 1.6f
Cw_sp sp vss 0.4f
Cw_sn sn vss 0.4f

.ends delay_cell
