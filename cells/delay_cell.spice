* Current-starved delay cell

* Floorplan
* One column 14 um tall and 8 um wide. The PMOS starving device (four fingers)
* sits on top against vdd, the switching pair in the middle and the NMOS
* starving device (four fingers) at the bottom against vss. Each gate resistor
* is folded into four 15 um legs in a 4 um strip on either side of the column,
* so the cell is 16 um wide.
* Wires: out 6 um (drain to drain and to the cell edge), sp and sn 2 um each,
* gn and gp 4 um each from the resistor to the starving gate.

.subckt delay_cell in out vbn vbp vdd vss

* Isolate each starving gate from the shared bias lines
* Every switching cell kicks its starving gates through the drain charge. On
* shared lines these kicks summed and slowed the middle of the line against
* its ends, which spread the eight output periods by 80 ps at 62.5 MHz. Behind
* 30 kohm each gate mostly sees its own kick, the same in every cell.
xrgp vbp gp vss rppd w=0.5u l=59u
* 30 kohm, with the 0.7 pF starving gate a 20 ns filter against the other cells
xrgn vbn gn vss rppd w=0.5u l=59u
* 30 kohm, with the 0.55 pF starving gate a 16 ns filter against the other cells

* starve the rising edge
xstp sp gp vdd vdd sg13_lv_pmos w=24u l=2u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
* Pelgrom: sigma Vt 0.32 mV, about 0.3 % of current at gm/ID 9.5 and 20 uA (tables/, L=2u rows)
* Twice the first width of both starving devices cut the line delay at 20 uA by 15 %
* at the slow corner, where the narrow devices left the switching pair too little headroom.

* switching pair
xswp out in sp vdd sg13_lv_pmos w=2u l=0.26u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 2xLmin for flicker, sigma Vt 3.0 mV on the next stage's threshold
xswn out in sn vss sg13_lv_nmos w=2u l=0.26u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 2xLmin for flicker, sigma Vt 5.4 mV on the next stage's threshold

* starve the falling edge
xstn sn gn vss vss sg13_lv_nmos w=12u l=3u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
* Pelgrom: sigma Vt 0.65 mV, about 0.65 % of current at gm/ID 10 and 20 uA (tables/, L=2u rows scaled)

* wire loads
Cw_out out vss 1.2f
Cw_sp sp vss 0.4f
Cw_sn sn vss 0.4f
Cw_gp gp vss 0.8f
Cw_gn gn vss 0.8f

.ends delay_cell
