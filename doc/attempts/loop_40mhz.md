# Line kicks at 40 MHz

The loop bench at 40 MHz (`make loop-40mhz`, schematic combiner) reads dj_pp_ps 35.69 ps at fast against 35 ps, and the plan gives the running line's spread of the eight periods 25 ps of that. The spread is read here from the mismatch bench without mismatch (`python3 -m tekmel.mismatch_bench --corner X`, schematics, the 40 MHz figure dj_40mhz_ps), which holds vc near lock and corrects the periods for the residual.

## Where the pattern comes from

On the present design at fast the line locks at 40 MHz in band 1, and the eight periods read 3116.1, 3135.4, 3138.1, 3114.7, 3118.5, 3133.0, 3139.8 and 3107.5 ps (dj_40mhz_ps 32.27 ps, bound 5.14 ps). The pattern repeats every four output periods, that is every half reference period. The first and last period of each half are short and the two middle ones long. The rising and the falling reference edge each run through the line, so the shaping cells and the two dummy cells of one edge switch while the other edge is at tap 0 or near tap 8, and the lines see twice the switching rate there.

Over one reference cycle vbp swings 1.30 mV peak to peak and vbn 0.64 mV. vbp sits 0.3 to 0.6 mV above its mean from tap 3 to tap 5 and from tap 11 to tap 13, where the periods are long, and below it around taps 0, 8 and 16. vbp carries 48 pF against vbn's 80 pF and the weaker of the two drivers (gain 14 against 20), so it is the node that kicks most. The attempt 1 run at tt shows vbp 0.80 mV and vbn 0.57 mV peak to peak with the same phase. vdd is an ideal source in this bench, so the pattern is the bias lines alone.

## Attempts

| Attempt | Change | dj_40mhz_ps slow | tt | fast |
|---|---|---|---|---|
| Present | none | 26.39 | 31.98 | 32.27 |
| 1 | 17 pF more cap_cmim from vbp to vdd (106.3 um square equivalent), in the line's netlist | 24.72 | 30.54 | 28.13 |

Attempt 1 fills the room that the floorplan leaves beside vbp's 180 um square (10 um more width and 50 um more height, about 11300 um2), which brings vbp from 48 to 65 pF. At fast it takes 4.1 ps off the spread, and the periods keep the same four-period shape (3116.8, 3132.7, 3138.2, 3117.6, 3117.9, 3131.3, 3138.1, 3110.1 ps, bound 4.58 ps), so a third more capacitance on vbp removes about an eighth of the spread. At tt the attempt reads 30.54 ps (bound 2.36 ps) against 31.98 ps (bound 2.42 ps) on the present design, 1.4 ps less. At 62.5 MHz it reads 13.24 and 18.94 ps at tt and fast against 14.19 and 20.92 ps. At slow it reads 24.72 ps (bound 0.10 ps) against 26.39 ps (bound 0.13 ps), and at 62.5 MHz 11.14 against 11.52 ps. The 25 ps budget is met at slow only and still missed at fast and tt, and the floorplan has no room for more.

Attempt 1 was not kept. The range rows, the driver bench at the corners and crossings and the 40 MHz loop were not run on it, and the capacitor belongs beside vbp's own decoupling in the VIC's driver rather than in the line's netlist. Attempts 2 and 3 (faster drivers) were not made, because the drivers sit in the VIC's netlist.

Every figure above is from the bench on the schematics at commit 95dc957, with the attempt's capacitor added for its rows. The present design reads 26.39, 31.98 and 32.27 ps at slow, tt and fast here, against the 36.7 and 45.6 ps that the sign-off view read on commit 0cc5eba.
