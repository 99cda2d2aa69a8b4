# CML blocks

The HBT CML blocks run from vcc with rppd loads and tails biased from vbn, npn13G2 but for outbuf's npn13G2v tail, which takes vbn through a low-pass. Every tail has 0.2 V across its
emitter rppd, so the currents scale with 1/R of rppd and the swings (current times an rppd load) hold over the
resistor corners.

## CML level between blocks

Every CML output sits at vcc when high and 0.3 V below vcc when low, so the common mode is vcc - 0.15 V and the
differential swing is 0.6 V peak to peak. outbuf is the exception, with about 0.35 V per side at tt for the sampler.
A CML input must accept this level directly. The dividers and qsign take their clock through an emitter follower,
which puts the clock pair one Vbe lower, and qsign takes its data straight onto the master track pair.

The buffers are AC-coupled to the tanks through cap_cmim and biased from an rppd divider about 0.58 V below vcc,
because the tank nodes sit at vcc and swing up to 0.9 V peak. The conducting side of the pair follows the tank peak
almost fully, so this bias sets the Vce of the pair's off side and of the tail. outbuf puts emitter followers on the
tank and couples them to its pair through 75 fF, so that its bases keep more of the tank's slew and its offset moves
the output crossings less (benches/outbuf, doc/failures.md). Each follower side sinks 0.86 mA at tt, enough to slew
the coupling capacitor and the pair's bases on the falling tank edge, so the followers never cut off.

## Cells

| cell | ports | vcc current (tt) | notes |
|---|---|---|---|
| divbuf | inp inn outp outn vbn vcc gnd | 2.0 mA | about 6.5 fF on each tank node |
| outbuf | inp inn outp outn vbn vcc gnd | 4.9 mA | about 12 fF on each tank node, 60 fF per output |
| cmldiv | inp inn outp outn vbn vcc gnd | 3.5 mA | one cell for the 8 GHz and 4 GHz stages |
| cmldiv_ls | inp inn out vbn vcc vdd gnd | 1.9 mA | out is vdd CMOS, 0.07 mA from vdd |
| qsign | clkp clkn dp dn q vbn vcc vdd gnd | 1.2 mA | q low for the right sign |

The level shift in cmldiv_ls and qsign steers a current into an rppd load, and the drop turns an sg13_hv pmos on.
Its drain current is folded into an sg13_hv nmos diode, which is mirrored onto a vdd node with an sg13_lv pmos
mirror as the pull-up. The only node shared between the two supplies is the diode gate, which stays near 1 V, so no
vcc level reaches a thin-oxide gate.

## Benches

Each script runs the tt, slow and fast corners (or those named on the command line) and prints `name = value`
lines. The vbn leg of the bias convention is built in every deck.

| script | what it runs |
|---|---|
| divider_chain.py | tank-like sine (0.4 V peak, 5 Ohm) into divbuf, cmldiv, cmldiv, cmldiv_ls and tspc_div4 at 7.2, 8.0 and 8.8 GHz, with the qsign clock input on divbuf |
| outbuf_edges.py | outbuf at 8 GHz into 70 fF per side (sampler and wire), edges and swing |
| qsign_levels.py | divbuf I and Q into qsign at 8 GHz with Q lagging and then leading, q level and ripple |
| input_cap.py | capacitance each buffer puts on a tank node, small-signal and at 0.4 and 0.9 V of swing |
| cmldiv_range.py | cmldiv input range around 8 GHz with a 0.3 V CML sine through 150 Ohm |
| device_peaks.py | every block at 8.8 GHz and 0.9 V of tank swing, peak npn13G2 and npn13G2v Vce and Vbc and peak MOS voltages (fast only by default) |

## Results (schematic)

The outbuf, input capacitance and peak rows come from outbuf_edges.py, input_cap.py and device_peaks.py on the cells of f954faf. The other rows are from earlier runs of their scripts.

| figure | tt | slow | fast |
|---|---|---|---|
| chain ratio at 7.2, 8.0 and 8.8 GHz | 8 | 8 | 8 |
| chain output with no tank signal (GHz) | 0 | 0 | 0 |
| cmldiv_ls out, 20-80% rise and fall (ps) | 47, 42 | 57, 52 | 44, 38 |
| outbuf rise and fall, 20-80% (ps) | 18.4, 13.1 | 19.6, 15.8 | 20.2, 11.4 |
| outbuf swing per side (V) | 0.40 | 0.47 | 0.33 |
| qsign q with Q lagging and leading (V) | 0, 1.20 | 0, 1.14 | 0, 1.26 |
| divbuf and outbuf input capacitance at 0.4 V (fF) | 7.0, 17.5 | 8.2, 22.9 | 5.9, 13.4 |
| cmldiv input range with a sine (GHz) | 3 to 30 | 2 to 26 | 2 to 30 |
| peak npn13G2 Vce at 0.9 V of tank swing (V) | | | 1.58 |
| peak sg13_hv and sg13_lv VDS (V) | | | 2.10, 1.29 |

The range sweep stops at 30 GHz. Its low end is set by slow sine edges, which leave both latches partly transparent
and let the loop toggle at its own frequency. The second divider is driven by the sharp edges of the first, and the
chain divides at 3.6 GHz on that stage at every corner. A run of divider_chain.py with the tank swing cut to
0.15 V peak also divided correctly at slow and fast.

With no clock a master-slave divider free-runs, and this one did so at 15 to 20 GHz. That would send a count down the
chain while the oscillator is off, and the band search would read a dead oscillator as too fast. cmldiv therefore
holds its clkn follower 80 mV low through a small rppd, which stops the divider without an input and costs nothing
visible at 7.2 to 8.8 GHz.

## Output buffer's followers

The buffer bench (`make outbuf-skew`, benches/outbuf/outbuf.py) drives the I and Q outbufs from two tank models a quarter period apart at 8 GHz, 0.24 V peak a side, without mismatch at each corner, and with seeds 1 to 20 of the kit's mismatch at tt. It was run on commit 502338b with each cell, schematic: the 150 fF cell with 3.6 kOhm sinks that the followers cut off with on the falling tank edge, and the 75 fF cell with 2 kOhm sinks that replaced it. The bench fails a corner where a follower's least collector current falls under a tenth of its mean. The skew columns are the nominal run's I-to-Q skew of the output crossings.

| corner | cell | skew rising, falling (ps) | least, mean follower current (uA) | least over mean | rise, fall 20-80% (ps) | swing per side (V) | buffer current (mA) |
|---|---|---|---|---|---|---|---|
| tt | 150 fF, 3.6 kOhm | -0.0067, +0.0064 | 0.8, 81.8 | 0.009 | 18.86, 14.82 | 0.388 | 4.957 |
| tt | 75 fF, 2 kOhm | -0.0013, +0.0008 | 41.6, 142.7 | 0.291 | 20.55, 15.49 | 0.352 | 4.928 |
| slow | 150 fF, 3.6 kOhm | -0.0088, +0.0085 | -0.8, 72.5 | -0.011 | 21.82, 18.68 | 0.451 | 5.406 |
| slow | 75 fF, 2 kOhm | -0.0016, +0.0013 | 24.6, 125.1 | 0.197 | 23.63, 19.03 | 0.427 | 5.250 |
| fast | 150 fF, 3.6 kOhm | -0.0038, +0.0034 | 3.1, 94.0 | 0.033 | 16.84, 12.07 | 0.316 | 4.617 |
| fast | 75 fF, 2 kOhm | -0.0007, +0.0002 | 69.9, 165.7 | 0.422 | 17.98, 12.94 | 0.285 | 4.798 |
| slow_cold | 150 fF, 3.6 kOhm | -0.0131, +0.0129 | -1.6, 67.4 | -0.023 | 19.65, 13.83 | 0.307 | 3.695 |
| slow_cold | 75 fF, 2 kOhm | -0.0022, +0.0018 | 17.0, 116.7 | 0.146 | 22.93, 14.40 | 0.285 | 3.729 |
| fast_hot_low | 150 fF, 3.6 kOhm | -0.0037, +0.0032 | 2.8, 88.1 | 0.031 | 19.84, 17.03 | 0.488 | 6.561 |
| fast_hot_low | 75 fF, 2 kOhm | -0.0008, +0.0004 | 57.9, 153.5 | 0.377 | 21.12, 18.25 | 0.448 | 6.427 |
| fast_hot_high | 150 fF, 3.6 kOhm | -0.0033, +0.0028 | 4.7, 100.2 | 0.047 | 19.46, 16.67 | 0.508 | 6.941 |
| fast_hot_high | 75 fF, 2 kOhm | -0.0009, +0.0004 | 78.0, 175.7 | 0.444 | 20.92, 18.12 | 0.456 | 6.794 |

Over the 20 mismatch seeds at tt, the I-to-Q skew of the output crossings reads:

- 150 fF, 3.6 kOhm: rising 0.310 deg rms, worst -0.729; falling 0.351 deg rms, worst +0.599
- 75 fF, 2 kOhm: rising 0.332 deg rms, worst -0.699; falling 0.412 deg rms, worst +1.451
