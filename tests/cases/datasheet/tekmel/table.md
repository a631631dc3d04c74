| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest output frequency that some band locks with the control voltage inside the window | at most 320 | 250.33 | MHz | slow | 224.12 | 250.33 | met on the schematic |
| Highest output frequency that some band locks with the control voltage inside the window | at least 500 | 628.19 | MHz | slow | 628.19 | 687.86 | met on the schematic |
| Smallest overlap of adjacent bands' lockable ranges | at least 2 | 2.8703 | % | slow | 2.8703 | 5.438 | met on the schematic |
| Largest band minimum delay over the shortest reference period at which the band search starts that band | at most 1 | 0.47835 |  | slow | 0.26213 | 0.47835 | met on the schematic |
| Largest band maximum delay over the shortest reference period at which the band search starts that band | at most 2 | 1.7767 |  | tt | 1.748 | 1.7767 | met on the schematic |
| Transistor loop reaches and holds lock at typical | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Transistor loop reaches and holds lock at every corner | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Static phase error, magnitude, with no trim for it (transistor loop) | at most 15 | 6.3503 | ps | slow | 0.58923 | 6.3503 | met on the schematic |
| Peak-to-peak spread of the eight output periods of each settled cycle (transistor loop) | at most 35 | 24.768 | ps | fast | 9.0352 | 24.768 | met on the schematic |
| Supply power of the whole IP at 500 MHz (transistor loop) | at most 12 | 4.0788 | mW | tt | 4.0788 | 4.0788 | met on the schematic |
| Reference spur at 62.5 MHz offset from the settled edges, with the combiner as drawn once it is drawn | at most -30 | -50.876 | dBc | slow | -50.876 | -50.876 | met on the schematic |
| Reference spur, stretch goal | at most -35 | -50.876 | dBc | slow | -50.876 | -50.876 | met on the schematic (stretch) |
| Largest difference between model and transistor phase-step response, over the initial step | at most 20 | 6.795 | % | slow | 5.102 | 6.795 | met on the schematic |
| Lock time from wake-up, band search included, worst of 200 fixed-seed starts (model) | at most 10 | 5.375 | us | slow | 4.525 | 5.375 | met on the schematic |
| Harmonic or stuck locks in 200 fixed-seed starts from random control voltage and phase (model) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Lowest closed-loop bandwidth over bands and reference range (model) | at least 1 | 1.5015 | MHz | slow | 1.5015 | 1.8779 | met on the schematic |
| Highest closed-loop bandwidth over bands and reference range (model) | at most 4 | 3.2931 | MHz | fast | 2.3981 | 3.2931 | met on the schematic |
| Deterministic jitter under mismatch (delay line and combiner bench) | at most 60 |  | ps |  |  |  | not measured |
| Random jitter, 10 kHz to 250 MHz, estimated from .noise and delay-cell sensitivity | at most 12 |  | ps |  |  |  | not measured |
| Added deterministic jitter for 20 mV of 1 MHz supply ripple (transistor loop) | at most 25 |  | ps |  |  |  | not measured (stretch) |
| Failed cases of the self-checking logic bench against the loop model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Cases run by the logic bench, calibration failure among them | at least 6 | 17 |  | tt | 17 | 17 | met |
| Outputs unknown after reset in the Icarus reset test | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at slow and fast corners, 5 % derate (stock OpenROAD flow) | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at slow and fast corners, 5 % derate (stock OpenROAD flow) | at least 0 |  | ns |  |  |  | not measured |
| Detailed-route violations of the logic (stock OpenROAD flow) | at most 0 |  |  |  |  |  | not measured |
| cal_fail after a wake-up from vc = 0 V at 62.5 MHz (transistor count path, shipped logic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| cal_fail in the calibration that follows a loss of lock through vc_low, at 62.5 MHz (transistor count path, shipped logic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
