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

RESULTS_TABLE

## Getting started

You need the machine's EDA tools on PATH (ngspice 45 with the kit's OSDI models, and the `signoff` command) and the IHP SG13G2 kit under `$PDK_ROOT`. The two commands below install the Debian and Python packages that the project uses and then do the work.

| Command | What it does | Time on 8 cores |
|---|---|---|
| `make main` | Runs the closed transistor loop at the typical corner and prints its figures | RUN_TIME_LOOP |
| `make test` | Runs the unit tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` | RUN_TIME_CI |

CI runs `.ci/run`, which calls `make test`.

Other targets: `make loop CORNER=slow` runs the loop at another corner (tt, slow, fast, slow_cold, fast_hot), `make loop-behavioural` runs the same bench on the behavioural views in `behav/`, `make bench-NAME CORNER=...` runs one block bench of `benches/`, and `make tables` regenerates the device tables in `tables/`.

## Sign-off

The project is judged by `signoff`, a tool that the project needs and does not contain. It is installed on the machine, and `signoff help` describes it. `signoff run signoff/tekmel.toml` runs every bench of the configuration at the typical, slow and fast corners and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is listed in `signoff/pending`, and `make test` accepts it. SIGNOFF FAIL or SIGNOFF ERROR fails `make test`.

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

The loop bench runs the whole transistor core at a 62.5 MHz reference for 40 reference cycles. It first measures the tap 0 to tap 16 delay of every band at the window centre, picks the band nearest one reference period, and brackets the lock point with two more runs. It then presets vc for a delay error of +0.3 ns, raises run 1 ns into the run so that the shot pulse arms the PFD on the next tap 0 edge, and simulates the loop. The reference comes from a pulse source with 150 ps edges behind 100 Ω, and the spine is a π of 1 pF, 50 Ω and 1 pF.

The phase error of cycle n is the time of tap 16's rising edge less that of tap 0's next rising edge. The bench fits e_n = s + A·(1 - β)^n over cycles 5 to 39 and prints spe_ps = |s|. locked is 1 when the fit's residual is under 2 ps rms, the fitted tail at cycle 30 is under 1 ps, and every fitted cycle has eight rising edges at the spine's far end. dj_pp_ps is the spread of the far-end rising-edge periods over the last 10 cycles with the fitted tail removed (dj_raw_ps without). spur_dbc comes from the settled edges of the far end, taken as a periodic wave and transformed exactly. power_mw is the supply power over the last 10 cycles. The code is in `tekmel/measure.py`, with its tests in `tests/test_measure.py`.

## Documents

- `doc/design-notes.md`: each design failure met, with its cause and fix.
- `doc/design_review.rst`: the findings of the design review and what covers each.
- `doc/attempts/`: recorded attempts at rows that are out of reach.

## Packages

Python 3.11 with numpy, pytest and matplotlib from PyPI, make and patch from Debian. ngspice, OpenVAF, the `signoff` command and the kit come with the machine.
