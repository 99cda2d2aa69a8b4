# Crossings

Each block's shortest bench was run once outside CI at the crossings of the specification's ranges, which the sign-off corners do not reach. The crossings are defined in benches/corner.py beside the sign-off corners, and `make crossings` runs them one bench at a time.

| crossing | process | resistors and capacitors | HBT | temperature | vdd, vcc |
|---|---|---|---|---|---|
| slow_cold | ss | wcs | wcs | -40 C | 1.14, 2.375 V |
| fast_hot_low | ff | bcs | bcs | 125 C | 1.14, 2.375 V |
| fast_hot_high | ff | bcs | bcs | 125 C | 1.26, 2.625 V |
| slow_bcs | ss | bcs | wcs | 125 C | 1.14, 2.375 V |
| fast_wcs | ff | wcs | bcs | -40 C | 1.26, 2.625 V |

## Results

These come from `make crossings` on commit 58eee13 (schematic), written by benches/crossings.py at 08:03 on the day of the run. The iref in that run is the one before commit 1e5e140, whose Vbe transistor sat at 1.89 V of Vce at slow and cold.

| block | crossing | figure | result |
|---|---|---|---|
| oscillator | slow_cold | 7.062 to 8.404 GHz, sign right in bands 0 and 15 | pass |
| device peaks | slow_cold | Vce 1.886 operating, 1.886 peak; hv 2.558; lv 1.141 V (band 0) | fail |
| divider chain | slow_cold | 0 ratio errors at 7.2 and 9.2 GHz | pass |
| pump | slow_cold | UP/DN mismatch 2.63%, largest droop at the window ends 2.3% | pass |
| iref start-up | slow_cold | settled 0 ns after the 1 us ramp and 220 ns after pd release, tail probe 70.5 uA | pass |
| detector | slow_cold | UP minus DN -2.1, 118.5, -120.6 ps at 0, +100, -100 ps | pass |
| level shifter | slow_cold | out 0.000 to 2.375 V, delay 2261/1206 ps, hv 2.533 V | pass |
| oscillator | fast_hot_low | 7.669 to 8.890 GHz, sign right in bands 0 and 15 | pass |
| device peaks | fast_hot_low | Vce 1.460 operating, 1.639 peak; hv 2.731; lv 1.162 V (band 0) | pass |
| divider chain | fast_hot_low | no ratio_errors in the output (exit 1, see /tmp/herqua/crossings-merged/fast_hot_low/divider_chain.err) | fail |
| pump | fast_hot_low | UP/DN mismatch -6.44%, largest droop at the window ends 3.4% | fail |
| iref start-up | fast_hot_low | settled 0 ns after the 1 us ramp and 87 ns after pd release, tail probe 146.8 uA | pass |
| detector | fast_hot_low | UP minus DN -0.8, 116.1, -117.3 ps at 0, +100, -100 ps | pass |
| level shifter | fast_hot_low | out 0.000 to 2.375 V, delay 2262/1004 ps, hv 2.574 V | pass |
| oscillator | fast_hot_high | 7.629 to 8.797 GHz, sign right in bands 0 and 15 | pass |
| device peaks | fast_hot_high | Vce 1.692 operating, 1.868 peak; hv 2.983; lv 1.281 V (band 0) | fail |
| divider chain | fast_hot_high | no ratio_errors in the output (exit 1, see /tmp/herqua/crossings-merged/fast_hot_high/divider_chain.err) | fail |
| pump | fast_hot_high | UP/DN mismatch -6.23%, largest droop at the window ends 3.5% | fail |
| iref start-up | fast_hot_high | settled 0 ns after the 1 us ramp and 80 ns after pd release, tail probe 147.4 uA | pass |
| detector | fast_hot_high | UP minus DN -0.7, 113.7, -115.4 ps at 0, +100, -100 ps | pass |
| level shifter | fast_hot_high | out 0.000 to 2.625 V, delay 1964/851 ps, hv 2.851 V | pass |
| oscillator | slow_bcs | 7.692 to 8.966 GHz, sign right in bands 0 and 15 | pass |
| device peaks | slow_bcs | Vce 1.598 operating, 1.764 peak; hv 2.706; lv 1.151 V (band 0) | pass |
| divider chain | slow_bcs | no ratio_errors in the output (exit 1, see /tmp/herqua/crossings-merged/slow_bcs/divider_chain.err) | fail |
| pump | slow_bcs | UP/DN mismatch 5.37%, largest droop at the window ends 3.4% | fail |
| iref start-up | slow_bcs | settled 0 ns after the 1 us ramp and 99 ns after pd release, tail probe 146.1 uA | pass |
| detector | slow_bcs | UP minus DN -1.3, 119.6, -121.2 ps at 0, +100, -100 ps | pass |
| level shifter | slow_bcs | out 0.000 to 2.375 V, delay 3050/1541 ps, hv 2.554 V | pass |
| oscillator | fast_wcs | 7.008 to 8.359 GHz, sign right in bands 0 and 15 | pass |
| device peaks | fast_wcs | Vce 1.754 operating, 1.754 peak; hv 2.823; lv 1.267 V (band 0) | fail |
| divider chain | fast_wcs | 0 ratio errors at 7.2 and 9.2 GHz | pass |
| pump | fast_wcs | UP/DN mismatch -2.21%, largest droop at the window ends 1.9% | pass |
| iref start-up | fast_wcs | settled 0 ns after the 1 us ramp and 188 ns after pd release, tail probe 70.3 uA | pass |
| detector | fast_wcs | UP minus DN -1.2, 111.5, -113.9 ps at 0, +100, -100 ps | pass |
| level shifter | fast_wcs | out 0.000 to 2.625 V, delay 1372/631 ps, hv 2.809 V | pass |

A row passes when its bench exits cleanly and:
- oscillator: band 15 reaches 7.8 GHz or lower and band 0 reaches 8.2 GHz or higher inside the window, both in the right quadrature sign
- device peaks: the mean Vce of every npn13G2 over a held part of the run is at most 1.6 V, and every sg13_hv and sg13_lv VDS and VGD stays under 3.0 and 1.32 V
- divider chain: the chain divides by 8 within 0.05 at every input frequency and stays still without input (ratio_errors = 0 from the divider bench)
- pump: UP and DN match within 5% and lose at most 10% of their vmid current at the window ends, at every code
- iref start-up: it settles within 2 us of a supply ramp and of pd release, with a live tail current
- detector: UP minus DN is within 10 ps of zero at zero error and within 25% of a 100 ps error of either sign
- level shifter: the output reaches within 10% of both rails, and both delays are under 10 ns with every device under its card's voltage

## What we take from it

- The oscillator covers 7.8 to 8.2 GHz in the right quadrature sign at every crossing, and iref starts from a supply ramp and from pd release everywhere.
- The divider bench finds no operating point at fast_hot_low, fast_hot_high and slow_bcs, all at 125 C. It has the same failure at the slow sign-off corner and at fast and 125 C, so divider_temperature stays in signoff/pending with it. It divides with no ratio error at slow_cold and fast_wcs.
- The device peaks at slow_cold (1.886 V) and fast_wcs (1.754 V) are iref's Vbe transistor at its operating point, which the collector rppd of commit 1e5e140 takes to 1.50 V at slow and cold (iref alone). At fast_hot_high the qvco coupling tails average 1.69 V in oscillation (1.49 V quiescent, base on a decoupled node) and an off bank switch reaches 2.983 V of VGD, 17 mV under the card. These stand in signoff/pending as device_margins.
- The pump's UP and DN currents differ by 5.4 to 6.4% at vctrl 0.85 V at fast_hot_low, fast_hot_high and slow_bcs, against the 5% that the crossing rule asks, while the spur bench meets -45 dBc with wide margin at the sign-off corners. This stands in signoff/pending as crossings_pump.
- The detector and the level shifters work at every crossing.
