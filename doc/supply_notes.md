# Bank supply and vcc pushing

Both banks take their supply pin from one new cell, banksupply, placed between vcc and the banks in cells/pll.sp. It holds the pins at 0.82 vcc, taken from a reference that is filtered at 40 kHz, so the six varactor gate taps still follow vcc at DC, as they did from the ladder on vcc, but no longer follow ripple above the loop's bandwidth. The ladder's top resistor in the drawn bank was shortened from 5.82 to 1.17 um to suit the lower pin voltage, so the taps keep their voltages.

All figures below are ngspice runs of the schematic cells with the extracted bank. Commits are those of branch `supply`.

## Design

| port | direction | meaning |
|---|---|---|
| out | output | the banks' supply pins, 0.82 vcc, about 420 uA |
| vbn | input | bias line from iref, for the error amplifier's tail |
| pd | input | power-down at vcc level (pd_h), holds the pass device off |
| vcc, gnd | supply | |

- The reference is 0.7 vcc from a 1.9 MOhm rppd divider with 10 pF of gate capacitance (40 kHz). It stays on in power-down, and while pd is high a divider of the same ratio and 20 times less resistance holds it, so it is settled when pd is released after a supply ramp.
- An NMOS pair with a PMOS mirror, on a 56 uA npn13G2 tail from vbn, drives a 300/0.5 um hv PMOS pass device with 250 Ohm in its source. out is fed back through a 0.8537 divider.
- The pass gate returns to vcc through 11 kOhm and 12 pF. Above the crossover the gate follows vcc and the pass device is a current source, and the 11 kOhm puts a zero at 1.2 MHz ahead of the output pole.
- out carries 134 pF (100 pF of MOS gate with 34 pF of MIM over it). The tanks' common mode rides on vcc and drives up to 0.45 mA/V into the ladders through the varactor gates' coupling capacitors, and the pins must stay under 100 Ohm at 20 MHz or that current moves every tap.
- One cell feeds both banks, so its offset and noise reach the I and Q tanks alike and add no I/Q error.

## Pushing in the preset band

The osc bench now measures vcc pushing in the band nearest 8.0 GHz at vmid before it sweeps the bands (`--pushing no` skips it, `--bands none` runs it alone). Static pushing is the central difference of two runs at vcc plus and minus 25 mV, each from its own operating point. The ripple figure comes from a run with 10 mV at 20 MHz on vcc, whose frequency, read from every zero crossing of I and Q, is fitted with a sine, a cosine, an offset and a drift over one ripple period. The sideband is the narrowband FM estimate 20 log(deviation / 2 fm). Each run is repeated with the banks' feed (before, the banks' pins, now banksupply's supply input) on a steady source of its own. That run is the cores' share, and the complex difference from the full run is the taps' share. banksupply's bias from vbn still sees the ripple in that run, so its small effect is counted with the cores.

Before is `SIGNOFF_CORNER=<corner> python3 benches/osc/osc.py --bands none --jobs 1` on 2c8d402, whose cells are those of the main line. After is `signoff sim signoff/herqua.toml osc --corner tt` and `SIGNOFF_CORNER=slow python3 benches/osc/osc.py --jobs 1` on 874724c, and `signoff sim signoff/herqua.toml osc --corner fast` on 4b34f2e. The cell of 874724c lacks only the reference's precharge, which is off while pd is low.

| figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| preset band | 7 | 7 | 3 | 3 | 11 | 11 |
| frequency at vmid, GHz | 8.01406 | 8.01158 | 8.01792 | 8.01215 | 8.01768 | 8.01840 |
| static pushing, all, MHz/V | -212.6 | -212.8 | -227.1 | -226.9 | -193.2 | -194.7 |
| static pushing, cores' share, MHz/V | -17.17 | -17.11 | -34.27 | -34.09 | -10.59 | -10.59 |
| static pushing, taps' share, MHz/V | -195.4 | -195.7 | -192.8 | -192.8 | -182.6 | -184.1 |
| pushing at 20 MHz, all, MHz/V | 178.9 | 180.8 | 192.9 | 196.8 | 159.8 | 164.7 |
| pushing at 20 MHz, cores' share, MHz/V | 187.8 | 180.3 | 203.2 | 196.3 | 169.3 | 163.2 |
| pushing at 20 MHz, taps' share, MHz/V | 44.64 | 0.611 | 36.58 | 0.593 | 49.17 | 1.496 |
| deviation for 10 mV at 20 MHz, MHz | 1.789 | 1.808 | 1.929 | 1.968 | 1.598 | 1.647 |
| sideband for 10 mV at 20 MHz, dBc | -26.99 | -26.90 | -26.33 | -26.16 | -27.97 | -27.71 |

The taps' share at 20 MHz falls by 37.3, 35.8 and 30.3 dB at tt, slow and fast. Static pushing is unchanged, as intended, because banksupply follows vcc at DC and the loop corrects anything inside its bandwidth.

The sideband does not fall. At 20 MHz the cores' share is 160 to 200 MHz/V, against 11 to 34 MHz/V static, and it was already most of the total before. With the banks' pins held steady the varactor gates still carry 0.45 to 0.49 V of ripple per volt of vcc at 20 MHz (0.059 at 1 MHz at tt), because each gate is coupled to its tank node through 500 fF and the tanks' common mode is vcc through the coils' centre taps (gate_ripple_steady figures of the banksupply bench). So at 20 MHz the varactors are pushed through the tanks, not the taps, and a filtered tap supply cannot remove it. A stiffer gate at 20 MHz means larger tap capacitors or lower gate feeds, and the 3 kOhm feeds already cost tank Q. The sideband stays an open item.

## banksupply bench

`SIGNOFF_CORNER=<corner> python3 benches/banksupply/banksupply.py [--temp T]` on ee46170, with iref biasing the cell and ten 4.5 mA tails on vbn, both extracted banks with their coils as the load, band 8 and vctrl at vmid. It is listed in signoff/herqua.toml as bench banksupply, without rows of its own.

- The loop gain is read by breaking the feedback at the error amplifier's gate (1 GH for DC, AC through 1 F).
- Tap rejection is the ripple that reaches the twelve gates of the I bank through the pins, with banksupply against today's feed (pins following 0.82 vcc exactly), each less the response with the pins on a steady source, in dB. The worst from 1 to 50 MHz is given.
- Start from pd is the time from pd release until out stays within 1% of its final value. Start from a ramp is the same after a 1 us vcc ramp with pd held high for 2 us after it, as the sequencer holds it through reset.
- Power is the cell's own draw from vcc, its supply current less the banks' current, times vcc. Before, the ladders drew the same current from vcc directly.

| run | out, V | out less 0.82 vcc, mV | crossover, MHz | phase margin, deg | loop gain at 1 kHz, dB | tap rejection, worst from 1 to 50 MHz, dB | tap rejection at 20 MHz, dB | start from pd, us | start from a ramp, us | power, uW |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.049 | -0.54 | 5.72 | 74.4 | 58.6 | -23.1 | -24.5 | 0.50 | 0.50 | 157.6 |
| slow | 1.947 | -0.32 | 4.80 | 73.5 | 57.1 | -22.7 | -24.7 | 0.51 | 0.51 | 174.2 |
| fast | 2.152 | -0.60 | 6.24 | 75.3 | 59.4 | -23.5 | -24.4 | 0.51 | 0.51 | 146.8 |
| slow_cold | 1.946 | -0.76 | 5.23 | 74.1 | 58.8 | -22.9 | -24.7 | 0.60 | 0.60 | 108.4 |
| fast_hot_low | 1.947 | 0.09 | 5.60 | 74.6 | 56.7 | -23.1 | -24.4 | 0.44 | 0.44 | 212.9 |
| fast_hot_high | 2.152 | -0.09 | 5.83 | 74.7 | 57.6 | -23.2 | -24.4 | 0.44 | 0.44 | 238.1 |
| slow_bcs | 1.947 | -0.17 | 5.49 | 74.1 | 56.1 | -22.7 | -24.1 | 0.44 | 0.44 | 212.8 |
| fast_wcs | 2.151 | -0.70 | 5.47 | 74.5 | 60.1 | -23.4 | -24.9 | 0.61 | 0.61 | 120.7 |
| tt at -40 C | 2.049 | -0.69 | 5.71 | 74.6 | 59.1 | -23.1 | -24.5 | 0.56 | 0.56 | 125.8 |
| tt at 125 C | 2.049 | -0.24 | 5.30 | 74.1 | 57.4 | -22.9 | -24.5 | 0.48 | 0.48 | 203.5 |

The worst tap rejection above 1 MHz is 22.7 dB, at 10 MHz at slow and slow_bcs, where the loop has run out and the output capacitance carries the tanks' common-mode current alone. From 1 to 2 MHz it is 27 to 38 dB. At 100 kHz it is only 8 to 10 dB, which the loop's gain below its 5 MHz bandwidth removes.

The cell draws 0.158 mW at tt, against the 0.3 mW allowed. The oscillator deck's banks with banksupply draw 1.099 mW (`SIGNOFF_CORNER=tt python3 benches/power/power.py` on 18c3b07), against 0.94 mW for the banks alone in the datasheet. The whole transistor loop at tt draws 102.48 mW against 110 mW (`signoff sim signoff/herqua.toml loop --corner tt` on 18c3b07).

## Taps and tuning

The taps keep their voltages within 3 mV at tt, slow and every crossing, and within 9.4 mV at fast, where the short top resistor's end resistance moves the ratio (tap6 at 2.0124 V before and 2.0030 V after). These come from operating points of the two extracted banks with their coils and iref, once with the 5.82 um top resistor on vcc and once with 1.17 um on banksupply, in hand decks outside the project.

The off switches' drains are now pulled to 0.82 vcc instead of vcc, so their junction capacitance rises a little and the preset band's frequency at vmid moves by -2.48, -5.77 and +0.72 MHz at tt, slow and fast (table above). The range rows still hold with the whole osc bench on the same runs as the pushing figures after:

| row | tt | slow | fast |
|---|---|---|---|
| range_low, GHz (at most 7.8) | 7.3872 | 7.16589 | 7.65469 |
| range_high, GHz (at least 8.2) | 8.70259 | 8.36485 | 9.02309 |
| band_overlap, % (at least 20) | 163.5 | 150.8 | 185.2 |
| least reach from vmid, MHz (plan 75) | | 74.43 (band 15) | 86.74 |
| local Kvco spread between 7.8 and 8.2 GHz | | 1.102 | 1.113 |

The datasheet's figures from CI on 33d341a read 7.387, 7.166 and 7.653 GHz, 8.709, 8.373 and 9.027 GHz, and 161.4, 149.5 and 182.2%. The least reach at slow was already 74.5 MHz in band 15 before. The bank's own row, bank_span, reads 2.187 at slow (the worst) and 2.681 at fast with the new ladder fed from banksupply, against 2.177 and 2.647 in the datasheet (`signoff run signoff/bank.toml` on ee46170, which also passed DRC, LVS and its fault).

## What was not run

- The whole transistor loop ran once at tt with banksupply (`signoff sim signoff/herqua.toml loop --corner tt` on 18c3b07). It locked to 2.577 ps with no wrong count or correction, but step_agreement read 26.91% against its 20%. The cause was the pump's block run, not banksupply: it started from a supply ramp with hold low, so the replica bias had not settled when the currents were read and the model took DN 9% below UP (doc/failures.md, Pump). The banks' capacitance at vctrl was 1.063 pF at vmid as before and the preset band's Kvco 444.7 MHz/V.
- The model bench, iq, spur, qsign and divider were not rerun with banksupply, so the phase margin, spur and I/Q rows of the datasheet come from the cells before it.
- banksupply has no mismatch run. Its input pair is 80/2 um, and an offset moves out, and every tap with it, by 1.17 times the offset.
- Its area is not drawn. The project's estimate (`python3 benches/area/estimate.py`) gives 206878 um2, because it counts the stacked MIM capacitor apart from the MOS capacitor under it and the 3.7 mm of rppd in the dividers at the bank's ratio of drawn to device area. Drawn, the output capacitance would take about 23000 um2, and high-resistance poly would shorten the dividers.
