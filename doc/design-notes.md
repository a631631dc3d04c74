# Design notes

Each entry is a failure met while designing, with its cause and the fix.

## Loop and benches

**Behavioural combiner stuck high.** The first behavioural combiner ORed tap 2j with the complement of tap 2j+1, which is true between edges, so ck stayed high after the first edge. The set window of latch j is the time when taps 2j and 2j+1 are both high, after tap 2j has risen and before tap 2j+1 has fallen. The behavioural view now ANDs the two taps.

**Decay fit ran to a drift.** On a settled sequence with only 0.3 ps of noise, the fit of e_n = s + A(1 - β)^n once went to β = 1e-4 and gave s = -63 ps, because a very small β cannot be told from a linear drift. The fit now has a floor of β = 0.02. At that floor the cycle-30 tail alone fails the lock rule, and the loop's β is near 0.1 at the lowest allowed bandwidth.

## Bias

**Bias settled too slowly.** The first version drove the 0.5 pF of consumer gates straight from its core diodes. With a core loop gain near 0.6 the slow mode had a time constant of about 50 ns, and the start-up kick overshot to four times the final current, so settling took 290 to 480 ns over corners. The output diodes now sit in their own mirror branches, which leaves about 10 fF on the core nodes. Settling is now 100 to 124 ns at every corner and crossing, for 10 µA more supply current.

**Settling measure found the disable edge.** The bias bench first looked for the last 1 % crossing over the whole run and reported 1400 ns, the time of bias_en falling. The error signal is now masked before the disable.

## Window comparator

**Hysteresis read high on a fast ramp.** A 30 mV/µs ramp read 16 to 21 mV of hysteresis against 9 mV static. The off side of the latch fell to 0.05 V and climbed back slowly through a high-impedance node loaded by large load gates (w=3u l=4u). The loads are now w=1.5u l=2u, the same W/L with a quarter of the capacitance, and the bench ramps at 5 mV/µs near the thresholds, close to the pump's slew of 5 to 12 mV/µs into 2 pF.

**Control-section values in ngspice.** `{vdd}` is not expanded inside `.control`, a measured value is lost once the next analysis makes a new plot, and a trigger asked for a falling crossing that did not exist. The benches read the supply from `v(vdd)` and trigger on the first falling crossing.
