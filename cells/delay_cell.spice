* Current-starved delay cell

* Floorplan
* One column 14 um tall and 8 um wide. The PMOS starving device (four fingers)
* sits on top against vdd, the switching pair in the middle and the NMOS
* starving device (four fingers) at the bottom against vss. vbn and vbp run
* straight over the column as wide straps, so the starving gates need no wire
* of their own.
* Wires: out 6 um (drain to drain and to the cell edge), sp and sn 2 um each.

.subckt delay_cell in out vbn vbp vdd vss

* starve the rising edge
xstp sp vbp vdd vdd sg13_lv_pmos w=24u l=2u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
* Pelgrom: 48 um2, sigma Vt 0.32 mV, about 0.3 % of current at gm/ID 9.5 and 20 uA (tables/, L=2u rows)
* Both starving gates sit straight on the driven lines. A series gate resistor
* would turn each cell's own kick into a memory of the edges before it and kill
* the reference pulse at low current.

* switching pair
xswp out in sp vdd sg13_lv_pmos w=2u l=0.26u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 2xLmin for flicker, sigma Vt 3.0 mV on the next stage's threshold
xswn out in sn vss sg13_lv_nmos w=2u l=0.26u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 2xLmin for flicker, sigma Vt 5.4 mV on the next stage's threshold

* starve the falling edge
xstn sn vbn vss vss sg13_lv_nmos w=12u l=3u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
* Pelgrom: 36 um2, sigma Vt 0.65 mV; near vbn 0.35 V it runs at gm/ID about 25, about 1.6 % of current

* wire loads
Cw_out out vss 1.2f
Cw_sp sp vss 0.4f
Cw_sn sn vss 0.4f

.ends delay_cell
