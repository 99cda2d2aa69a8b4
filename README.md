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

All figures are from schematic ngspice runs (no extracted layout yet). Figures come from CI's `signoff run signoff/herqua.toml` unless another run is named.

| row | figure | limit | tt | slow | fast |
|---|---|---|---|---|---|
| range_low | osc.f_low_ghz | at most 7.8 GHz | 7.336 | 7.05 (qvco tune) | 7.63 (qvco tune) |
| range_high | osc.f_high_ghz | at least 8.2 GHz | 8.708 | 8.31 (qvco tune) | 9.08 (osc, band 0) |
| band_overlap | osc.overlap_pct | at least 20% | 168.9 | | |
| iq_error | iq.phase_error_deg, ten samples | at most 3 deg | 5.15 (eight of ten within 3) | | |
| ref_spur | spur.ref_spur_dbc | at most -45 dBc | -85.9 | -77.4 (spur, banks as 0.45 pF) | -86.1 (spur, banks as 0.45 pF) |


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

`.ci/run` installs what it uses and calls `make test`. Other targets are `make tuning` (the oscillator bench and doc/tuning_curves.png), `make bringup` (the loop re-closed after each swap of a bring-up model for its transistors, written to doc/bringup.md), `make loop-corners` (the whole transistor loop at slow and fast) and `make sim BENCH=osc CORNER=slow`.

## Benches

| bench | what it runs | rows |
|---|---|---|
| osc | qvco with both coils and banks, divbufs, qsign, a cmldiv and outbufs with 60 fF per side; one slow vctrl ramp over 0.35 to 0.85 V per band, f(vctrl) every 16 mV or finer; peak Vce, VDS and VGD of every device in band 0 | range_low, range_high, band_overlap |
| iq | the same deck at bands 15, 8 and 0 at vmid, I/Q error from crossings at the outbuf outputs, ten mismatch samples | iq_error |
| spur | pfd, cp, opamp, lpf and both banks in lock at 250 MHz with real edges, the oscillator and divider replaced by a phase integrator with Kvco from a short qvco run | ref_spur |
| loop | the pump current, the filter, the banks' capacitance at vctrl and the gain at the preset band, then the whole transistor loop | lock_typical, lock_corners, power, step_agreement |

The loop bench starts every run from the operating points of three parts of the loop (pump and reference, CMOS dividers and detector, oscillator and CML chain), each solved with bring-up models for the rest, because the operating point of the whole loop does not converge in ngspice. Every node of the transistor loop is pinned to those voltages while ngspice finds its initial solution, and released at the first time step. The pump is held for 24 ns while the divider runs free at f(band, vmid). A reference with 30 ps edges through 100 ohm is then placed 50 ps ahead of the next divider edge, hold is released, and the loop runs for 0.4 us.

The plan allowed 1.0 us of transistors for the loop. With every block as transistors (154 npn13G2, 145 rppd, 70 cap_cmim and 463 MOS devices) ngspice takes about 10 s per ns of loop at 2.5 ps steps, so 1.0 us would take about three hours. We run 0.4 us at typical, which settles to well under 5 ps. At slow and fast the run would take as long, which is far over 20 minutes a corner, so the two-run path of the specification serves there and is not built yet. `make loop-corners` runs the whole loop at those corners outside CI.

## Open items

`signoff/pending` lists every row that is not met, with its figure and reason, and every part of the specification that is not built yet. CI prints it before the tests. The parts not built are the SystemVerilog logic (its rules from the design review are in doc/logic.md), the phase-domain model, the Magic layout of the banks, the integration package and the four faults.

## Documents

- doc/design_review.rst holds the design review's findings with the test or run that covers each.
- doc/failures.md keeps each design failure met, with its cause and fix.
- doc/bringup.md records the loop re-closed after each block was swapped for its transistors.
- The coupling and mode-forcing rules follow "A 1.6-3.2GHz, High Phase Accuracy Quadrature Phase Locked Loop" (B. P. Ginsburg, MIT, 2003), section 2.3, and the band-dependent pump current follows its section 3.3.1.
