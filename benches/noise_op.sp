Tekmel noise currents at the bias points of one cycle
.include views.spice
.include noise_op_params.spice

* KLU gives wrong .noise results in this ngspice, so the deck asks for Sparse 1.3
.option sparse

* Each probe holds a node at the level of its edge's crossing through a zero-volt
* source, and a unit current-controlled source turns the current into that node
* into a voltage, so each noise run reads the node's short-circuit noise current.

vsupply vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vref ref 0 0

* vc held at the lock point, with the AC input that every noise run names
vvc vc 0 {vc} ac 1

* Logic levels
vtrim1 trim1 0 {trim1}
vtrim0 trim0 0 {trim0}
vgain3 gain3 0 {gain3}
vgain2 gain2 0 {gain2}
vgain1 gain1 0 {gain1}
vgain0 gain0 0 {gain0}

* VIC and bias, loaded by the idle line as in the core
xbias bias_en nbias pbias vdd 0 bias
xvic vc trim1 trim0 gain3 gain2 gain1 gain0 nbias vbn vbp icp_ref vdd 0 vic
xline ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 tap16 vbn vbp vdd 0 delay_line
cw_icp icp_ref 0 12f
cw_nbias nbias 0 30f
cw_pbias pbias 0 30f

* Pump with UP and DN both on, as in the detector's reset pulse at lock
vhold_pump pump_hold 0 {vc}
vsense_pump pump_hold pump_out 0
hpump probe_pump 0 vsense_pump 1
xcp vdd 0 vdd 0 0 0 icp_ref pbias pump_out vdd 0 cp

* Quiet copies of the bias lines for the probed cells
* The 1 Mohm and 100 nF filters keep the VIC's noise out of the cell probes, so
* that it is counted once, in its own runs through vc.
rquiet_n vbn vbn_quiet 1meg
cquiet_n vbn_quiet 0 100n
rquiet_p vbp vbp_quiet 1meg
cquiet_p vbp_quiet vdd 100n

* Delay cell at its falling and rising output edge
vhold_mid mid 0 {vdd/2}
xcell_fall vdd cell_fall vbn_quiet vbp_quiet vdd 0 delay_cell
vsense_cell_fall mid cell_fall 0
hcell_fall probe_cell_fall 0 vsense_cell_fall 1
xcell_rise 0 cell_rise vbn_quiet vbp_quiet vdd 0 delay_cell
vsense_cell_rise mid cell_rise 0
hcell_rise probe_cell_rise 0 vsense_cell_rise 1

* Output buffer, one copy for each node at the edge that the kicks read
* A node falls when its stage's input is high, so ck sets which device conducts:
* ckb falls with ck high, g rises with ck high, gb falls with ck high.
vck_high ck_high 0 {vdd}
vpre pre 0 0
xbuf_ckb_fall ck_high vdd pre vdd fclk_ckb_fall fmon_ckb_fall vdd 0 outbuf
xbuf_g_rise ck_high vdd pre vdd fclk_g_rise fmon_g_rise vdd 0 outbuf
xbuf_gb_fall ck_high vdd pre vdd fclk_gb_fall fmon_gb_fall vdd 0 outbuf
vsense_ckb_fall mid xbuf_ckb_fall.ckb 0
hckb_fall probe_ckb_fall 0 vsense_ckb_fall 1
vsense_g_rise mid xbuf_g_rise.g 0
hg_rise probe_g_rise 0 vsense_g_rise 1
vsense_gb_fall mid xbuf_gb_fall.gb 0
hgb_fall probe_gb_fall 0 vsense_gb_fall 1

* Start every enable flop set, as after fclk_en has been retimed
.nodeset v(xbuf_ckb_fall.en1)={vdd} v(xbuf_ckb_fall.en2)={vdd}
.nodeset v(xbuf_g_rise.en1)={vdd} v(xbuf_g_rise.en2)={vdd}
.nodeset v(xbuf_gb_fall.en1)={vdd} v(xbuf_gb_fall.en2)={vdd}

.control
set filetype=binary
op
print v(vbn) v(vbp) v(icp_ref) i(vsense_pump) i(vsense_cell_fall) i(vsense_cell_rise)
print i(vsense_ckb_fall) i(vsense_g_rise) i(vsense_gb_fall)

* VIC, referred to vc through each bias line
noise v(vbn) vvc dec 5 10k 300meg
setplot noise1
write noise_vic_vbn.raw
noise v(vbp) vvc dec 5 10k 300meg
setplot noise3
write noise_vic_vbp.raw

* Probed nodes, short-circuit current
noise v(probe_pump) vvc dec 5 10k 300meg
setplot noise5
write noise_pump.raw
noise v(probe_cell_fall) vvc dec 5 10k 300meg
setplot noise7
write noise_cell_fall.raw
noise v(probe_cell_rise) vvc dec 5 10k 300meg
setplot noise9
write noise_cell_rise.raw
noise v(probe_ckb_fall) vvc dec 5 10k 300meg
setplot noise11
write noise_ckb_fall.raw
noise v(probe_g_rise) vvc dec 5 10k 300meg
setplot noise13
write noise_g_rise.raw
noise v(probe_gb_fall) vvc dec 5 10k 300meg
setplot noise15
write noise_gb_fall.raw
.endc
.end
