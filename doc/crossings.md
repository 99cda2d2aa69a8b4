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

The run below is `benches/crossings.py --crossings C` for each crossing, the five side by side, on commit 9164853, schematic with the extracted bank, as `make crossings` runs them one after another. They took about 31 minutes beside two whole-loop runs. Each block's figure is what its bench printed.

| block | crossing | figure | result |
|---|---|---|---|
| oscillator | slow_cold | 7.143 to 8.498 GHz, sign right in bands 0 and 15 | pass |
| device peaks | slow_cold | Vce 1.499 operating, 1.500 peak; npn13G2v 1.428 operating, 1.522 peak; hv 2.363; lv 1.158; junctions hv 2.363, lv 1.158 V (band 0) | pass |
| divider chain | slow_cold | 0 ratio errors at 7.2 and 9.2 GHz | pass |
| pump | slow_cold | UP/DN mismatch -0.62%, largest droop at the window ends 2.0% | pass |
| pump null | slow_cold | null -2.45 ps at worst, dump -5.9 mV from vctrl in lock | fail |
| iref start-up | slow_cold | settled 0 ns after the 1 us ramp and 220 ns after pd release, tail probe 70.5 uA | pass |
| detector | slow_cold | UP minus DN -2.1, 118.5, -120.6 ps at 0, +100, -100 ps | pass |
| level shifter | slow_cold | out 0.000 to 2.375 V, delay 2261/1206 ps, hv 2.533 V | pass |
| quadrature sign | slow_cold | 0 sign errors, q settled 0.685 ns after the start at the latest | pass |
| oscillator | fast_hot_low | 7.707 to 8.902 GHz, sign right in bands 0 and 15 | pass |
| device peaks | fast_hot_low | Vce 1.261 operating, 1.289 peak; npn13G2v 1.552 operating, 1.705 peak; hv 2.351; lv 1.148; junctions hv 2.351, lv 1.148 V (band 0) | pass |
| divider chain | fast_hot_low | 0 ratio errors at 7.2 and 9.2 GHz | pass |
| pump | fast_hot_low | UP/DN mismatch 0.15%, largest droop at the window ends 2.1% | pass |
| pump null | fast_hot_low | null -3.44 ps at worst, dump -8.9 mV from vctrl in lock | fail |
| iref start-up | fast_hot_low | settled 0 ns after the 1 us ramp and 87 ns after pd release, tail probe 146.8 uA | pass |
| detector | fast_hot_low | UP minus DN -0.8, 116.1, -117.3 ps at 0, +100, -100 ps | pass |
| level shifter | fast_hot_low | out 0.000 to 2.375 V, delay 2262/1004 ps, hv 2.574 V | pass |
| quadrature sign | fast_hot_low | 0 sign errors, q settled 0.545 ns after the start at the latest | pass |
| oscillator | fast_hot_high | 7.661 to 8.829 GHz, sign right in bands 0 and 15 | pass |
| device peaks | fast_hot_high | Vce 1.511 operating, 1.536 peak; npn13G2v 1.801 operating, 1.953 peak; hv 2.601; lv 1.273; junctions hv 2.601, lv 1.273 V (band 0) | pass |
| divider chain | fast_hot_high | 0 ratio errors at 7.2 and 9.2 GHz | pass |
| pump | fast_hot_high | UP/DN mismatch 0.28%, largest droop at the window ends 1.6% | pass |
| pump null | fast_hot_high | null +4.17 ps at worst, dump -8.8 mV from vctrl in lock | fail |
| iref start-up | fast_hot_high | settled 0 ns after the 1 us ramp and 80 ns after pd release, tail probe 147.4 uA | pass |
| detector | fast_hot_high | UP minus DN -0.7, 113.7, -115.4 ps at 0, +100, -100 ps | pass |
| level shifter | fast_hot_high | out 0.000 to 2.625 V, delay 1964/851 ps, hv 2.851 V | pass |
| quadrature sign | fast_hot_high | 0 sign errors, q settled 0.618 ns after the start at the latest | pass |
| oscillator | slow_bcs | 7.744 to 8.960 GHz, sign right in bands 0 and 15 | pass |
| device peaks | slow_bcs | Vce 1.214 operating, 1.392 peak; npn13G2v 1.530 operating, 1.679 peak; hv 2.353; lv 1.149; junctions hv 2.353, lv 1.149 V (band 0) | pass |
| divider chain | slow_bcs | 0 ratio errors at 7.2 and 9.2 GHz | pass |
| pump | slow_bcs | UP/DN mismatch 0.57%, largest droop at the window ends 2.1% | pass |
| pump null | slow_bcs | null -5.23 ps at worst, dump -9.4 mV from vctrl in lock | fail |
| iref start-up | slow_bcs | settled 0 ns after the 1 us ramp and 99 ns after pd release, tail probe 146.1 uA | pass |
| detector | slow_bcs | UP minus DN -1.3, 119.6, -121.2 ps at 0, +100, -100 ps | pass |
| level shifter | slow_bcs | out 0.000 to 2.375 V, delay 3050/1541 ps, hv 2.554 V | pass |
| quadrature sign | slow_bcs | 0 sign errors, q settled 0.660 ns after the start at the latest | pass |
| oscillator | fast_wcs | 7.080 to 8.414 GHz, sign right in bands 0 and 15 | pass |
| device peaks | fast_wcs | Vce 1.572 operating, 1.578 peak; npn13G2v 1.698 operating, 1.790 peak; hv 2.612; lv 1.277; junctions hv 2.612, lv 1.277 V (band 0) | pass |
| divider chain | fast_wcs | 0 ratio errors at 7.2 and 9.2 GHz | pass |
| pump | fast_wcs | UP/DN mismatch -0.46%, largest droop at the window ends 1.9% | pass |
| pump null | fast_wcs | null +4.57 ps at worst, dump -7.5 mV from vctrl in lock | fail |
| iref start-up | fast_wcs | settled 0 ns after the 1 us ramp and 188 ns after pd release, tail probe 70.3 uA | pass |
| detector | fast_wcs | UP minus DN -1.2, 111.5, -113.9 ps at 0, +100, -100 ps | pass |
| level shifter | fast_wcs | out 0.000 to 2.625 V, delay 1372/631 ps, hv 2.809 V | pass |
| quadrature sign | fast_wcs | 0 sign errors, q settled 0.660 ns after the start at the latest | pass |

A row passes when its bench exits cleanly and:
- oscillator: band 15 reaches 7.8 GHz or lower and band 0 reaches 8.2 GHz or higher inside the window, both in the right quadrature sign
- device peaks: the mean Vce of every npn13G2 over a held part of the run is at most 1.6 V, the Vce of every npn13G2v stays at or under 2.2 V, every sg13_hv and sg13_lv VDS and VGD stays under 3.0 and 1.32 V, and every drain and source stays within 3.3 V (sg13_hv, the kit's I/O supply) and 1.6 V (sg13_lv) of its body
- divider chain: the chain divides by 8 within 0.05 at every input frequency and stays still without input (ratio_errors = 0 from the divider bench)
- pump: UP and DN match within 5% and lose at most 10% of their vmid current at the window ends, at every code
- pump null: with the detector, the offset of zero net charge is within 2 ps at 0.35 V, vmid and 0.85 V, at the preset band's code of the crossing's process
- iref start-up: it settles within 2 us of a supply ramp and of pd release, with a live tail current
- detector: UP minus DN is within 10 ps of zero at zero error and within 25% of a 100 ps error of either sign
- level shifter: the output reaches within 10% of both rails, and both delays are under 10 ns with every device under its card's voltage
- quadrature sign: in bands 0, 8 and 15, each started once in the wanted and once in the wrong mode, the oscillator holds its mode and qsign reads low and high for them over the judged window (sign_errors = 0 from the qsign bench)

Earlier runs of the same script, on af53fc7, 859aeb2, bde38d0, dbe0710 and d586643, were made on cells that have changed since. Their findings are kept in the notes below where they still explain a figure.

## What we take from it

- The oscillator covers 7.8 to 8.2 GHz in the right quadrature sign at every crossing. Every sweep of the osc bench is seeded with its own operating point without self-heating as a .nodeset, because on KLU band 0 at fast_hot_low and band 15 at fast_hot_high otherwise stopped at the operating point with an npn13G2 self-heating node at NaN (bde38d0). At slow_bcs some of those operating points now converge only without the bank supply's seed, the second solver setting.
- Every npn13G2 stays at or under 1.572 V of operating Vce and 1.578 V of peak, both at fast_wcs, against the card's 1.6 V. The npn13G2v tails reach at most 1.801 V of operating Vce and 1.953 V of peak at fast_hot_high, against their card's 2.2 V. The sg13_hv drains reach 2.612 V from their body and the sg13_lv 1.277 V, within 3.3 V and 1.6 V.
- The divider chain divides with no ratio error at every crossing. Its operating point at fast_wcs, which failed on bde38d0, 5857f0c and ead93be, comes from iref solved alone first (Design failures, section CML buffers and dividers).
- qsign reads the right sign in every run at every crossing, and settles within 0.69 ns of the start (table below). On 859aeb2, with a coupling ratio of 0.5, band 0 left its wrong-mode start for the wanted mode within about 3 ns at fast_hot_low and fast_hot_high, and the bench counted that run as a sign error. With the coupling ratio of 1 and the 3 mA wrong seed, band 0's wrong mode holds there, at -101 and -102 deg between the tanks, so crossings_qsign has left signoff/pending.
- The pump's UP and DN agree within 0.62% and lose at most 2.1% at the window ends at every crossing. The offset of zero net charge with the detector misses the pump's own aim of 2 ps at every crossing, by up to -5.23 ps at slow_bcs and +4.57 ps at fast_wcs. These figures are exactly those of the run on d8697c7, since neither the pump nor the detector has changed, and they stand in signoff/pending as pump_null.
- iref starts from a supply ramp and from pd release everywhere, and the detector and the level shifters work at every crossing.

## Quadrature sign

The qsign bench starts the oscillator, its divbufs and the transistor qsign in bands 0, 8 and 15, once kicked into the wanted mode and once from a wrong-mode seed (Q kicked with 3 mA a quarter period before I, boost off), each for 10 ns at the crossing's vmid. The mode is read from the tank phases over every ns from 6 to 10 ns, and the settling time is the last time q was away from its level for that mode (under 10% of vdd in the wanted mode, over 90% in the wrong one). The figures are from the crossing run on 9164853.

| crossing | sign errors | settling, ns | phase between the tanks in the wrong mode, deg | runs where q had to move |
|---|---|---|---|---|
| slow_cold | 0 | 0.685 | -90.1 to -90.0 | wrong mode, 0.683 to 0.685 |
| fast_hot_low | 0 | 0.545 | -101.1 to -90.0 | wrong mode, 0.533 to 0.540; wanted mode, 0.538 to 0.545 |
| fast_hot_high | 0 | 0.618 | -102.0 to -90.0 | wanted mode, 0.548 to 0.618; wrong mode, 0.503 to 0.503 |
| slow_bcs | 0 | 0.660 | -90.1 to -90.0 | wrong mode, 0.648 to 0.660 |
| fast_wcs | 0 | 0.660 | -90.1 to -90.0 | wanted mode, 0.618 to 0.660; wrong mode, 0.465 to 0.465 |

q sits at one level or the other at the operating point, before the oscillator starts, so in one mode at a crossing it reads 0 ns. At slow_cold and slow_bcs q starts low and the wrong-mode runs carry the figure. At fast_hot_high and fast_wcs the wanted-mode runs carry it, and at fast_hot_low q moves in both modes, depending on the band.

## Loop model at fast_hot_low

The preset band's Kvco is highest at fast and hot, so the loop model was fitted at fast_hot_low as well, with `SIGNOFF_CORNER=fast_hot_low python3 benches/model/model.py --no-jitter --jobs 2` on the cells of 9164853, with the bench of a126b4a, which seeds its divider and wrong-mode runs as it seeds its sweeps. The figures are the model's, fitted to schematic runs with the extracted bank at the crossing's own vmid (vdd/2, 0.57 V) and preset band (12). The bench took 21.4 CPU minutes, two runs at a time.

| figure | limit | fast_hot_low |
|---|---|---|
| model.crossover_min_mhz | at least 3.5 MHz | 4.706 |
| model.crossover_max_mhz | at most 6.5 MHz | 6.438 |
| model.pm_deg | at least 50 deg | 53.29 (band 0 at 0.35 V, 670.4 MHz/V, code 0) |
| model.lock_us, worst reference | at most 20 us | 13.79 |
| model.locked_us, worst reference | at most 20 us | 17.58 |
| model.wrong_mode_offset_pct | | -15.37 |

Unseeded, the same bench on 9164853 stopped when the divider run's operating point went to NaN. On bde38d0, with a coupling ratio of 0.5, it stopped at its wrong-mode run, because in band 11 the oscillator kicked into the unwanted sequence left it for the wanted one within 2 ns. With the coupling ratio of 1 and the qsign bench's 3 mA wrong seed the wrong mode holds, and the bench runs to the end, so crossings_model has left signoff/pending. The crossover at fast_hot_low reaches 6.438 MHz, 0.06 MHz under its limit, because the pump codes of ICP_CODE_BY_BAND are chosen for the sign-off corners, where this corner's gains would choose lower codes.
