# Herqua

Herqua is quadrature clock IP for a two-channel I/Q sampling ADC on IHP SG13G2. An integer-N charge-pump PLL multiplies a 243.75 to 256.25 MHz reference by 32 and delivers 7.8 to 8.2 GHz I and Q clocks to the converter's track-and-hold drivers. The quadrature comes straight from the oscillator, which is two cross-coupled npn13G2 LC cores coupled through HBT pairs, each core tuned by a four-bit cap_cmim bank and MOS varactors. The loop crosses over near 5 MHz. The oscillator, the CML dividers and the buffers run from vcc (2.5 V), and the pump, detector and TSPC dividers from vdd (1.2 V).

Every analog block is a hand-written SPICE subcircuit in `cells/`, and `cells/pll.sp` wires them into the top level. The control logic, the phase-domain model and the bank layout are not built yet (see [Open items](#open-items)).

## Block diagram

```
ref ──┬─► pfd ──► cp + opamp ──► lpf ──► vctrl ──► bank I, bank Q ──► qvco ──┬─► outbuf I, Q ──► ADC (60 fF per side)
      │    ▲                                                                  │
      │    └── div ◄── tspc_div4 ◄── cmldiv_ls ◄── cmldiv ◄── cmldiv ◄── divbuf I
      │                                                                       │
      └─► tspc_div2 ──► clk (logic)                 divbuf Q ──► qsign ◄── divbuf I
                         div ──► tspc_div2 ──► fb_half (logic)
iref ──► vbn (every CML tail), ibcp (pump)      lsup ×7 ──► band[3:0], osc_en, boost, pd at vcc levels
```

## Results

Every figure is from a schematic ngspice run, since no block is drawn yet. Unless another run is named, it comes from `signoff run signoff/herqua.toml` in CI on a clean clone of commit 37f8235 (8 cores), where the spur bench had not yet been given its full cell list. The spur figures come from `signoff sim signoff/herqua.toml spur --corner X` after that was mended. Rows that are not met stand in `signoff/pending`.

| row | figure | limit | tt | slow | fast |
|---|---|---|---|---|---|
| range_low | osc.f_low_ghz | at most 7.8 GHz | 7.335 | 7.061 | 7.649 |
| range_high | osc.f_high_ghz | at least 8.2 GHz | 8.707 | 8.315 | 9.085 |
| band_overlap | osc.overlap_pct | at least 20% | 168.8 | 145.3 | 191.6 |
| iq_error | iq.phase_error_deg, worst of ten samples | at most 3 deg | 5.15 (not met, eight samples within 3) | | |
| ref_spur | spur.ref_spur_dbc | at most -45 dBc | -85.9 | -77.8 | -83.3 |
| power | loop.power_mw | at most 110 mW | 94.4 | | |
| lock_typical | loop.lock_error_ps | at most 5 ps | 69.4 after 0.25 us (not met) | | |
| lock_corners | loop.lock_error_ps | at most 5 ps | as lock_typical | not run (two-run path not built) | not run (two-run path not built) |

Other figures of the same runs:

| figure | tt | slow | fast |
|---|---|---|---|
| least reach of a band from vmid, MHz (plan: 75) | 88.6 | 74.2 | 95.8 |
| Kvco at vmid of the preset band, MHz/V | 435.6 (band 7) | 448.9 (band 3) | 490.7 (band 11) |
| peak Vce of any npn13G2, V (card: 1.6 at the operating point) | 1.689 | 1.760 | 1.801 |
| peak VGD of any sg13_hv device, V (card: 3.0) | 2.779 | 2.670 | 2.871 |
| peak VDS of any sg13_lv device, V (card: 1.32) | 1.218 | 1.152 | 1.266 |
| osc bench wall time, s | 1868 | 2061 | 2271 |
| loop bench wall time | 4057 s (68 minutes) for 0.25 us | stopped after its preset run, projected at 94 minutes | stopped: no divider edge in the preset run |

The peak Vce above 1.6 V is reached in the qvco tails (tt, fast) and an outbuf pair (slow) during the swing. At fast the qvco tails sit at 1.50 V at their operating point (benches/qvco/stress.py, band 0), with their bases on a 1 pF-decoupled node, which is the low-impedance drive that the plan asks for. The least reach at slow is 74.2 MHz in band 15, just under the 75 MHz that the plan allows for band search, while the specification's overlap row is met with wide margin.

The whole CI run took 73.7 minutes on 8 cores, with other simulations sharing the machine for its first half. The lock transient of a by-hand 0.15 us run at tt is in doc/lock_transient.png (written by `loop.py --plot`), and the tuning curves of the CI run at tt in doc/tuning_curves.png.

## Ports

| port | direction | domain | description |
|---|---|---|---|
| ref | in | vdd | reference clock, 243.75 to 256.25 MHz, CMOS |
| outi_p, outi_n, outq_p, outq_n | out | vcc | I and Q clocks, CML, 60 fF per side |
| clk | out | vdd | ref/2, the logic clock |
| fb_half | out | vdd | divider output halved, counted during band search |
| qsign | out | vdd | high when the oscillator runs in the wrong quadrature sign |
| phase_ok | out | vdd | high when no one-sided detector pulse in the last reference cycle lasted longer than 300 ps |
| band0 to band3 | in | vdd | band code, 0 is the highest frequency |
| osc_en, boost | in | vdd | oscillator tails on, coupling raised during a restart |
| pd | in | vdd | power-down of iref and so of every biased block |
| hold | in | vdd | vctrl forced to vmid and pump outputs off |
| icp0, icp1 | in | vdd | pump current 340, 400, 460 or 520 uA |
| vcc, vdd, gnd | supply | | 2.5 V, 1.2 V, ground |

## Set-up and use

The project needs ngspice 45, the IHP SG13G2 kit in `$PDK_ROOT`, Python 3.11 with NumPy, SciPy, matplotlib, pytest and cocotb, and the sign-off command `signoff`, which is installed on the project's machines and judges every row of the specification. Only a last line of `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the verdict is `SIGNOFF OPEN`, which CI accepts.

On a fresh machine two commands do all the set-up and checking:

```
make          # closed transistor loop at typical, writes doc/lock_transient.png
make test     # pytest, then signoff run on every configuration in signoff/
```

`.ci/run` installs what it uses and calls `make test`. Other targets are `make tuning` (the oscillator bench and doc/tuning_curves.png), `make bringup` (the loop re-closed after each swap of a bring-up model for its transistors, written to doc/bringup.md, which is not kept in the repository), `make loop-corners` (the whole transistor loop at slow and fast) and `make sim BENCH=osc CORNER=slow`.

## Benches

| bench | what it runs | rows |
|---|---|---|
| osc | qvco with both coils and banks, divbufs, qsign, a cmldiv and outbufs with 60 fF per side; one slow vctrl ramp over 0.35 to 0.85 V per band, f(vctrl) every 16 mV or finer; peak Vce, VDS and VGD of every device in band 0 | range_low, range_high, band_overlap |
| iq | the same deck at bands 15, 8 and 0 at vmid, I/Q error from crossings at the outbuf outputs, ten mismatch samples | iq_error |
| spur | pfd, cp, opamp, lpf and both banks in lock at 250 MHz with real edges, the oscillator and divider replaced by a phase integrator with Kvco from a short qvco run | ref_spur |
| loop | the pump current, the filter, the banks' capacitance at vctrl and the gain at the preset band, then the whole transistor loop | lock_typical, lock_corners, power, step_agreement |

The loop bench starts every run from the operating points of three parts of the loop (pump and reference, CMOS dividers and detector, oscillator and CML chain), each solved with bring-up models for the rest, because the operating point of the whole loop does not converge in ngspice. Every node of the transistor loop is pinned to those voltages while ngspice finds its initial solution, and released at the first time step. The pump is held for 24 ns while the divider runs free at f(band, vmid). A reference with 30 ps edges through 100 ohm is then placed 50 ps ahead of the next divider edge, hold is released, and the loop runs for 0.25 us.

The plan allowed 1.0 us of transistors for the loop. With every block as transistors (154 npn13G2, 145 rppd, 70 cap_cmim and 463 MOS devices) ngspice takes about 10 s per ns of loop at 2.5 ps steps, so 1.0 us would take about three hours. We run 0.25 us at typical. The loop is not yet settled at the end of it, because the pump's sources take about 80 ns to recover their bias after hold is released (see doc/failures.md). At slow and fast the run would take as long, which is far over 20 minutes a corner, so the two-run path of the specification serves there and is not built yet. The loop bench stops there after its preset run, and `make loop-corners` runs the whole loop at those corners outside CI.

## Bring-up

The loop was closed first on the bring-up models in benches/behavioural/ (ideal tanh transconductors, XSPICE dividers and detector, B-source pump), where it settled within about 70 ns of a 50 ps start and held 1.9 ps about its mean over the last 20 cycles of a 0.4 us run (`loop.py --behavioural` with every cell). The blocks were then swapped for their transistors one at a time by `make bringup`, which re-closes the loop for 0.12 us after each swap. In that run (on commit 8f56066, before the detector and pump were revised) every row up to the pfd converged on a mean phase error of -3 to -28 ps, with lock_error figures of 7.8 to 12.1 ps over its last 20 cycles, which still hold the end of the settling. From the transistor pump on, the static error grew to 71 to 143 ps, the same hold-recovery disturbance that keeps the whole transistor loop from settling. The rows that swap the bank and the qvco were stopped before their end to free the machine for CI, and the whole transistor loop is the loop bench itself.

## Open items

`signoff/pending` lists every row that is not met, with its figure and reason, and every part of the specification that is not built yet. CI prints it before the tests. The parts not built are the SystemVerilog logic (its rules from the design review are in doc/logic.md), the phase-domain model, the Magic layout of the banks, the integration package and the four faults.

## Documents

- doc/design_review.rst holds the design review's findings with the test or run that covers each.
- doc/failures.md keeps each design failure met, with its cause and fix.
- The coupling and mode-forcing rules follow "A 1.6-3.2GHz, High Phase Accuracy Quadrature Phase Locked Loop" (B. P. Ginsburg, MIT, 2003), section 2.3, and the band-dependent pump current follows its section 3.3.1.
