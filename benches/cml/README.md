# CML blocks

The HBT CML blocks run from vcc with rppd loads and tails biased from vbn, npn13G2 but for outbuf's npn13G2v tail, which takes vbn through a low-pass. Every tail has 0.2 V across its
emitter rppd, so the currents scale with 1/R of rppd and the swings (current times an rppd load) hold over the
resistor corners.

## CML level between blocks

Every CML output sits at vcc when high and 0.3 V below vcc when low, so the common mode is vcc - 0.15 V and the
differential swing is 0.6 V peak to peak. outbuf is the exception, with 0.4 V per side for the sampler.
A CML input must accept this level directly. The dividers and qsign take their clock through an emitter follower,
which puts the clock pair one Vbe lower, and qsign takes its data straight onto the master track pair.

The buffers are AC-coupled to the tanks through cap_cmim and biased from an rppd divider about 0.58 V below vcc,
because the tank nodes sit at vcc and swing up to 0.9 V peak. The conducting side of the pair follows the tank peak
almost fully, so this bias sets the Vce of the pair's off side and of the tail. outbuf puts emitter followers on the
tank and couples them to its pair through 150 fF, so that its bases keep more of the tank's slew and its offset moves
the output crossings less (benches/outbuf, doc/failures.md).

## Cells

| cell | ports | vcc current (tt) | notes |
|---|---|---|---|
| divbuf | inp inn outp outn vbn vcc gnd | 2.0 mA | about 6.5 fF on each tank node |
| outbuf | inp inn outp outn vbn vcc gnd | 5.0 mA | about 13 fF on each tank node, 60 fF per output |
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
