* Current-starved delay cell

* Floorplan
* One column 14 um tall and 8 um wide. The PMOS starving device (two fingers)
* sits on top against vdd, the switching pair in the middle and the NMOS
* starving device (two fingers) at the bottom against vss.
* Wires: out 6 um (drain to drain and to the cell edge), sp and sn 2 um each.

.subckt delay_cell in out vbn vbp vdd vss

* starve the rising edge
xstp sp vbp vdd vdd sg13_lv_pmos w=12u l=2u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
* Pelgrom: sigma Vt 0.45 mV, about 0.25 % of current at gm/ID 5.5; vdsat 0.25 V at 15 uA slow

* switching pair
xswp out in sp vdd sg13_lv_pmos w=2u l=0.26u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 2xLmin for flicker, sigma Vt 3.0 mV on the next stage's threshold
xswn out in sn vss sg13_lv_nmos w=2u l=0.26u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 2xLmin for flicker, sigma Vt 5.4 mV on the next stage's threshold

* starve the falling edge
xstn sn vbn vss vss sg13_lv_nmos w=6u l=3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
* Pelgrom: sigma Vt 0.92 mV, about 0.5 % of current at gm/ID 5.5; vdsat 0.25 V at 15 uA slow

* wire loads
Cw_out out vss 1.2f
Cw_sp sp vss 0.4f
Cw_sn sn vss 0.4f

.ends delay_cell
