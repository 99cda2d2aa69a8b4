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

These come from runs of `benches/crossings.py` on four commits:

- af53fc7: `python3 benches/crossings.py --crossings C` for each crossing side by side, on the cells and benches of commit af53fc7 with the schematic bank. Their summary files name commit c19c53c with local changes, because a README commit and the osc bench's move to KLU landed while they ran. Every oscillator run had started before that and ran on Sparse.
- 859aeb2: `python3 benches/crossings.py --crossings C --blocks qsign` for each crossing, three side by side, on commit 859aeb2 with the extracted bank. The qsign bench ran one ngspice process at a time there.
- bde38d0: `python3 benches/crossings.py --crossings C --blocks oscillator` at slow_cold, fast_hot_low and fast_hot_high, and `--blocks "divider chain"` at fast_wcs, on commit bde38d0 with local changes, with the extracted bank. The osc bench ran on KLU, with every sweep seeded from its own operating point without self-heating. These rows have since been run again.
- dbe0710: `python3 benches/crossings.py --blocks oscillator` and then `--blocks "divider chain"`, at all five crossings, on commit dbe0710 with the extracted bank, after the qvco tails and outbuf's tail became npn13G2v and the outbuf and divbuf pairs took their bias from a divider. The divider chain's summary names dbe0710 with local changes, which were to this document and doc/failures.md only.

| block | crossing | figure | result | run |
|---|---|---|---|---|
| oscillator | slow_cold | 7.114 to 8.515 GHz, sign right in bands 0 and 15 | pass | dbe0710 |
| device peaks | slow_cold | Vce 1.499 operating, 1.557 peak; npn13G2v 1.432 operating, 1.508 peak; hv 2.540; lv 1.141 V (band 0) | pass | dbe0710 |
| divider chain | slow_cold | 0 ratio errors at 7.2 and 9.2 GHz | pass | dbe0710 |
| pump | slow_cold | UP/DN mismatch 2.63%, largest droop at the window ends 2.3% | pass | af53fc7 |
| iref start-up | slow_cold | settled 0 ns after the 1 us ramp and 220 ns after pd release, tail probe 70.5 uA | pass | af53fc7 |
| detector | slow_cold | UP minus DN -2.1, 118.5, -120.6 ps at 0, +100, -100 ps | pass | af53fc7 |
| level shifter | slow_cold | out 0.000 to 2.375 V, delay 2261/1206 ps, hv 2.533 V | pass | af53fc7 |
| quadrature sign | slow_cold | 0 sign errors, q settled 0.685 ns after the start at the latest | pass | 859aeb2 |
| oscillator | fast_hot_low | 7.667 to 8.914 GHz, sign right in bands 0 and 15 | pass | dbe0710 |
| device peaks | fast_hot_low | Vce 1.223 operating, 1.304 peak; npn13G2v 1.556 operating, 1.681 peak; hv 2.656; lv 1.158 V (band 0) | pass | dbe0710 |
| divider chain | fast_hot_low | 0 ratio errors at 7.2 and 9.2 GHz | pass | dbe0710 |
| pump | fast_hot_low | UP/DN mismatch -6.43%, largest droop at the window ends 3.5% | fail | af53fc7 |
| iref start-up | fast_hot_low | settled 0 ns after the 1 us ramp and 87 ns after pd release, tail probe 146.8 uA | pass | af53fc7 |
| detector | fast_hot_low | UP minus DN -0.8, 116.1, -117.3 ps at 0, +100, -100 ps | pass | af53fc7 |
| level shifter | fast_hot_low | out 0.000 to 2.375 V, delay 2262/1004 ps, hv 2.574 V | pass | af53fc7 |
| quadrature sign | fast_hot_low | 1 sign errors, q settled 0.625 ns after the start at the latest | fail | 859aeb2 |
| oscillator | fast_hot_high | 7.626 to 8.839 GHz, sign right in bands 0 and 15 | pass | dbe0710 |
| device peaks | fast_hot_high | Vce 1.491 operating, 1.513 peak; npn13G2v 1.802 operating, 1.933 peak; hv 2.912; lv 1.281 V (band 0) | pass | dbe0710 |
| divider chain | fast_hot_high | 0 ratio errors at 7.2 and 9.2 GHz | pass | dbe0710 |
| pump | fast_hot_high | UP/DN mismatch -6.22%, largest droop at the window ends 3.5% | fail | af53fc7 |
| iref start-up | fast_hot_high | settled 0 ns after the 1 us ramp and 80 ns after pd release, tail probe 147.4 uA | pass | af53fc7 |
| detector | fast_hot_high | UP minus DN -0.7, 113.7, -115.4 ps at 0, +100, -100 ps | pass | af53fc7 |
| level shifter | fast_hot_high | out 0.000 to 2.625 V, delay 1964/851 ps, hv 2.851 V | pass | af53fc7 |
| quadrature sign | fast_hot_high | 1 sign errors, q settled 0.668 ns after the start at the latest | fail | 859aeb2 |
| oscillator | slow_bcs | 7.703 to 8.978 GHz, sign right in bands 0 and 15 | pass | dbe0710 |
| device peaks | slow_bcs | Vce 1.212 operating, 1.428 peak; npn13G2v 1.531 operating, 1.651 peak; hv 2.639; lv 1.150 V (band 0) | pass | dbe0710 |
| divider chain | slow_bcs | 0 ratio errors at 7.2 and 9.2 GHz | pass | dbe0710 |
| pump | slow_bcs | UP/DN mismatch 5.36%, largest droop at the window ends 3.4% | fail | af53fc7 |
| iref start-up | slow_bcs | settled 0 ns after the 1 us ramp and 99 ns after pd release, tail probe 146.1 uA | pass | af53fc7 |
| detector | slow_bcs | UP minus DN -1.3, 119.6, -121.2 ps at 0, +100, -100 ps | pass | af53fc7 |
| level shifter | slow_bcs | out 0.000 to 2.375 V, delay 3050/1541 ps, hv 2.554 V | pass | af53fc7 |
| quadrature sign | slow_bcs | 0 sign errors, q settled 0.650 ns after the start at the latest | pass | 859aeb2 |
| oscillator | fast_wcs | 7.053 to 8.431 GHz, sign right in bands 0 and 15 | pass | dbe0710 |
| device peaks | fast_wcs | Vce 1.573 operating, 1.579 peak; npn13G2v 1.702 operating, 1.776 peak; hv 2.790; lv 1.267 V (band 0) | pass | dbe0710 |
| divider chain | fast_wcs | 0 ratio errors at 7.2 and 9.2 GHz | pass | dbe0710 |
| pump | fast_wcs | UP/DN mismatch -2.21%, largest droop at the window ends 1.9% | pass | af53fc7 |
| iref start-up | fast_wcs | settled 0 ns after the 1 us ramp and 188 ns after pd release, tail probe 70.3 uA | pass | af53fc7 |
| detector | fast_wcs | UP minus DN -1.2, 111.5, -113.9 ps at 0, +100, -100 ps | pass | af53fc7 |
| level shifter | fast_wcs | out 0.000 to 2.625 V, delay 1372/631 ps, hv 2.809 V | pass | af53fc7 |
| quadrature sign | fast_wcs | 0 sign errors, q settled 0.695 ns after the start at the latest | pass | 859aeb2 |

A row passes when its bench exits cleanly and:
- oscillator: band 15 reaches 7.8 GHz or lower and band 0 reaches 8.2 GHz or higher inside the window, both in the right quadrature sign
- device peaks: the mean Vce of every npn13G2 over a held part of the run is at most 1.6 V, the Vce of every npn13G2v stays at or under 2.2 V, and every sg13_hv and sg13_lv VDS and VGD stays under 3.0 and 1.32 V
- divider chain: the chain divides by 8 within 0.05 at every input frequency and stays still without input (ratio_errors = 0 from the divider bench)
- pump: UP and DN match within 5% and lose at most 10% of their vmid current at the window ends, at every code
- pump null: with the detector, the offset of zero net charge is within 2 ps at 0.35 V, vmid and 0.85 V, at the preset band's code of the crossing's process
- iref start-up: it settles within 2 us of a supply ramp and of pd release, with a live tail current
- detector: UP minus DN is within 10 ps of zero at zero error and within 25% of a 100 ps error of either sign
- level shifter: the output reaches within 10% of both rails, and both delays are under 10 ns with every device under its card's voltage
- quadrature sign: in bands 0, 8 and 15, each started once in the wanted and once in the wrong mode, the oscillator holds its mode and qsign reads low and high for them over the judged window (sign_errors = 0 from the qsign bench)

## What we take from it

- The oscillator covers 7.8 to 8.2 GHz in the right quadrature sign at every crossing. On KLU, band 0 at fast_hot_low and band 15 at fast_hot_high stopped at the operating point, because Newton's first steps drove an npn13G2's self-heating node to NaN. Every sweep of the osc bench is now seeded with its own operating point without self-heating as a .nodeset, which holds the nets for Newton's first pass only, and with it all 32 sweeps at fast_hot_low start (model run below).
- The seed leaves the figures at the sign-off corners exactly as CI on 25883d2 read them, because the run still starts from the operating point with self-heating. `signoff sim signoff/herqua.toml osc --corner C` on bde38d0 with local changes read 7.345 to 8.715 GHz, 7.110 to 8.392 GHz and 7.617 to 9.015 GHz, 142.5, 125.5 and 163.8% of overlap, and a Vce peak of 1.650, 1.755 and 1.765 V at tt, slow and fast. The bench took 8.36, 8.71 and 10.1 CPU minutes there, of which the 32 operating points take about 1. An .ic start from the same state, as in the divider and iq benches, read the Vce peak up to 10 mV higher, because the sweeps had not forgotten the cool nets after 5 ns.
- The divider chain divides with no ratio error at every crossing on dbe0710. On bde38d0, 5857f0c and ead93be its operating point without self-heating did not converge at fast_wcs (gmin and source stepping failed), and from d3c6e05 on it converged only on the second solver setting. The cause was the solver's route through iref's start-up, and the bench now solves iref alone first and seeds the whole deck with it (doc/failures.md, CML buffers and dividers). With that, the divider bench gives 0 ratio errors at 7.2 and 9.2 GHz at all five crossings, each on the first solver setting (divider.py by hand on d586643, schematic cells). The rest of the crossings were not rerun on d586643.
- qsign reads the right sign in every run that the bench can judge, and settles within 0.70 ns of the start at every crossing (table below). At fast_hot_low and fast_hot_high the band 0 run seeded in the wrong mode does not stay there: the I/Q phase turns through 180 deg between about 1 and 3 ns and the oscillator runs in the wanted mode after that. q is high while the wrong mode lasts and low from 2.9 and 2.5 ns, as it should be for the mode the oscillator is in, but the bench cannot judge a run that leaves its seeded mode and counts it as a sign error, so those two crossings read 1.
- iref starts from a supply ramp and from pd release everywhere, and the detector and the level shifters work at every crossing.
- On bde38d0 a qvco coupling tail (xq16a) averaged 1.690 V of Vce at fast_hot_high and a core tail (xq3a) 1.637 V at fast_wcs, both npn13G2 and over the card's 1.6 V. With npn13G2v tails every npn13G2 stays at or under 1.573 V of operating Vce and 1.579 V of peak, both on iref's buffer xqf at fast_wcs. The tails reach at most 1.802 V of operating Vce (xq16a) and 1.933 V of peak (xq6a), at fast_hot_high, against the npn13G2v card's 2.2 V.
- The pump's UP and DN currents differed by 5.4 to 6.4% at vctrl 0.85 V at fast_hot_low, fast_hot_high and slow_bcs in the table above (af53fc7). With replica bias they agree within 0.62% at every code and level at all five crossings (benches/pump/static.py on d8697c7, by hand), and the crossing rule's 5% is met. The pump null block, new since this run, reads the offset of zero net charge with the detector at -2.45 to +2.16 ps at slow_cold, -3.44 to +1.68 ps at fast_hot_low, -1.60 to +4.17 ps at fast_hot_high, -5.23 to -4.56 ps at slow_bcs and +2.67 to +4.57 ps at fast_wcs (benches/pump/null.py on d8697c7, by hand), against its aim of 2 ps, so it stands in signoff/pending as pump_null.
- Against the earlier run on commit 58eee13, iref's Vbe transistor sits at 1.50 V of Vce at slow_cold, under the card (1.89 V before its collector rppd), and the divider, which found no operating point at three crossings, divides at four of five.

## Quadrature sign

The qsign bench starts the oscillator, its divbufs and the transistor qsign in bands 0, 8 and 15, once kicked into the wanted mode and once from a wrong-mode seed (Q kicked with 3 mA a quarter period before I, boost off), each for 10 ns at the crossing's vmid. The mode is read from the tank phases over every ns from 6 to 10 ns, and the settling time is the last time q was away from its level for that mode (under 10% of vdd in the wanted mode, over 90% in the wrong one). The figures are from the crossing runs on 859aeb2 (schematic with the extracted bank).

| crossing | sign errors | settling, ns | runs where q had to move |
|---|---|---|---|
| slow_cold | 0 | 0.685 | wrong mode, 0.683 to 0.685 |
| fast_hot_low | 1 | 0.625 | wanted mode 0.558 to 0.625, wrong mode 0.540 |
| fast_hot_high | 1 | 0.668 | wanted mode 0.630 to 0.668, wrong mode 0.503 |
| slow_bcs | 0 | 0.650 | wrong mode, 0.648 to 0.650 |
| fast_wcs | 0 | 0.695 | wanted mode 0.660 to 0.695, wrong mode 0.463 |

q sits at one level or the other at the operating point, before the oscillator starts, so in one mode at a crossing it reads 0 ns. At slow_cold and slow_bcs q starts low and the wrong-mode runs carry the figure, and at fast_wcs it starts high. The fast_hot_low and fast_hot_high settling times leave out the band 0 wrong-mode run, which was not judged. With the fold before its diode loads (cells of e276f15) the bench's first form, with a 12 ns run judged from 8 ns, read q low only 9.07 to 9.16 ns after the start at slow_cold, and 3 sign errors.

## Loop model at fast_hot_low

The preset band's Kvco is highest at fast and hot, so the loop model was fitted at fast_hot_low as well. The figures are the model's, fitted to schematic runs with the extracted bank on commit bde38d0 with local changes, at the corner's own vmid (vdd/2, 0.57 V) and preset band (11).

| figure | limit | fast_hot_low |
|---|---|---|
| model.crossover_min_mhz | at least 3.5 MHz | 4.957 |
| model.crossover_max_mhz | at most 6.5 MHz | 6.109 |
| model.pm_deg | at least 50 deg | 53.95 (band 0 at 0.35 V, 586.0 MHz/V) |

`SIGNOFF_CORNER=fast_hot_low python3 benches/model/model.py --no-jitter --jobs 2` stopped before the fit with "the wrong-mode start settled at 89.8 deg, not in the wrong mode". In band 11 the oscillator, kicked into the unwanted sequence, left it for the wanted one within 2 ns, so there is no wrong mode whose offset could be measured. The figures above come from the same bench's measure_parameters and figures, called from a short script outside the tree with SIGNOFF_CORNER=fast_hot_low and wrong_mode=False, which leaves out only that run (13.7 CPU minutes, two runs at a time). The wrong-mode offset does not enter the crossover or the phase margin.
