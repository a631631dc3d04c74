# Bias path with steered cells

The delay cell in `cells/delay_cell.spice` steers its starving currents instead of switching them. Both starving devices conduct all the time. A PMOS switch sends the P current to the output while the input is low, and a second PMOS sends it to the dump rail dp (about 0.8 V) while the input is high. The N side is the mirror image, with the dump rail dn at about 0.4 V. Each dump switch has its own skewed inverter on the cell input, with its threshold near the point where the output switch beside it starts to conduct (about 0.35 V on the P side and 0.85 V on the N side), so that the starving drain does not swing to the rail while the current changes path. The line in `cells/delay_line.spice` holds dp with a PMOS follower to vss and dn with an NMOS follower from vdd. Their gates sit on an rppd ladder at 1/6 and 5/6 of VDD, and each rail has 2 pF of cap_cmim.

The VIC drives vbn and vbp side by side. Only the selected band leg has its gate on the sum diode, and the legs feed one band diode from which vbn and vbp each get their own copy. Each line has a diode of eight starving devices at eight times the cell current. The VIC's op-amp core (branches L, 0 and F, and their Miller capacitors) is the one of the first cut.

You run the bias-path bench with a band and a lock point, for example `python3 -m tekmel.bias_path --corner tt --band 2 --vc 0.405 --out build/bp-tt`. The point was taken from the VIC bench and the line bench rather than from the bench's own search, which runs four delay points at once.

## Results

| Corner | Band, vc | first_edge_pct | second_edge_pct | pair_spread_ps | running_delay_ns | Change for 10 mV |
|---|---|---|---|---|---|---|
| tt | 2, 0.405 V | 77.8 | 109.8 | 18.5 | 16.33 | -167.8 ps |
| slow | 3, 0.515 V | 57.4 | 99.1 | 15.9 | 17.01 | -85.4 ps |
| fast | 0, 0.535 V | 79.2 | 107.1 | 34.1 | 15.36 | -160.2 ps |

The budgets are at least 75 % on the first edge, at least 97 % on the second, and at most 8 ps of pair spread. The bench printed `pair_spread_ps = 0.00` at every corner because it prints the spread in seconds. The figures in the table were computed from the same run folders with the bench's own `pair_spread` function and converted to picoseconds.

The points are not exactly at lock. At the slow corner band 3 gives 17.01 ns at 0.515 V, only 9 mV under V_hi, so the line cannot reach 62.5 MHz there. At the fast corner the point lies in band 0 because band 1 is already faster than 16 ns at V_lo. The step edge at slow arrived 235 ps before tap 0, which the bench allows for.

The supply power of the core at the tt point, with the spine driven at 500 MHz, was 8.32 mW over three reference cycles (a 84 ns transient with run low, not the loop bench).

The delay change on edges 1 to 4 after the step was 77.8, 109.8, 98.6 and 97.1 % of its final value at tt. The second edge overshoots by 10 %, which comes from the VIC's own step response. A 10 mV step of vc settles within 2 % in 38 ns at tt and overshoots by 67 % (`benches/vic.sp`, `step_small_ins_2pct_ns`), which is the doublet of the first cut's Miller compensation.

## Loop gain

The delay moved by 16.8 ns/V at the tt lock point, where I_u is 17.3 µA, so β = Icp·|dD/dvc|/C = 0.097 with Icp = I_u and C = 3 pF. That is less than half of the 0.22 that the loop needs. The same estimate gives 0.053 at slow (18.6 µA, 8.5 ns/V) and 0.136 at fast (25.4 µA, 16.0 ns/V), a spread far wider than 0.18 to 0.27. Icp at V_lo is 16.5 µA at tt, 13.6 µA at slow and 19.8 µA at fast (`benches/vic.sp`, stand-in pump diode). The cell current follows I_u with a relative slope of 1.67 /V against 2.23 /V for I_u, because the short band legs and mirrors add a part that does not scale with vc, and the steered line's delay goes about as I^-0.62. Together they give an effective exponent of 0.46 in β = α·D/(R_u·C). With that exponent R_u/k must be about 11 kΩ for β = 0.22, which raises Icp at V_lo to about 39 µA for any k, more than the charge pump was sized for.

## Kicks

The line bench with ideal current sources into diodes of the starving geometry (`benches/delay_line.sp` at 100 µA a cell, tt) shows how much of the spread comes from the bias lines. The spread of the eight periods was 51.7 ps with four diode copies, 35.7 ps with eight, 23.9 ps with sixteen, and 11.4 ps with vbn and vbp held by voltage sources. With the dump rails held by voltage sources as well, the spread fell to 3.6 ps, so the rails' ripple (23 mV on dp and 40 mV on dn) accounts for most of the rest.

The plain starved cell of the first cut, without its gate resistors, was run on the same bench with the same eight-copy diodes at 25 µA (16.6 ns line). It spread the periods by 146 ps, and by 7.2 ps with ideal lines. With equal drivers the steered cell therefore cuts the kick spread by about four times, at about four times the cell current. It does not reach 8 ps with diode drivers. Steering moves the kick to the end of each edge, as the design review expected, but does not remove it.

## Attempts

| Attempt | Change | Figures | Kept |
|---|---|---|---|
| 1 | Steered cell, dump rails at 0.9 V and 0.3 V, 2 µm dump switches, ideal diodes of four copies | Starving PMOS in triode while dumping (sp at 1.01 V), period spread 41.8 ps, line 16.5 ns at 100 µA | No, the dump drop left no headroom |
| 2 | Dump rails at 0.8 V and 0.4 V, 6 µm and 3 µm dump switches, 2 pF on each rail | sp at 0.88 V while dumping, line 18.2 ns at 100 µA, spread 51.7 ps (four copies), 35.7 ps (eight), 23.9 ps (sixteen), 11.4 ps (ideal lines) | Yes |
| 3 | VIC with eight-copy line diodes side by side, switched band legs, I_f = 1.4 (V_hi - V0)/R_u, 3 pF loop capacitor | tt: 77.8 %, 109.8 %, 18.5 ps, 16.33 ns, β 0.097 | Yes, as the current state |
| 4 | VIC op-amps with 20 µA tails, 40 µA followers and shunt instead of Miller compensation | The follower's body effect saturated the OTA (comp_l at 0.08 V, sl 33 mV below vc), and without Miller splitting the loops rang for more than 60 ns | No |

The same bench with eight diode copies (the VIC's ratio) gave an 18.2 ns line, 35.7 ps of period spread and tap 16 12 ps slower than tap 0 at the cell level, against the 3 ps of the line's load-match budget. The match was not reworked for the steered cell.

## Mismatch and range

The cell's delay sigma was estimated from the kit's Pelgrom coefficients (3.9 mV·µm for sg13_lv_nmos, 2.2 mV·µm for sg13_lv_pmos), not simulated. The rising edge sees about 0.28 % from the starving PMOS (16 µm²) and about 0.26 % from the 1.6 mV of the PMOS switch on a tap edge that moves 0.6 V in one cell delay, about 0.4 % together. The falling edge sees about 0.5 % from the starving NMOS (32 µm² at gm/ID 7.1) and about 0.38 % from the NMOS switch (3 µm²), about 0.63 %. The falling edge misses the 0.4 % budget. The starving NMOS would need about four times its area and the NMOS switch about twice, which adds line capacitance that the drivers must then move.

The cell current for a given vc and band is 1.57 times higher at fast than at slow (band 0 at V_lo: 93.8 µA against 59.6 µA), because I_u follows rppd while the line's delay follows the devices. The in-window range at the worst trip points is about 2.5:1 with band steps of 1.25, and covering 40 MHz at fast and 62.5 MHz at slow needs about 2.8:1. At tt, 62.5 MHz lies at the bottom of band 2.

| Band | m_b at V_lo, tt | Cell current at V_lo, tt | Cell current at V_hi, tt |
|---|---|---|---|
| 0 | 4.48 | 73.7 µA | 95.5 µA |
| 1 | 5.60 | 92.1 µA | 119.2 µA |
| 2 | 6.68 | 109.9 µA | 141.9 µA |
| 3 | 8.24 | 135.6 µA | 174.1 µA |

The VIC and line bench (`benches/vic_line.sp`, tt, first edge through a quiet line, window points 20 mV inside V_lo and V_hi) gave the delays below. Adjacent bands overlap by -1.7 % at the worst, against at least 2 %, and band 0 reaches only 21.2 ns, so 40 MHz is out of range at tt. The in-window ratio of each band is only about 1.14, because the delay follows vc so weakly. The start rules hold (start_min_ratio 0.66, start_max_ratio 0.67). The bench's β estimate with 3 pF is 0.094 at 16 ns.

| Band | D at VDD | D at V_hi - 20 mV | D at V_lo + 20 mV | D at 0 V |
|---|---|---|---|---|
| 0 | 11.67 ns | 18.55 ns | 21.17 ns | 24.50 ns |
| 1 | 10.85 ns | 16.14 ns | 18.24 ns | 20.92 ns |
| 2 | 10.36 ns | 14.57 ns | 16.34 ns | 18.58 ns |
| 3 | 9.90 ns | 13.05 ns | 14.44 ns | 16.26 ns |

## What was not run

The closed loop was not run, because the bias-path figures miss their budgets at tt (pair spread 18.5 ps against 8 ps, and β 0.097 against 0.22). The mismatch bench and the range bench were not run, and the delays above were not taken on a running line.
