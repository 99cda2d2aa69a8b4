# I/Q matching of the quadrature oscillator

The I/Q phase error at the sampler is the sum of two parts. The first is the tank error: when the I and Q tanks
resonate at slightly different frequencies, the coupled pair settles with a phase offset that grows with Q/m. The
second is the skew of the two outbufs, which is measured after the tanks and is outside the oscillator.

## Cause

The kit's npn13G2 mismatch model draws one area factor per instance with a sigma of 10%, whatever Nx is. The area
factor scales the saturation current and every junction capacitance of the device. An Nx=4 core device therefore
mismatches as much, in per cent of its capacitance, as a single emitter, and it is the largest capacitance on the tank
that is not a MIM cap. The cap_cmim and MOS models, by contrast, follow the area law, so the switched caps, switches
and varactors of the banks turned out to be minor.

We measured the sensitivity with the oscillator deck at tt without mismatch, band 15, vctrl = 0.60 V, raising Nx of the
I-side devices by 10%. These numbers are for the earlier cell, where every device was a single instance.

| change on the I side | I/Q error shift (deg) |
|---|---|
| core pair q1, q2 (Nx=4) | -2.24 |
| core tail q3 (Nx=8) | -1.31 |
| coupling pair into I, q4, q5 (Nx=2) | +0.27 |
| coupling pair into Q, q14, q15 (bases on I) | -0.27 |
| 2 fF from each of ip and in to ground | -1.31 |

With every device drawn on its own, the core pairs and their tails together give about 2.9 deg of I/Q sigma, close to
what the mismatch runs showed. The tail matters nearly as much as the core itself, although it only sets the current.
The band to band spread of the old seed 1 (-3.74, -2.00 and +0.49 deg) came from both parts: the tank error ran from
+1.7 to +3.8 deg and the outbuf part from -5.5 to -3.3 deg.

## Fix

Every bipolar device of the qvco is now built from Nx=1 units in parallel, with the same total Nx, so the currents,
the current density and the tank frequency stay as they were. Each unit draws its own area factor, so the group
sigma falls with the square root of the number of units:

| group | before | after | sigma of the group |
|---|---|---|---|
| core pair devices | 1 x Nx=4 | 4 x Nx=1 | halved |
| core tails | 1 x Nx=8 | 8 x Nx=1 | divided by 2.8 |
| coupling pair devices | 1 x Nx=2 | 2 x Nx=1 | divided by 1.4 |
| coupling tails | 1 x Nx=4 | 4 x Nx=1 | halved |

A finer split would need more total emitter area, which raises the absolute capacitance spread again, or a higher
current density than 1 mA an emitter at the peak.

The bank was left as it is. The fixed 467 fF cap_cmim is now the largest single term of the tank sigma after the cores,
at about 0.5 deg (estimated from its area and the 2 fF row), and it cannot be split to advantage because cap_cmim mismatch only follows total area.

## Results

`benches/iq/iq.py` at tt with the kit's mismatch models, vctrl = 0.60 V. The tank columns are the I/Q error of
(ip - in) against (qp - qn) from the same runs. Note that the seeds draw different values once the instance count
changes, so a seed before and after is not the same sample.

| seed | b15 out | b8 out | b0 out | worst tank |
|---|---|---|---|---|
| 1 | -1.82 | -1.78 | -1.87 | -0.61 |
| 2 | -2.80 | -2.80 | -3.21 | -3.14 |
| 3 | -2.25 | -1.22 | +0.96 | +2.79 |
| 4 | -3.12 | -2.99 | -3.24 | -1.79 |
| 5 | +0.66 | +0.99 | +0.48 | +0.74 |
| 6 | +0.80 | +0.94 | +0.90 | +0.68 |
| 7 | -1.06 | -0.54 | +0.24 | -0.68 |
| 8 | +1.39 | +1.47 | +1.38 | -1.24 |
| 9 | +1.82 | +1.08 | +0.04 | -1.40 |
| 10 | +0.01 | +0.68 | +2.10 | +2.88 |

Eight of ten samples meet 3 deg. Seeds 2 and 4 give 3.21 and 3.24 deg. In seed 2 the error is the tank's own, in seed 4
the outbufs add -1.4 to -2.3 deg to a tank error of -0.8 to -1.8 deg. The outbuf part ranges from -3.5 to +2.6 deg over the
ten samples, which is as large as the tank part, so the 3 deg limit also needs the outbuf pair and tail split in the
same way.

## Tuning after the split

`benches/osc/osc.py` at tt gives the figures below, with the single-instance cell beside them. The frequency moves
by 2 MHz or less. Kvco at vmid reads 1.3% higher in bands 8 and 15, while the slope over the whole window (reach up
plus reach down) changes by 0.2% only.

| figure | single instances | Nx=1 units |
|---|---|---|
| f_low_ghz | 7.3346 | 7.3356 |
| f_high_ghz | 8.7050 | 8.7075 |
| overlap_pct | 168.7 | 168.9 |
| reach_min_mhz | 88.4 | 88.6 |
| Kvco b0, b8, b15 (MHz/V) | 540.1, 417.3, 349.6 | 540.2, 422.6, 354.4 |
| vce_peak_v | 1.689 | 1.689 |
