* Tekmel core

* Floorplan sketch, 430 um x 350 um, 0.15 mm2
*   bottom: the two bias-line decoupling capacitors side by side, vbn's 230 um square
*     and vbp's 180 um square, 10 um apart, with nothing but their own straps under them
*   top strip, 430 um x 110 um, left to right: bias 30 um square, window 40 x 30 um,
*     loop capacitor (cap_cmim, square, up to 55 um), pump 60 x 40 um, VIC 100 x 60 um
*   delay line along the strip's upper edge (taps run 90 um), combiner under it,
*     the two line drivers at its ends over their capacitors
*   PFD beside tap 0 and tap 16 (line folded so both ends meet), output buffer at the
*     right edge next to the spine tap-off
* Wire lengths from the sketch: vc 150 um (pump, capacitor, VIC, window), icp_ref 60 um,
*   up/dn pairs 25 um, nbias/pbias 150 um, ck 30 um. vbn and vbp run 110 um along the
*   line, counted in the line's own estimate, and 60 um more down to their capacitors,
*   counted in the VIC's.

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

* Loop capacitor, 4.26 pF of MIM in all (3.84 pF at bcs), as one 53.25 um square had
* Grown with N0 from 3.30 pF by 31/24, so that the calibrated Icp keeps its value
* and beta falls. The calibrated Icp at a 40 MHz reference then stays above 10 uA
* at V_lo at fast, with half a code step and 20 mV of window offsets against it.
* Split between the rails, so that above the loop bandwidth vc moves by 0.4 of a
* supply step while the charge holds and the vc term of I_u follows VDD.
xcloop_vss vc vss cap_cmim w=41.24u l=41.24u
* 2.56 pF, 0.6 of the total
xcloop_vdd vc vdd cap_cmim w=33.66u l=33.66u
* 1.70 pF, 0.4 of the total, near vc/VDD at the tt lock point (0.484 V in band 2)

* Window comparator and bias
xwin vc track nbias vc_high vc_low vdd vss window
xbias bias_en nbias pbias vdd vss bias

* Core-level wiring, 0.2 fF/um
cw_vc vc vss 30f
cw_icp icp_ref vss 12f
cw_up up vss 5f
cw_upb upb vss 5f
cw_dn dn vss 5f
cw_dnb dnb vss 5f
cw_nbias nbias vss 30f
cw_pbias pbias vss 30f
cw_ck ck vss 6f

.ends tekmel_core
