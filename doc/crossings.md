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

These come from `python3 benches/crossings.py --crossings C`, run once for each crossing side by side, on the cells and benches of commit af53fc7 (schematic). Their summary files name commit c19c53c with local changes, because a README commit and the osc bench's move to KLU landed while they ran. Every oscillator run had started before that and ran on Sparse.

| block | crossing | figure | result |
|---|---|---|---|
| oscillator | slow_cold | 7.074 to 8.444 GHz, sign right in bands 0 and 15 | pass |
| device peaks | slow_cold | Vce 1.499 operating, 1.557 peak; hv 2.539; lv 1.141 V (band 0) | pass |
| divider chain | slow_cold | 0 ratio errors at 7.2 and 9.2 GHz | pass |
| pump | slow_cold | UP/DN mismatch 2.63%, largest droop at the window ends 2.3% | pass |
| iref start-up | slow_cold | settled 0 ns after the 1 us ramp and 220 ns after pd release, tail probe 70.5 uA | pass |
| detector | slow_cold | UP minus DN -2.1, 118.5, -120.6 ps at 0, +100, -100 ps | pass |
| level shifter | slow_cold | out 0.000 to 2.375 V, delay 2261/1206 ps, hv 2.533 V | pass |
| oscillator | fast_hot_low | 7.653 to 8.959 GHz, sign right in bands 0 and 15 | pass |
| device peaks | fast_hot_low | Vce 1.442 operating, 1.609 peak; hv 2.699; lv 1.162 V (band 0) | pass |
| divider chain | fast_hot_low | 0 ratio errors at 7.2 and 9.2 GHz | pass |
| pump | fast_hot_low | UP/DN mismatch -6.43%, largest droop at the window ends 3.5% | fail |
| iref start-up | fast_hot_low | settled 0 ns after the 1 us ramp and 87 ns after pd release, tail probe 146.8 uA | pass |
| detector | fast_hot_low | UP minus DN -0.8, 116.1, -117.3 ps at 0, +100, -100 ps | pass |
| level shifter | fast_hot_low | out 0.000 to 2.375 V, delay 2262/1004 ps, hv 2.574 V | pass |
| oscillator | fast_hot_high | no f_low_ghz in the output (exit 1, see /tmp/herqua/xing/fast_hot_high/oscillator.err) | fail |
| device peaks | fast_hot_high | no vce_operating_v in the output (exit 1, see /tmp/herqua/xing/fast_hot_high/oscillator.err) | fail |
| divider chain | fast_hot_high | 0 ratio errors at 7.2 and 9.2 GHz | pass |
| pump | fast_hot_high | UP/DN mismatch -6.22%, largest droop at the window ends 3.5% | fail |
| iref start-up | fast_hot_high | settled 0 ns after the 1 us ramp and 80 ns after pd release, tail probe 147.4 uA | pass |
| detector | fast_hot_high | UP minus DN -0.7, 113.7, -115.4 ps at 0, +100, -100 ps | pass |
| level shifter | fast_hot_high | out 0.000 to 2.625 V, delay 1964/851 ps, hv 2.851 V | pass |
| oscillator | slow_bcs | 7.687 to 9.020 GHz, sign right in bands 0 and 15 | pass |
| device peaks | slow_bcs | Vce 1.526 operating, 1.745 peak; hv 2.673; lv 1.151 V (band 0) | pass |
| divider chain | slow_bcs | 0 ratio errors at 7.2 and 9.2 GHz | pass |
| pump | slow_bcs | UP/DN mismatch 5.36%, largest droop at the window ends 3.4% | fail |
| iref start-up | slow_bcs | settled 0 ns after the 1 us ramp and 99 ns after pd release, tail probe 146.1 uA | pass |
| detector | slow_bcs | UP minus DN -1.3, 119.6, -121.2 ps at 0, +100, -100 ps | pass |
| level shifter | slow_bcs | out 0.000 to 2.375 V, delay 3050/1541 ps, hv 2.554 V | pass |
| oscillator | fast_wcs | 7.015 to 8.361 GHz, sign right in bands 0 and 15 | pass |
| device peaks | fast_wcs | Vce 1.637 operating, 1.715 peak; hv 2.797; lv 1.266 V (band 0) | fail |
| divider chain | fast_wcs | no ratio_errors in the output (exit 1, see /tmp/herqua/xing/fast_wcs/divider_chain.err) | fail |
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

- The oscillator covers 7.8 to 8.2 GHz in the right quadrature sign at four crossings. At fast_hot_high both band 15 sweeps stopped at the operating point, because Newton's first steps drove an npn13G2's self-heating node to NaN, the failure that the divider and iq benches now avoid with a pinned start. The osc bench has no such start yet, so the case stands in signoff/pending as crossings_start.
- The divider chain divides with no ratio error at four crossings, now that its bench starts from the operating point without self-heating. At fast_wcs that operating point itself does not converge (gmin and source stepping fail), which also stands in signoff/pending as crossings_start.
- iref starts from a supply ramp and from pd release everywhere, and the detector and the level shifters work at every crossing.
- At fast_wcs a qvco core transistor (xq3a) averages 1.637 V of Vce while oscillating, over the card's 1.6 V. The coupling tails that averaged 1.69 V at fast_hot_high in the earlier run could not be read there this time, because that oscillator run stopped. Both stand in signoff/pending as device_margins.
- The pump's UP and DN currents differ by 5.4 to 6.4% at vctrl 0.85 V at fast_hot_low, fast_hot_high and slow_bcs, against the 5% that the crossing rule asks, while the spur bench meets -45 dBc with wide margin at the sign-off corners. The 1 pF dump node did not change these static figures. This stands in signoff/pending as crossings_pump.
- Against the earlier run on commit 58eee13, iref's Vbe transistor sits at 1.50 V of Vce at slow_cold, under the card (1.89 V before its collector rppd), and the divider, which found no operating point at three crossings, divides at four of five.
