* Two-device cell for the mismatch copy

.subckt delay_cell in out vbn vbp vdd vss
xstp out vbp vdd vdd sg13_lv_pmos w=4u l=1u
* starving PMOS
xstn out vbn vss vss sg13_lv_nmos w=2u l=1u
* starving NMOS
Cw_out out vss 1f
.ends delay_cell
