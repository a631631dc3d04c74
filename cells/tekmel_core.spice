* Tekmel core

* Floorplan sketch, 120 um x 160 um
*   delay line along the top edge (taps run 90 um), combiner under it
*   output buffer at the right edge, next to the spine tap-off
*   PFD beside tap 0 and tap 16 (line folded so both ends meet)
*   pump, VIC and window in the middle, loop capacitor 45 um square below
*   bias in the lower left corner, feeding the pump, VIC and window
* Wire lengths: vc 120 um, icp_ref 40 um, up/dn pairs 25 um, vbn/vbp 110 um
*   (inside the line's own estimate), nbias/pbias 80 um, ck 30 um

.subckt tekmel_core ref fclk fmon pre run track fclk_en trim1 trim0 gcal gain3 gain2
+ gain1 gain0 bias_en vc_high vc_low vc vdd vss

* Delay path
xline ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 tap16 vbn vbp vdd vss delay_line
xvic vc trim1 trim0 gain3 gain2 gain1 gain0 nbias vbn vbp icp_ref vdd vss vic

* Edge combiner and spine driver
xcomb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 tap16 ck vdd vss combiner
xbuf ck fclk_en pre bias_en fclk fmon vdd vss outbuf

* Phase detector and pump
xpfd tap0 tap16 run up upb dn dnb vdd vss pfd
xcp up upb dn dnb pre gcal icp_ref pbias vc vdd vss cp

* Loop capacitor, 46.85 um square of MIM for 3.3 pF (2.97 pF at bcs)
* Sized so that the calibrated Icp at a 40 MHz reference stays above 10 uA at
* V_lo at fast, with half a code step and 20 mV of window offsets against it.
xcloop vc vss cap_cmim w=46.85u l=46.85u

* Window comparator and bias
xwin vc track nbias vc_high vc_low vdd vss window
xbias bias_en nbias pbias vdd vss bias

* Core-level wiring, 0.2 fF/um
cw_vc vc vss 24f
cw_icp icp_ref vss 8f
cw_up up vss 5f
cw_upb upb vss 5f
cw_dn dn vss 5f
cw_dnb dnb vss 5f
cw_nbias nbias vss 16f
cw_pbias pbias vss 16f
cw_ck ck vss 6f

.ends tekmel_core
