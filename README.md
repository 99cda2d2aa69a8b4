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

Every figure is from a schematic ngspice run, since no block is drawn yet. Unless another run is named, it comes from `signoff run signoff/herqua.toml` in CI on a clean clone of commit 0c5e4f0 (8 cores). Rows that are not met stand in `signoff/pending`.

| row | figure | limit | tt | slow | fast |
|---|---|---|---|---|---|
| range_low | osc.f_low_ghz | at most 7.8 GHz | 7.335 | 7.061 | 7.649 |
| range_high | osc.f_high_ghz | at least 8.2 GHz | 8.709 | 8.315 | 9.088 |
| band_overlap | osc.overlap_pct | at least 20% | 170.8 | 146.4 | 194.5 |
| iq_error | iq.phase_error_deg, worst of ten samples | at most 3 deg | 5.15 (not met, eight samples within 3) | | |
| ref_spur | spur.ref_spur_dbc | at most -45 dBc | -84.2 | -76.8 | -82.5 |
| power | loop.power_mw | at most 110 mW | 94.4 | | |
| lock_typical | loop.lock_error_ps | at most 5 ps | 2.46, 0.2 us after release | | |
| lock_corners | loop.lock_error_ps | at most 5 ps | 2.46 | not run (two-run path not built) | not run (two-run path not built) |
| lock_count | loop.count_errors | 0 | 0 | not run | not run |
| lock_correction | loop.wrong_corrections | 0 | 0 | not run | not run |

Other figures of the same runs:

| figure | tt | slow | fast |
|---|---|---|---|
| least reach of a band from vmid, MHz (plan: 75) | 89.2 | 73.6 | 98.2 |
| Kvco at vmid of band 7, MHz/V (osc bench) | 439.9 | 398.6 | 548.2 |
| peak Vce of any npn13G2, V (card: 1.6 at the operating point) | 1.690 | 1.762 | 1.805 |
| peak VGD of any sg13_hv device, V (card: 3.0) | 2.780 | 2.670 | 2.877 |
| peak VDS of any sg13_lv device, V (card: 1.32) | 1.218 | 1.152 | 1.266 |
| spur bench's static phase error, ps | 12.1 | 11.9 | 13.8 |

The loop bench at tt chose band 7 (435.6 MHz/V between 0.58 and 0.62 V) and placed the reference at 248.644 MHz, where 32 times the reference lies 0.066 MHz above the free-running oscillator at release (start_error_mhz). The first divider edge after release came 57.1 ps after the reference, and the loop settled to a static phase error of -7.5 ps, with a lock figure of 2.46 ps over its last 20 cycles. Its pump measured 399.0 uA UP and 397.9 uA DN, and the filter fit gave R1 = 8.10 kOhm, C1 = 15.74 pF and C2 = 0.449 pF beside 0.602 pF of the banks at vctrl. The lock transient is in doc/lock_transient.png, written by `make` in a by-hand run of the same cells and placement, whose figures match CI's to the last digit. The tuning curves of the CI run at tt are in doc/tuning_curves.png.

The peak Vce above 1.6 V is reached in the qvco tails (tt, fast) and an outbuf pair (slow) during the swing. At fast the qvco tails sit at 1.50 V at their operating point (benches/qvco/stress.py, band 0), with their bases on a 1 pF-decoupled node, which is the low-impedance drive that the plan asks for. The least reach at slow is 73.6 MHz in band 15 towards the window top, under the 75 MHz that the plan allows for band search, while the specification's overlap row is met with wide margin. The earlier 40 ns ramp read 74.2 MHz there, because its lag made it 0.8 MHz optimistic.

### Run time

CI on commit 0c5e4f0 took 53.6 minutes on 8 cores for `make test` (170.6 CPU minutes), which is over the 45 minutes that CI must stay under. Each bench prints its own CPU time (cpu_min, the bench's process and every simulation it waited for):

| bench | tt | slow | fast | note |
|---|---|---|---|---|
| osc | 13.0 | 15.4 | 16.6 | 32 runs of 10.5 ns, two at a time |
| iq | 30.7 | | | ten mismatch samples of 2.7 to 3.5 each |
| spur | 15.6 | 14.6 | 16.4 | |
| loop | 48.2 | stops at once | stops at once | the closed run and, beside it, the block runs |

The loop bench at tt is the critical path. Its closed run is one ngspice process, and the block runs it needs go on beside it. At slow and fast it stops at once, because the whole loop takes over 30 minutes a corner there and the two-run path that serves in its place is not built yet. `make` runs the same loop at tt by hand and took 53 minutes beside a CI run.

CI misses its time for two reasons. In this run `signoff run` started the benches in the order of the rows, eight commands at a time, so the loop bench waited for the osc, iq and spur runs and started 7 minutes in. Its closed run then took 46 minutes for about 43 CPU minutes (the bench's 48.2 less its block runs), where the plan expected 35. The osc, iq and spur benches run at a lower priority, so they cost the closed run little once it has started. The next steps are a shorter preset, fewer time points in the iq runs, and a two-run path at slow and fast that does not add to the critical path.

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
| hold | in | vdd | vctrl forced to vmid, detector outputs held low and both pump sources run into the dump node |
| icp0, icp1 | in | vdd | pump current 340, 400, 460 or 520 uA |
| vcc, vdd, gnd | supply | | 2.5 V, 1.2 V, ground |

## Set-up and use

The project needs ngspice 45, the IHP SG13G2 kit in `$PDK_ROOT` (CI takes /opt/pdk when it is unset), Python 3.11 with NumPy, SciPy, matplotlib, pytest and cocotb, and the sign-off command `signoff`, which is installed on the project's machines and judges every row of the specification. Only a last line of `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the verdict is `SIGNOFF OPEN`, which CI accepts.

On a fresh machine two commands do all the set-up and checking:

```
make          # closed transistor loop at typical, about 50 minutes, writes doc/lock_transient.png
make test     # pytest, then signoff run on every configuration in signoff/
```

`.ci/run` installs what it uses and calls `make test`. Other targets are `make tuning` (the oscillator bench and doc/tuning_curves.png), `make bringup` (the loop re-closed after each swap of a bring-up model for its transistors, written to doc/bringup.md, which is not kept in the repository), `make loop-corners` (the whole transistor loop at slow and fast) and `make sim BENCH=osc CORNER=slow`.

## Benches

| bench | what it runs | rows |
|---|---|---|
| osc | qvco with both coils and banks, divbufs, qsign, a cmldiv and outbufs with 60 fF per side; per band an up and a down sweep of vctrl over 0.35 to 0.85 V, each held 2.5 ns at its start and ramped in 2.5 ns, f(vctrl) every 16 mV or finer; peak Vce, VDS and VGD of every device in band 0 | range_low, range_high, band_overlap |
| iq | the same deck at bands 15, 8 and 0 at vmid, I/Q error from crossings at the outbuf outputs, ten mismatch samples | iq_error |
| spur | pfd, cp, opamp, lpf and both banks in lock at 250 MHz with real edges, the oscillator and divider replaced by a phase integrator with Kvco from a short qvco run | ref_spur |
| loop | the pump current, the filter, the banks' capacitance at vctrl and the gain at the preset band, then the whole transistor loop | lock_typical, lock_corners, lock_count, lock_correction, power, step_agreement |

A fast ramp pulls the varactor gates along through their own capacitance, so the up sweep reads low and the down sweep high, by up to 20 MHz. The osc bench weights each sweep by the other's measured gate shift, which removes that lag to first order, and takes the window ends from the static holds. Against 4 ns runs at constant vctrl the result is within 0.6 MHz in frequency and 1.3% in Kvco, where the earlier 40 ns ramp read 1.6 to 4.6 MHz low.

The loop bench starts from the operating points of three parts of the loop (pump and reference, CMOS dividers and detector, oscillator and CML chain), each solved with bring-up models for the rest, because the operating point of the whole loop does not converge in ngspice. Every node of the transistor loop is pinned to those voltages while ngspice finds its initial solution, and released at the first time step. The run then goes on in one ngspice process with KLU:

- The pump is held for 24 ns while the divider runs free at f(band, vmid).
- The run stops, and the reference period is taken from the oscillator's crossings over the divider periods after 8 ns. The divider's own period is not used, because its delay still drifts by a few ps a period after the pinned start.
- A reference with 30 ps edges through 100 ohm is placed with its mid-rail crossing 50 ps ahead of a divider edge. Hold is released half a period before that edge, after one full reference and divider pair has cleared the detector.
- The loop runs 0.2 us after release. The lock figure is the largest phase error about its mean over the last 20 reference cycles.

The first ten cycles after release give count_errors (divider periods that do not hold exactly 32 oscillator periods, and missing ones) and wrong_corrections. Each of those cycles is judged when its error from the run's static phase error exceeds 5 ps, and counts when the pump charge read through a zero-volt probe at the pump's output is under half of Icp times that error.

With every block as transistors (166 npn13G2 and 447 MOS devices, counted through every subcircuit that cells/pll.sp places) ngspice takes about 10 s per ns of loop at 2.5 ps steps, so the plan's 1.0 us would take about three hours. At slow and fast the whole loop would take as long as at tt, over 30 minutes a corner, so the two-run path of the specification serves there. It is not built yet, and the loop bench stops at once at those corners. `make loop-corners` runs the whole loop at slow and fast outside CI.

## Bring-up

The loop was closed first on the bring-up models in benches/behavioural/ (ideal tanh transconductors, XSPICE dividers and detector, B-source pump), where it settled within about 70 ns of a 50 ps start and held 1.9 ps about its mean over the last 20 cycles of a 0.4 us run (`loop.py --behavioural` with every cell). The blocks were then swapped for their transistors one at a time by `make bringup`, which re-closes the loop for 0.12 us after each swap. In that run (on commit 8f56066, before the detector and pump were revised) every row up to the pfd converged on a mean phase error of -3 to -28 ps, with lock_error figures of 7.8 to 12.1 ps over its last 20 cycles, which still hold the end of the settling. From the transistor pump on, the static error grew to 71 to 143 ps, because the pump then lost its bias in hold (see doc/failures.md). The rows that swap the bank and the qvco were stopped before their end to free the machine for CI, and the whole transistor loop is the loop bench itself. `make bringup` has not been run again since the pump keeps its bias through hold and the loop bench became one run.

## Open items

`signoff/pending` lists every row that is not met, with its figure and reason, and every part of the specification that is not built yet. CI prints it before the tests. The parts not built are the SystemVerilog logic (its rules from the design review are in doc/logic.md), the phase-domain model, the Magic layout of the banks, the integration package and the four faults.

## Documents

- doc/design_review.rst holds the design review's findings with the test or run that covers each.
- doc/failures.md keeps each design failure met, with its cause and fix.
- The coupling and mode-forcing rules follow "A 1.6-3.2GHz, High Phase Accuracy Quadrature Phase Locked Loop" (B. P. Ginsburg, MIT, 2003), section 2.3, and the band-dependent pump current follows its section 3.3.1.
