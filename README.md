# Tekmel

Tekmel is the fabric clock IP of a network-on-chip router die in IHP SG13G2 at 1.2 V. It is an edge-combining delay-locked loop that multiplies a 40 to 62.5 MHz reference by exactly 8, so a 62.5 MHz reference gives the 500 MHz fabric clock. A first-order delay loop has no oscillator to accumulate noise, which suits a fabric whose retiming margin is lost to deterministic jitter and the reference spur.

The reference runs through seventeen current-starved inverters. The loop holds the delay from tap 0 to tap 16 at one reference period, and an edge combiner of SR latches turns the sixteen taps into eight output cycles a period. Every block is a hand-written transistor netlist on the kit's sg13_lv devices, rppd resistors and a cap_cmim loop capacitor.

```
 ref ──► shaping ──► cell1 ─tap0─► cell2 ─► ... ─► cell17 ─tap16─┐
                       │ tap0..tap16 (alternating polarity)        │
                       ▼                                           │
                    combiner ─ck─► output buffer ──► fclk (spine, gated by fclk_en)
                                        └──────────► fmon (ungated, to the logic)
 tap0 ──────────────────► PFD + shot pulse ◄───────────────────────┘
                             │ up/dn
                             ▼
          precharge ──► charge pump ──► vc (2 pF) ──► VIC ──► vbn, vbp of all cells
                             ▲ icp_ref       │          ▲ trim[1:0]
                             └── VIC unit branch        │
                   vc ──► window comparator (track) ──► vc_high, vc_low
 beta-multiplier bias ──► op-amps and comparators;  rppd ladders ──► V0, V_f, thresholds
```

## Results

Each figure names the run that made it and the view it comes from. Only the schematic exists so far: no block is drawn, and the loop model is not built. The limits are the specification's, in `signoff/tekmel.limits.toml`. A row that is not met stands in `signoff/pending` with its reason.

The table holds the figures of the one run of the loop bench at tt that the sign-off run repeats (`signoff run signoff/tekmel.toml`, bench loop, corner tt), all from the schematic, and the block figures of their own benches. The closed transistor loop does not lock yet: it rings, so `locked` is 0 and the lock rows stand in `signoff/pending`. The loop's figures below are measured on that ringing response and are printed as they came out.

| Row | Limit | Figure | Run | View |
|---|---|---|---|---|
| Lock at typical (`loop.locked`) | 1 | 0, fit residual 46 ps rms | loop, tt | schematic |
| Lock at every corner (`loop.locked`) | 1 | 0 at tt, slow and fast (residual 46, 38, 53 ps rms) | loop, each corner | schematic |
| Static phase error (`loop.spe_ps`) | ≤ 15 ps | 20.5 ps (tt), 24.5 ps (slow), 4.8 ps (fast) | loop, each corner | schematic |
| Deterministic jitter (`loop.dj_pp_ps`) | ≤ 35 ps | 45.0 ps (tt, 26.8 ps raw), 27.2 ps (slow), 61.6 ps (fast) | loop, each corner | schematic |
| Power (`loop.power_mw`) | ≤ 12 mW | 2.91 mW | loop, tt | schematic |
| Reference spur (`loop.spur_dbc`) | ≤ -30 dBc at slow | -46.1 dBc | loop, slow | schematic |
| Model agreement, lock time, bandwidth | | not measured: the model is not built | | |
| Output range, band overlap, start delays | | not measured by a sign-off bench: the range bench is not built | | |
| Mismatch jitter, random jitter, ripple | | not measured: the benches are not built | | |
| Logic bench, reset test, flow | | not measured: the logic is not built | | |

Block figures from the block benches (`make bench-NAME CORNER=...`), schematic, tt unless named:

| Block | Figure |
|---|---|
| Delay path (`benches/vic_line.sp`, single edge) | 62.5 MHz in band 2 at tt and fast, band 3 at slow; 40 MHz in band 0 at tt and fast, band 1 at slow; smallest band overlap 3.1 % (slow) at the worst trip points |
| VIC (`benches/vic.sp`) | I_u at V_lo 12.3 µA (tt), 10.3 µA (slow), 14.8 µA (fast); G_u·R_u 0.958 to 1.016 at the window ends |
| Delay line (`benches/delay_line.sp`) | spread of the eight periods 17.5 ps (tt), 9.9 ps (slow), 20.0 ps (fast); tap 0 against tap 16 +3.1 ps (tt), -7.2 ps (slow), +10.7 ps (fast) |
| PFD (`benches/pfd.sp`) | reset pulse 144/138 ps (tt), 202/195 ps (slow), 104/99 ps (fast), up/dn |
| Charge pump (`benches/cp.sp`) | net charge +23 aC (tt), -33 aC (slow), +68 aC (fast) at 10 µA; mismatch ≤ 1 % over 0.33 to 0.62 V; leakage 0.24 nA at slow |
| Combiner (`benches/combiner.sp`) | skew of the eight rising edges 0.28 ps with ideal taps; 8 edges a period at every corner |
| Output buffer (`benches/outbuf.sp`) | far-end 20-80 % rise 114 ps (tt), 141 ps (slow); 1.96 mW with the spine at 500 MHz |
| Bias (`benches/bias.sp`) | 4.95 µA (tt), 3.17 to 8.01 µA over corners and crossings; settles in 100 to 124 ns |
| Window (`benches/window.sp`) | trip points 0.4558 to 0.4653 VDD and 0.3157 to 0.3250 VDD at tt; hysteresis 6.4 to 11.3 mV |

![Phase error and vc of the loop at tt](doc/img/lock_tt.png)

The plot is made by `tools/plot_lock.py` from the loop bench's run folder.

## Getting started

You need the machine's EDA tools on PATH (ngspice 45 with the kit's OSDI models, and the `signoff` command) and the IHP SG13G2 kit under `$PDK_ROOT`. The two commands below install the Debian and Python packages that the project uses and then do the work.

| Command | What it does | Time on 8 cores |
|---|---|---|
| `make main` | Runs the closed transistor loop at the typical corner and prints its figures | about 20 minutes (5 for the delay points, 15 for the loop) |
| `make test` | Runs the unit tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` | about 28 minutes, almost all of it the loop bench at three corners side by side |

CI runs `.ci/run`, which calls `make test`.

Other targets: `make loop CORNER=slow` runs the loop at another corner (tt, slow, fast, slow_cold, fast_hot), `make loop-behavioural` runs the same bench on the behavioural views in `behav/`, `make bench-NAME CORNER=...` runs one block bench of `benches/`, and `make tables` regenerates the device tables in `tables/`.

## Sign-off

The project is judged by `signoff`, a tool that the project needs and does not contain. It is installed on the machine, and `signoff help` describes it. `signoff run signoff/tekmel.toml` runs every bench of the configuration at the typical, slow and fast corners and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. The current verdict is SIGNOFF OPEN. SIGNOFF OPEN means that every miss is listed in `signoff/pending`, and `make test` accepts it. SIGNOFF FAIL or SIGNOFF ERROR fails `make test`.

`signoff/tekmel.toml` includes `signoff/tekmel.limits.toml`, a locked copy of the limits that must not be edited here. The leaf blocks are listed as cells, and the loop bench (`python3 -m tekmel.loop`) includes the delay line and the core above them.

## Blocks

| Block | File | Ports |
|---|---|---|
| Bias | `cells/bias.spice` | bias_en, nbias, pbias, vdd, vss |
| VIC | `cells/vic.spice` | vc, trim1, trim0, nbias, vbn, vbp, icp_ref, vdd, vss |
| Delay cell | `cells/delay_cell.spice` | in, out, vbn, vbp, vdd, vss |
| Delay line | `cells/delay_line.spice` | ref, tap0 to tap16, vbn, vbp, vdd, vss |
| Combiner | `cells/combiner.spice` | tap0 to tap16, ck, vdd, vss |
| PFD | `cells/pfd.spice` | ref, fb, run, up, upb, dn, dnb, vdd, vss |
| Charge pump | `cells/cp.spice` | up, upb, dn, dnb, pre, icp_ref, pbias, vc, vdd, vss |
| Window comparator | `cells/window.spice` | vc, track, nbias, vc_high, vc_low, vdd, vss |
| Output buffer | `cells/outbuf.spice` | ck, fclk_en, fclk, fmon, vdd, vss |
| Core | `cells/tekmel_core.spice` | ref, fclk, fmon, pre, run, track, fclk_en, trim1, trim0, bias_en, vc_high, vc_low, vc, vdd, vss |

The two-bit trim bus is split into the scalar ports trim1 and trim0 because SPICE has no buses. Band b = 2·trim1 + trim0, and band 3 is the fastest.

The bias lines follow one convention. nbias is the gate voltage at which an sg13_lv_nmos of w=2u l=2u carries about 5 µA, and pbias is the gate voltage at which an sg13_lv_pmos of w=4u l=2u carries about 5 µA, so every consumer mirrors one of those two devices. The control voltage levels are fractions of VDD from rppd ladders: the VIC knee V0 = 0.25·VDD, and the window thresholds V_lo = 0.32·VDD and V_hi = 0.46·VDD, each moved out by 40 mV while track is high. These levels sit lower than in the first plan so that the PMOS-input op-amps keep their common-mode range at 1.14 V.

## Loop bench

The loop bench runs the whole transistor core at a 62.5 MHz reference. It first times the tap 0 to tap 16 delay of every band at the window centre on the first edge through a quiet line, picks the band nearest one reference period, and times three points of that band on the ninth edge of a running line. It then presets vc for a delay 0.3 ns shorter than the period, lets the reference run for eight cycles with run low, and raises run so that the shot pulse arms the PFD on the next tap 0 edge. The 40 counted cycles start at that edge. The reference comes from a pulse source with 150 ps edges behind 100 Ω, and the spine is a π of 1 pF, 50 Ω and 1 pF.

The warm-up and the sign of the error both matter. A running line is about a nanosecond slower than the first edge through a quiet line, because the cells' switching kicks move their starving gates, so the preset is taken on a running line. With the delay longer than the period, the shot pulse swallows a reference edge while the feedback edge of the cycle before is still in flight, and the PFD then pairs every feedback edge with the wrong reference edge. A delay that is short at release is the case the shot pulse is built for.

The phase error of cycle n is the time of tap 16's rising edge less that of tap 0's next rising edge. The bench fits e_n = s + A·(1 - β)^n over cycles 5 to 39 and prints spe_ps = |s|. locked is 1 when the fit's residual is under 2 ps rms, the fitted tail at cycle 30 is under 1 ps, and every fitted cycle has eight rising edges at the spine's far end. dj_pp_ps is the spread of the far-end rising-edge periods over the last 10 cycles with the fitted tail removed (dj_raw_ps without). spur_dbc comes from the settled edges of the far end, taken as a periodic wave and transformed exactly. power_mw is the supply power over the last 10 cycles. The code is in `tekmel/measure.py`, with its tests in `tests/test_measure.py`.

## Documents

- `doc/design-notes.md`: each design failure met, with its cause and fix.
- `doc/design_review.rst`: the findings of the design review and what covers each.
- `doc/attempts/`: recorded attempts at rows that are out of reach.

## Packages

Python 3.11 with numpy, pytest and matplotlib from PyPI, make and patch from Debian. ngspice, OpenVAF, the `signoff` command and the kit come with the machine.
