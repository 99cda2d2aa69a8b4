# Herqua

Herqua is quadrature clock IP for a two-channel I/Q sampling ADC on IHP SG13G2. An integer-N charge-pump PLL multiplies a 243.75 to 256.25 MHz reference by 32 and delivers 7.8 to 8.2 GHz I and Q clocks to the converter's track-and-hold drivers. The quadrature comes straight from the oscillator, which is two cross-coupled npn13G2 LC cores coupled through HBT pairs, each core tuned by a four-bit cap_cmim bank and MOS varactors. The loop crosses over near 5 MHz. The oscillator, the CML dividers and the buffers run from vcc (2.5 V), and the pump, detector and TSPC dividers from vdd (1.2 V).

Every analog block is a hand-written SPICE subcircuit in `cells/`, and `cells/pll.sp` wires them into the top level. The control logic is SystemVerilog in `rtl/` (doc/logic.md), and the phase-domain model is the Python package `herqua/model/`, fitted per corner by the model bench. `herqua.ip` closes the logic's sequence and register map around that model (doc/model.md), and doc/datasheet.md is the IP's datasheet. The bank is drawn in Magic (see [Bank layout](#bank-layout)), and every bench simulates its extracted netlist.

## Block diagram

```
ref ──┬─► pfd ──► cp + opamp ──► lpf ──► vctrl ──► bank I, bank Q ──► qvco ──┬─► outbuf I, Q ──► ADC (60 fF per side)
      │    ▲                                                                  │
      │    └── div ◄── tspc_div4 ◄── cmldiv_ls ◄── cmldiv ◄── cmldiv ◄── divbuf I
      │                                                                       │
      └─► tspc_div2 ──► clk (logic)                 divbuf Q ──► qsign ◄── divbuf I
                         div ──► tspc_div2 ──► fb_half (logic)
iref ──► vbn (every CML tail), ibcp (pump)      lsup ×7 ──► band[3:0], osc_en, boost, pd at vcc levels
vcc ──► banksupply (0.82 vcc, filtered at 40 kHz) ──► both banks' varactor tap ladders
```

## Results

Every figure is from an ngspice run of the schematic cells with both banks extracted from their layout, or from the model fitted to such runs where the table says model. Rows that are not met stand in `signoff/pending`. The runs are:

- CI: `signoff run signoff/herqua.toml` through `.ci/run`, run as `git clone . /tmp/clean && cd /tmp/clean && HOME=$(mktemp -d) bash .ci/run` on commit 058bcdf (8 cores). Its cells are exactly those of 9164853, and its benches differ from 9164853 only in the handling of run folders and in the operating-point solver settings. Every figure that it printed at tt and fast meets its limit, and it caught the filter, qsign, detector and logic faults, but it ended in SIGNOFF FAIL. At slow the osc, model and qsign benches and the loop bench's step comparison lost their operating points, so the rows that take those benches' slow figures gave none, and the cold level-shift fault's patch no longer applied to cmldiv_ls. That patch has been rebased since, and no CI run has applied the rebased one. Nothing stood beside the clone, so signoff's lock check had nothing to compare (N/A).
- CI on 30e88ae: the same command on the cells of 9164853 with the current benches. It passed (SIGNOFF PASS, every row met and every fault caught), and every figure that its benches printed at tt, slow and fast is the same to the last digit as in the CI and slow sim runs that these tables name.
- slow sim: `signoff sim signoff/herqua.toml BENCH --corner slow` for osc, model, qsign and loop, run on 502338b with the output buffer cell and the operating-point settings of 9164853 as local changes, that is signoff sim at slow on the cells of 9164853. Each bench printed every figure of its rows, and every figure meets its limit.
- sim: `signoff sim signoff/herqua.toml BENCH --corner C` on the commit named.

| row | figure | limit | tt | slow | fast | run |
|---|---|---|---|---|---|---|
| range_low | osc.f_low_ghz | at most 7.8 GHz | 7.396 | 7.179 | 7.659 | CI, slow sim at slow |
| range_high | osc.f_high_ghz | at least 8.2 GHz | 8.720 | 8.382 | 9.035 | CI, slow sim at slow |
| band_overlap | osc.overlap_pct | at least 20% | 162.7 | 149.5 | 184.8 | CI, slow sim at slow |
| device_vce | osc.vce_peak_v, any npn13G2 in band 0 | at most 1.6 V | 1.420 | 1.381 | 1.573 | CI, slow sim at slow |
| quadrature_sign | qsign.sign_errors, bands 0, 8 and 15 started in each mode | 0 | 0 | 0 | 0 | CI, slow sim at slow |
| iq_error | iq.phase_error_deg, worst of ten samples, both edges, bands 0, 8 and 15 | at most 3 deg | 1.389 (sample 6; rms 0.913 over the ten) | | | CI |
| iq_error_stretch | the same figure | at most 1.5 deg (stretch, gates nothing) | 1.389 (all ten samples within 1.5) | | | CI |
| ref_spur | spur.ref_spur_dbc, worst of 0.35 V, vmid and 0.85 V in lock | at most -45 dBc | -70.13 (0.85 V) | -67.60 (0.85 V) | -72.15 (0.85 V) | CI |
| power | loop.power_mw | at most 110 mW at typical | 102.21 | 110.27 (whole loop, make loop-corners on 9164853) | 95.61 (whole loop, make loop-corners on 9164853) | CI at tt, make loop-corners at slow and fast |
| divider_temperature | divider.ratio_errors at -40 and 125 C | 0 | | 0 at -40 C, 0 at 125 C | 0 at -40 C, 0 at 125 C | CI |
| lock_typical | loop.lock_error_ps, whole transistor loop 0.2 us after release | at most 5 ps | 2.301 | | | CI |
| lock_corners | loop.lock_error_ps (settling run at slow and fast) | at most 5 ps | 2.301 | 0.886 | 0.291 | CI, slow sim at slow |
| lock_count | loop.count_errors | 0 | 0 | 0 | 0 | CI, slow sim at slow |
| lock_correction | loop.wrong_corrections | 0 | 0 | 0 | 0 | CI, slow sim at slow |
| step_agreement | loop.step_error_pct, model from the same run's block runs | at most 20% | 17.96 | 18.60 | 15.77 | CI, slow sim at slow |
| phase_ok_lock | loop.phase_ok_low_ns, last 20 cycles at tt, the ten judged cycles of the transistor run at slow and fast | 0 ns | 0 | 0 | 0 | CI, slow sim at slow |
| phase_margin | model.pm_deg | at least 50 deg | 56.12 | 57.20 | 54.29 | model, CI, slow sim at slow |
| filter_margin | margin.margin_check_pm_deg, the drawn filter in the loop of each corner's committed table (made on e63a187) | at least 50 deg | 55.60 | 56.99 | 53.85 | model, CI |
| bandwidth_low | model.crossover_min_mhz | at least 3.5 MHz | 4.663 | 4.466 | 4.815 | model, CI, slow sim at slow |
| bandwidth_high | model.crossover_max_mhz | at most 6.5 MHz | 5.715 | 5.219 | 6.002 | model, CI, slow sim at slow |
| lock_time | model.lock_us, from reset with the RTL | at most 20 us | 14.08 | 14.39 | 14.05 | model, CI, slow sim at slow |
| lock_flag | model.locked_us, worst of three references | at most 20 us | 18.02 | 18.02 | 18.02 | model, CI, slow sim at slow |
| jitter | model.jitter_ps, 10 kHz to 100 MHz | at most 1.5 ps | 0.211 (estimate with the oscillator's flicker) | | | model, CI |
| logic_bench | logic.failures | 0 | 0 of 34 cases | | | CI |
| logic_reset | logic.unknown_outputs | 0 | 0 | | | CI |
| flow_setup_slack | flow.setup_slack_ns, worst of slow and fast | at least 0 ns | 1.946 (slow) | | | flow, CI |
| flow_hold_slack | flow.hold_slack_ns, worst of slow and fast | at least 0 ns | 0.098 (fast) | | | flow, CI |
| flow_violations | flow.route_violations | 0 | 0 | | | flow, CI |

Other figures of the same runs:

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| vmid, V (vdd/2), where the model bench and the loop run | 0.60 | 0.57 | 0.63 | CI, slow sim at slow |
| least reach of a band from vmid, MHz (plan: 75) | 90.92 | 74.65 (band 15, not met) | 87.28 | CI, slow sim at slow |
| worst local Kvco spread between 7.8 and 8.2 GHz (plan: 1.19) | 1.065 | 1.099 | 1.104 | CI, slow sim at slow |
| loop bench's preset band (nearest 8.0 GHz at vmid), and its Kvco at vmid, MHz/V | 7, 446.1 | 3, 452.8 | 11, 423.2 | CI, slow sim at slow |
| pump current at the loop's code (UP, DN), uA | 327.5, 328.2 (code 3) | 253.4, 254.7 (code 0) | 370.6, 371.9 (code 3) | CI, slow sim at slow |
| banks' load on vctrl at vmid, both banks, pF (the whole of C2 with 7 fF of the filter's own) | 1.063 | 1.056 | 1.112 | CI, slow sim at slow |
| peak VGD of any sg13_hv device in the osc bench, V (card: 3.0) | 2.483 | 2.356 | 2.610 | CI, slow sim at slow |
| peak VDS of any sg13_lv device in the osc bench, V (card: 1.32) | 1.211 | 1.145 | 1.275 | CI, slow sim at slow |
| peak Vce of any npn13G2v (card: 2.2 V), and its operating mean, V | 1.733, 1.610 | 1.645, 1.516 | 1.830, 1.718 | CI, slow sim at slow |
| jitter by source, fs: reference, pump, R1, oscillator white, oscillator flicker (estimate) | 97.3, 166.4, 54.1, 67.4, 0.205 (211.8 in all with every bias point's flicker given the sign of the sensitivity there) | | | model bench in CI |
| spur at 0.35 V, vmid, 0.85 V, dBc | -75.88, -86.99, -70.13 | -75.00, -82.79, -67.60 | -75.52, -90.33, -72.15 | CI |
| locked offset at 0.35 V, vmid, 0.85 V, ps | -5.84, -2.75, -4.15 | -6.16, -2.69, -5.95 | 15.87, -0.84, -6.57 | CI |
| ripple on vctrl in lock at 0.35 V, vmid, 0.85 V, mV | 0.18, 0.05, 0.37 | 0.19, 0.08, 0.51 | 0.18, 0.04, 0.30 | CI |
| vcc pushing in the preset band, static and at 20 MHz, MHz/V | -220.2, 184.8 | -226.8, 196.4 | -201.0, 167.8 | CI, slow sim at slow |
| the varactor taps' share of the pushing at 20 MHz, MHz/V | 0.72 | 0.61 | 1.56 | CI, slow sim at slow |
| sideband for 10 mV of vcc ripple at 20 MHz, dBc | -26.7 | -26.2 | -27.5 | CI, slow sim at slow |
| dump minus vctrl with the pump idle, worst over 0.35 to 0.85 V, mV | 0.31 | 0.59 | 0.22 | benches/pump/static.py on d8697c7 |
| UP minus DN over every code at 0.35, 0.60 and 0.85 V, % | -0.36 to -0.09 | +0.02 to +0.43 | -0.47 to -0.19 | benches/pump/static.py on d8697c7 |
| offset of zero net charge at 0.35 V, vmid, 0.85 V, ps | +0.82, -0.22, -0.87 | -2.04, -2.09, -2.56 | +3.01, +1.76, +1.09 | benches/pump/null.py on d8697c7 |
| pump and detector delay, reset pulse, ps (model bench's block runs in the loop bench) | 411.7, 229.0 | 530.2, 322.5 | 305.3, 166.6 | CI, slow sim at slow |

The pump benches of d8697c7 place iref, pfd, cp, opamp, rbamp and lpf, which have not changed since, so their figures stand for the current cells.

The loop bench at tt chose band 7 and the logic's pump code 3 for it, and placed the reference at 249.98 MHz, so that 32 times it lay within 0.042 MHz of the free-running oscillator (start_error_mhz). The first divider edge came 53.8 ps after the reference, and the error settled towards -22.08 ps, its mean over the last 20 cycles, about which it moved 2.301 ps over the last 20 cycles of the 0.2 us. The pump starts from hold with its replica bias, as the sequencer releases it, and the block runs that fit the model start the same way. C2 is the banks' own load (1.063 pF at vmid) with 7 fF of the filter's own (CI on 058bcdf). doc/lock_transient.png shows this run, redrawn from the run folder that CI on 058bcdf left (`loop.py --replot`). At slow and fast the two-run path settles to 0.886 and 0.291 ps, and its ten-cycle transistor runs count no wrong period and no wrong correction and read phase_ok high over their judged cycles. At slow the loop bench takes band 3 at code 0, as the model bench does.

step_agreement compares the transistors with the model fitted to the model bench's block runs, which the loop bench repeats in its own run at its own corner for the preset band. It reads 17.96, 18.60 and 15.77% at tt, slow and fast (CI on 058bcdf, slow sim at slow). In CI on d3c6e05, with the earlier output buffer, the transistor loop responded faster than the model. Before the block runs started from hold, their replica bias had not settled when the currents were read, DN read 9% low and tt gave 26.91% (Design failures, section Pump, filter and reference).

The spur bench locks at 0.35 V, vmid and 0.85 V, each run started 100 ps off lock, and prints no figure unless every point pulls in within 100 ns and then holds its offset within 30 ps, its wander within 5 ps and vctrl within 2 mV. The worst point is 0.85 V at every corner, where the ripple on vctrl is largest (0.37, 0.51 and 0.30 mV at tt, slow and fast, CI on 058bcdf). The ripple at the window ends follows the pump's net-charge null, which the pump bench reads at +0.82 and -0.87 ps at tt and down to -2.56 ps at slow and 0.85 V, where the spur is -67.60 dBc against the pump's aim of -70 (spur_aim and pump_null in signoff/pending). The replica bias matches UP to DN within 0.62% and the smaller switches cut the feedthrough, so the window ends now read -67.60 to -75.88 dBc, against -57.3 to -64.9 dBc before (CI on 33d341a). The dump buffer is a folded-cascode two-stage amplifier that holds dump within 0.75 mV of vctrl over the window at every corner and crossing with the pump idle (pump benches on d8697c7).

The six-slice bank holds the local Kvco across the window between 7.8 and 8.2 GHz within 1.104:1, so the model's crossover stays within 4.466 to 6.002 MHz at every corner with the pump codes of ICP_CODE_BY_BAND (CI on 058bcdf, slow sim at slow). The logic asserts locked about 4 us after the phase error has settled, because it waits LOCK_WINDOWS good count windows (1 by default), so the locked flag comes 18.02 us after reset at every corner, the worst of the three references. The model tables that the logic bench uses were made by the model bench on e63a187, at each corner's own vmid and preset band with the extracted banks, and each names that run on its first line. The pump's switches, the bank supply and the output buffer have changed since e63a187, so the logic bench, the filter_margin row and the importable model run on tables of older cells.

### Run time

CI on commit 30e88ae, a clean clone with an empty HOME, passed in 3476 s (57.9 minutes) on 8 cores: 3197 s for the rows of signoff/herqua.toml, all 27 met, and 186 s for its five faults, after the set-up with its venv, pytest, the Magic run and signoff/bank.toml (about 90 s together). Its figures are those of the Results tables, the same to the last digit at every corner. CI on 502338b passed in 3237 s and CI on 8f5dbbe took 3850 s, with the output buffer of 150 fF coupling. A clean clone of 49fc548 with an empty HOME, whose cells and benches are those of 30e88ae, passed in 3680 s (3386 s of rows, 195 s of faults), and a clean clone of 39d01fc, whose cells and benches differ from 49fc548's only in the bank's rail straps, in 4208 s (3879 s of rows, 200 s of faults). All are over 45 minutes, and ci_time stays in signoff/pending.

signoff starts at most eight command runs at once, in the order of the rows, and starts the next as one ends. The first eight were the loop, spur and model runs, so the osc runs started 20 to 23 minutes in and the flow run 42 minutes in.

- The loop bench's ten-cycle transistor run at slow and fast starts before the gain and settling runs, and the loop bench took 1135 and 1387 s there. The tt loop took 2223 s and ended 37 minutes in.
- The osc runs took 25 to 30 minutes beside the rest and ended 46 to 52 minutes in. The flow run, one core for 11 minutes, ended the rows 53 minutes in.
- The rows add up to 392 CPU minutes, 49 minutes of 8 cores however they are packed, so the rows alone can't end inside 45 minutes until their CPU time falls. The largest share is the band sweeps. The osc and model benches each sweep all 16 bands up and down at every corner (94 and 75 CPU minutes with the rest of each bench), and the spur bench sweeps the preset band again.
- An operating point without self-heating that Newton loses is run again on the next solver setting, and the lost attempt costs about 2 minutes. At slow most of the oscillator decks converge only on the second setting, without the bank supply's seed (27 in the osc bench, 24 in the model bench), which is much of the osc bench's 34.7 CPU minutes there against 25.6 at tt. iq sample 5 lost a band start, which took it from about 2.3 to 5.8 CPU minutes.
- Every bench and block run but the closed run at tt, the ten-cycle runs and the operating points before them runs at niceness 10. The model bench runs six ngspice processes at a time and the osc, spur and qsign benches two or three.
- signoff starts the faults only after every row, and runs each fault's row two runs at a time. Each fault is caught by the shortest check that sees it. The filter fault reruns the filter_margin row, the drawn filter's impedance run in the model with each corner's committed table (seconds a corner), the qsign fault runs the qsign bench in band 8 alone at tt (`qsign.py --check`, under a minute), and the detector fault the detector's own flag check (about 10 s). The divider fault runs the divider bench once at slow_cold, the slow corner at -40 C where the fault shows (`SIGNOFF_CORNER=slow_cold divider.py --check`, about 2 minutes).
- The spur bench's three locked runs are 0.7 us each and read the last 20 reference cycles.
- Every bench extracts the bank from its GDS through signoff, which takes about a second.

Each bench prints its own CPU time (cpu_min: the bench's process and every simulation it waited for). The figures are from CI on 30e88ae:

| bench | tt | slow | fast | note |
|---|---|---|---|---|
| loop | 44.1 | 26.4 | 30.5 | tt: the closed run and the model bench's block runs beside it; slow and fast: the ten-cycle transistor run beside the gain runs, the settling run and the model bench's block runs |
| osc | 25.6 | 34.7 | 33.3 | operating points without self-heating, the sweeps of every band two at a time on KLU, then the preset band's pushing and 20 MHz ripple runs |
| model | 23.9 | 27.2 | 23.6 | six runs at a time |
| spur | 18.3 | 17.0 | 23.5 | the band search and the preset band's two sweeps two at a time, then three 0.7 us locked runs side by side |
| iq | 1.97 to 5.76 a sample, 26.3 in all | | | ten samples, three 6.5 ns runs each |
| qsign | 5.60 | 6.77 | 6.89 | six operating points without self-heating, then six 10 ns runs, two at a time |
| divider | | 1.60 at -40 C, 1.66 at 125 C | 1.75 at -40 C, 1.81 at 125 C | iref's operating point alone, then the chain's without self-heating seeded from it, then two 7.2 and 9.2 GHz runs pinned to it |
| logic | 1.33 | | | no corner |
| flow | 10.30 | | | no corner, one core at niceness 10 |
| margin | about 2 s of wall time a corner | | | one .ac run of the filter; prints no cpu_min |
| banksupply | 1.48 | | | no row uses it, so CI does not run it; the tt figure is from `signoff sim` on cf2ca18 with the bench's own cpu_min added, 84 s of wall time |

On a machine with 2 cores the rows alone would take about 3.3 hours, over CI's hard limit of 120 minutes.

`make` runs the same loop at tt by hand. The loop bench of commit a2be56e took 34.6 minutes of wall time under `signoff sim`, beside the model and spur benches.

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
| pd | in | vdd | power-down: turns off iref, every tail and sink that vbn biases, and the bank supply's pass device. The output buffers' emitter followers with their 2 kOhm sinks, the bias dividers of the output and divider buffers and the bank supply's reference dividers stay across vcc, so the macro still draws current from vcc in power-down. That current is not given. |
| hold | in | vdd | vctrl forced to vmid, detector outputs held low and both pump sources run into the dump node |
| icp0, icp1 | in | vdd | pump current code (icp0 + 2 icp1): 285, 300, 315 or 330 uA at tt, from a bias that is flat with temperature and goes as 1/R of rppd |
| vcc, vdd, gnd | supply | | 2.5 V, 1.2 V, ground |

## Set-up and use

The project needs ngspice 45, the IHP SG13G2 kit in `$PDK_ROOT` (CI takes /opt/pdk when it is unset), Magic, OpenROAD-flow-scripts with its ihp-sg13g2 platform in `$FLOW_HOME` (CI takes /opt/orfs/flow when it is unset), Python 3.11 or newer with its venv module (Debian's python3-venv), Icarus Verilog, and the sign-off command `signoff`, which is installed on the project's machines and judges every row of the specification. Only a last line of `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the verdict is `SIGNOFF OPEN`, which CI accepts.

On a fresh machine two commands do all the set-up and checking:

```
make          # closed transistor loop at typical, about 35 minutes, writes doc/lock_transient.png
make test     # pytest, the bank's wide-line space check, then signoff run on every configuration in signoff/
```

In a clean clone of cf2ca18 with an empty HOME, `make` made the venv, drew and extracted the bank and ran the closed loop at tt in 1824 s (schematic with the extracted banks and the earlier output buffer of 150 fF coupling and 3.6 kOhm sinks: loop_error_ps 2.154, step_error_pct 17.36), and `make test` is what `.ci/run` runs on a clean clone with an empty HOME (README, Results). Every target first makes `.venv`, a venv of the repository's own, and installs into it the pinned NumPy, SciPy, matplotlib, pytest, cocotb and KLayout of requirements.txt, so an externally managed system Python (Debian's) is left alone. The Makefile puts `.venv/bin` first on PATH, so the benches that signoff starts as `python3` take the same packages. `.ci/run` installs its apt packages, makes the same venv with `make setup` and calls `make test`. `make help` lists the targets, and `make sim` without BENCH stops with a message. Other targets are:

| target | what it does |
|---|---|
| `make layout` | build/layout/bank.gds from layout/bank.tcl |
| `make layout-plot` | doc/bank_layout.png |
| `make widespace` | the bank's space beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f) inside a shape as well as between shapes, in about 1 CPU second on 39d01fc; `make test` runs it |
| `make extracted` | build/extracted/bank.spice from `signoff extract`, which the benches run outside sign-off take in place of cells/bank.sp |
| `make tuning` | the oscillator bench and doc/tuning_curves.png |
| `make lock-plot` | doc/lock_transient.png again from the loop run that `make sim BENCH=loop` kept, without running it again |
| `make tables` | the model bench at tt, slow and fast, writing herqua/model/tables/*.json, the tuning tables and fitted parameters that the logic bench uses (each file names its run) |
| `make phase-noise` | doc/phase_noise.png from the tt table |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI (doc/crossings.md) |
| `make loop-corners` | the whole transistor loop at slow and fast, outside CI |
| `make bringup` | the loop re-closed after each swap of a bring-up model for its transistors |
| `make sim BENCH=osc CORNER=slow` | one bench at one corner |
| `make flow` | the logic through the kit's stock OpenROAD flow into build/flow |
| `make power` | power by block of the oscillator deck at tt, for the datasheet |
| `make area` | the area estimate of the undrawn cells, for the datasheet, with the bank's area from its GDS (it fails on a model it does not know) |
| `make iq-contributors` | doc/iq_contributors.md from the worst sample of the iq run that `signoff sim signoff/herqua.toml iq --samples 10` kept (IQ_RUN names another run or one sample) |
| `make outbuf-skew` | the output buffers alone: I-to-Q skew over 20 mismatch seeds on each edge, the followers' least and mean collector current (a corner fails under a tenth), edges, swing and input capacitance at each corner |

## Benches

| bench | what it runs | rows |
|---|---|---|
| osc | qvco with both coils and banks, divbufs, qsign, a cmldiv and outbufs with 60 fF per side; per band an up and a down sweep of vctrl over 0.35 to 0.85 V, each held 2.5 ns at its start and ramped in 2.5 ns, f(vctrl) every 16 mV or finer; peak Vce, VDS and VGD of every device in band 0; each sweep seeded by .nodeset from its own operating point without self-heating; before the sweeps, vcc pushing in the preset band, static from vcc ±25 mV and at 20 MHz from 10 mV of ripple, each repeated with the banks' feed on its own steady source to split the cores' share from the taps' | range_low, range_high, band_overlap, device_vce |
| iq | the same deck at bands 15, 8 and 0 at vmid, each started from nets pinned to its operating point without self-heating, I/Q error from the rising and from the falling crossings of the differential outbuf outputs, the worst of both edges and three bands, ten mismatch samples; no figure unless every band gave both edges from its last 2 ns | iq_error, iq_error_stretch |
| bank (signoff/bank.toml) | the extracted bank alone, its band code through four lsup level shifters from vdd, .ac at 8 GHz at every code and both window ends; the bank takes no bias current, so no iref, and its ports are driven as the tank drives them | bank_span |
| spur | the preset band's f(vctrl) from the osc bench's two sweeps, then pfd, cp at the logic's pump code for the band, opamp, lpf and the extracted banks locked at 0.35 V, vmid and 0.85 V, three 0.7 us runs side by side, each started 100 ps off lock, with the oscillator and divider replaced by a phase integrator of the local Kvco; the spur, lock offset and wander come from the last 20 reference cycles, and no figure is printed unless every point pulls in and holds lock within the bench's bounds | ref_spur (worst of the three points) |
| qsign | qvco with both coils and banks, divbufs, outbufs, a cmldiv and the transistor qsign loaded by the logic's synchroniser flop, at the corner's vmid in bands 0, 8 and 15, each started once in the wanted mode and once from a 3 mA wrong-mode kick without boost; 10 ns a run, the mode read from the tank phases over every ns from 6 to 10 ns, and q judged against it (under 10% of vdd in the wanted mode, over 90% in the wrong one); a run that leaves its seeded mode, or stops early or cannot be read, counts as an error, and no figure is printed when a run cannot be read | quadrature_sign |
| divider | divbuf, two cmldiv, cmldiv_ls and tspc_div4 with iref, qsign and the detector's flip-flop as loads, driven through 25 ohm a side at 7.2 and 9.2 GHz, four output periods each, from nets pinned to the operating point without self-heating | divider_temperature (slow and fast, -40 and 125 C) |
| loop | the pump current, the filter, the banks' capacitance at vctrl and the gain at the preset band, and the model bench's block runs for that band, then the whole transistor loop at tt, or the two-run path at slow and fast, and the model from this run's block runs for the step comparison | lock_typical, lock_corners, lock_count, lock_correction, power, step_agreement, phase_ok_lock (tt from the closed run, slow and fast from the ten-cycle run; no figure unless the flag drops in the cycle that clears the preset's long DN) |
| model | six runs at a time at the corner's own vmid (vdd/2): the tuning table of every band at 9 points or more over the window, Icp at each code, R1, C1, C2 and the banks' capacitance, and in the preset band (nearest 8.0 GHz at vmid) the divider and pump delays and the wrong mode's offset, then the model; at tt also the oscillator's sensitivity functions and .noise | phase_margin, bandwidth_low, bandwidth_high, lock_time, jitter |
| margin | the lpf's impedance run, R1, C1 and C2 fitted to it, in the model with the pump, delay, banks and tuning of the corner's committed table (herqua/model/tables) | filter_margin |
| banksupply | banksupply with iref and both extracted banks with their coils as its load, band 8 at vmid: its loop gain broken at the error amplifier, the ripple that reaches the varactor gates against the ladders on vcc, its start from pd and from a supply ramp, and its power (doc/supply_notes.md) | none |
| logic | the reset test and 33 cocotb cases on Icarus around the model's event loop, with the tt, slow and fast tables | logic_bench, logic_reset |
| flow | the RTL through the kit's stock OpenROAD flow to a routed block, then OpenSTA on the final database at the slow and fast Liberty, one corner at a time; prints the die area and fails on any VIOLATED row or unannotated driver that is not a clock-tree dummy load (doc/logic.md) | flow_setup_slack, flow_hold_slack, flow_violations |

The pump has benches of its own outside sign-off, each taking corner and crossing names, and `make pump` runs them all at tt, slow and fast (PUMP_CORNERS takes crossings too): benches/pump/static.py (UP and DN currents at every code at 0.35, 0.60 and 0.85 V, and dump against vctrl with the pump idle every 50 mV over the window), benches/pump/hold.py (hold and its release, and with --pulse dump's recovery after one 200 ps pulse of each sign), benches/pump/buffer_loop.py (the loop gain of the dump buffer and of the replica bias, each broken at its sensing input, with phase and gain margins) and benches/pump/null.py (the detector driving the pump with vctrl held at 0.35 V, vmid and 0.85 V, div 30 ps early, on time and 30 ps late, and the offset of zero net charge a cycle with dump's excursion from vctrl in lock). On d8697c7 UP and DN agree within 0.62% at every code and level at tt, slow, fast and the five crossings, the replica loop has at least 80.2 deg of phase margin and the dump buffer at least 58.5 deg at tt, slow and fast, and the null reads -0.87 to +0.82 ps at tt, -2.56 to -2.04 ps at slow and +1.09 to +3.01 ps at fast, with dump within 4.1 to 7.7 mV of vctrl in lock (schematic, run by hand). The null misses its aim of 2 ps at slow, fast and four crossings (pump_null in signoff/pending). null.py takes 5.3 to 5.5 CPU minutes a corner.

A fast ramp pulls the varactor gates along through their own capacitance, so the up sweep reads low and the down sweep high. The two sweeps of band 0 differ by up to 10.4, 8.7 and 12.5 MHz at tt, slow and fast before the correction (CI on 058bcdf, slow sim at slow). The osc bench weights each sweep by the other's measured gate shift, which removes that lag to first order, and takes the window ends from the static holds. Against 4 ns runs at constant vctrl the result was within 0.6 MHz in frequency and 1.3% in Kvco, where the earlier 40 ns ramp read 1.6 to 4.6 MHz low. That comparison was recorded on 69fb170, with the oscillator and output buffer of that time, and was not repeated on the current cells.

The loop bench starts from the operating points of three parts of the loop (pump and reference, CMOS dividers and detector, oscillator and CML chain), each solved with bring-up models for the rest, because the operating point of the whole loop does not converge in ngspice. Every node of the transistor loop is pinned to those voltages while ngspice finds its initial solution, and released at the first time step. The run then goes on in one ngspice process with KLU:

- The pump is held for 16 ns while the divider runs free at f(band, vmid).
- The run stops, and the reference period is taken from the oscillator's crossings over its last 4 ns. The divider's own period is not used, because its delay still drifts by a few ps a period after the pinned start.
- A reference with 30 ps edges through 100 ohm is placed with its mid-rail crossing 50 ps ahead of a divider edge. Hold is released half a period before that edge, after one full reference and divider pair has cleared the detector.
- The loop runs 0.2 us after release. The lock figure is the largest phase error about its mean over the last 20 reference cycles.

The first ten cycles after release give count_errors (divider periods that do not hold exactly 32 oscillator periods, and missing ones) and wrong_corrections. Each of those cycles is judged when its error from the run's static phase error exceeds 5 ps, and counts when the pump charge read through a zero-volt probe at the pump's output is under half of Icp times that error.

With every block as transistors (137 npn13G2, 44 npn13G2v and 471 MOS devices, counted through every subcircuit that cells/pll.sp places) ngspice takes about 10 s per ns of loop at 2.5 ps steps, so the plan's 1.0 us would take about three hours. At slow and fast the whole loop would take as long as at tt, over 30 minutes a corner, so the two-run path of the specification serves there:

- The settling run has a behavioural oscillator and divider fitted at that corner (f and Kvco of the preset band from two gain runs with the divider chain on the tank, and the chain's delay and output rise time) with the transistor pfd, cp, opamp, lpf and iref. It starts from the preset band at vmid with a 50 ps error and runs 0.4 us, and gives lock_error_ps and the locked offset.
- The ten-cycle run is the whole transistor loop, held 24 ns at vmid and released on a reference placed from its own held oscillator, with its mid-rail crossing 20 ps ahead of a divider edge. It gives count_errors and wrong_corrections, judged from the settling run's locked offset, so it starts 20 ps less that offset from lock in phase (about 30 ps).
- The ten-cycle run needs only the preset band and the initial state, so it starts before the gain runs and runs beside them and the settling run. It starts at vmid rather than at the settled vctrl, because the settling run's reference is its fitted oscillator's frequency at vmid over 32, where a loop with an integrator settles at vmid. The bench prints how far the settled vctrl lies from vmid in frequency and stops when that is over one count of the band search (1/512 of the frequency, 15.6 MHz), as the ten-cycle run would then not have started in lock.

step_error_pct compares the phase error of the closed run at tt, or of the settling run at slow and fast, with the model's event loop started from the same step about its own locked offset. The figure with both started from the same absolute error is printed beside it as step_error_raw_pct.

`make loop-corners` runs the whole transistor loop at slow and fast outside CI, as the loop bench runs it at tt. At slow it runs for 0.4 us after release and at fast for 0.2 us. Its two commands were run side by side on 9164853 (schematic with the extracted banks), beside the crossing runs at first and then alone, with the cells of CI on 058bcdf (doc/lock_transient_slow.png and doc/lock_transient_fast.png). The slow run was first made for 0.2 us, as at fast, and is in the middle column:

| figure | slow, 0.4 us | slow, 0.2 us | fast, 0.2 us |
|---|---|---|---|
| lock_error_ps, last 20 cycles | 1.306 | 5.902 | 2.209 |
| static phase error, ps | -30.28 | -30.64 | -12.88 |
| start error at the oscillator, MHz | -0.429 | -0.429 | -0.031 |
| count_errors, wrong_corrections | 0, 0 | 0, 0 | 0, 0 |
| phase_ok_low_ns, last 20 cycles | 0 | 0 | 0 |
| step_error_pct (raw) | 18.16 (76.70) | 22.92 (76.70) | 14.10 (30.35) |
| power, mW | 110.27 | 110.16 | 95.61 |
| wall time, minutes (closed run) | 59.0 (56.7) | 33.9 (31.4) | 45.7 (42.9) |
| CPU minutes | 64.5 | 39.8 | 52.4 |

At slow the whole loop was still settling 0.2 us after release. Its reference was placed 0.43 MHz from the free-running oscillator, against 0.03 MHz at fast, and the error was still drifting by about 10 ps over the last 20 cycles, so that run read 5.902 ps against the 5 ps of lock_corners. Run for 0.4 us, as the two-run path's settling run is, it holds 1.306 ps. CI judges lock_corners at slow and fast on the two-run path, which reads 0.886 and 0.291 ps on these cells (the Results table above).

Power is 102.21 mW at tt (CI on 058bcdf), 110.27 mW at slow and 95.61 mW at fast. The specification states its 110 mW at typical, and slow exceeds that figure by 0.27 mW. With the output buffer's larger sinks paid for by its smaller tail, tt reads 102.21 mW, against 102.38 mW with the cell before it (CI on 8f5dbbe).

## Bank layout

The bank is the one block drawn, and both tanks place the same cell, so I and Q see the same wiring. `make layout` runs layout/bank.tcl in Magic, which places the kit's own generators for cap_cmim, sg13_hv_nmos, sg13_hv_pmos and rppd and wires them on hand-chosen coordinates. layout/extblock.py then adds the EXTBlock layer that Magic leaves off the resistors, which the kit's LVS needs. The GDS is written to build/layout/ and is not committed. doc/bank_layout.png shows it.

The kit's KLayout deck, which signoff's drc check runs, measures the wide-line space rules (M1.e and Mn.e: 0.22 and 0.24 um beside a line wider than 0.3 and 0.39 um over a run longer than 1 um; M1.f and Mn.f: 0.6 um beside a line wider than 10 um over more than 10 um) only between separate shapes, not across a notch inside one merged shape. layout/widespace.py measures them from each wide part's edges to every edge of its layer, with the values read from the kit's rule table, and `make test` runs it on the bank (`make widespace`). CI on 39d01fc printed `widespace findings = 0` for the drawn bank's GDS, in about 1 CPU second, and tests/test_widespace.py draws a gap between shapes, one inside a shape and three legal spaces for it.

![Drawn bank](doc/bank_layout.png)

- The p side is drawn at x < 0 and the n side as its mirror image, so each tank port sees the same wiring.
- The twelve varactor slices sit at the top in two rows of three a side. Each slice has its 500 fF coupling capacitor above its varactor and 3 kOhm gate feed, each row has a vctrl bus on metal3, and each column has a tap bus on metal4.
- Below them are the fixed capacitor, in two halves drawn in opposite directions so that each port has one top and one bottom plate, and the four switched capacitors a side.
- The switches are stacked on the axis under the capacitors, the widest on top. Sources leave each switch downwards and drains upwards to a metal2 bus of their own, and each bit's plate runs on metal4 at its capacitor's centre, down to its 10 kOhm bias resistor.
- The inverters that bias the off switches, the tap ladder and the six 1 pF tap capacitors are at the bottom, and the tap trunks run up the left edge.
- The tank ports p and n are on TopMetal1, the controls on metal3 and metal4, vcc on metal2 and gnd on metal1.

The bank measures 141.2 by 241.8 um, 34137 um² (bank.area_um2), so both banks take 0.068 mm². `signoff run signoff/bank.toml` checks it alone at tt, slow and fast. The figures below are from CI on 25883d2, which gave SIGNOFF PASS. Since then the ladder's top resistor has been shortened for banksupply and the ladder's tap loops joined in the layout script. CI on 058bcdf gave SIGNOFF PASS again on that bank (34137 um²), and CI on 39d01fc on the current bank, whose rail straps span each gate feed ring's whole foot (same area), but their span and capacitance figures were not kept, so the table is from the older bank:

| check | result |
|---|---|
| drc, the kit's KLayout deck | 0 errors |
| lvs, Magic's extraction against cells/bank.sp in netgen | match |
| pex, capacitance only | 739 fF of wiring in all, 44.4 fF on p and 43.4 fF on n |
| bank_span, extracted bank at 8 GHz (at least 1.2) | 2.364, 2.177 and 2.647 at tt, slow and fast: a varactor span of 36.9 to 37.3 fF against the largest code step of 14.0 to 17.1 fF |
| fault bank_switch_strip | caught by lvs |

The bank bench (benches/bank/bank.sp) drives the band code through four lsup level shifters from vdd, as the loop does, and reads the tank's differential capacitance at 8 GHz at every code and at 0.35 and 0.85 V of vctrl. span_step_ratio is the least varactor span over the largest step between adjacent codes.

The drawn wiring adds about 63 fF across the tank, and about 9 fF to ground on each switched plate, which shrinks an off slice's step. cells/bank.sp is therefore sized for the drawn bank: the switched capacitors are 7 to 21% above binary and the fixed capacitance is 395 fF. The extracted bank's capacitance at every code and window end is within 3 fF of the schematic bank before the layout, and the oscillator's range is as before (see doc/failures.md). The schematic alone now has about 60 fF less capacitance than the drawn bank, so the make targets that run benches outside sign-off take the bank from `signoff extract` too (`make extracted`).

## Logic and model

The logic (doc/logic.md) runs the start-up sequencer, band search over a 256-cycle window of clk counting both edges of fb_half, lock and loss-of-lock detection, the quadrature-sign check with its restart and retry limit, and the register block on reg_clk. Its testbench closes the loop around the model's event loop (`herqua.model.Plant`) on the committed tuning tables of the three corners, and every case is its own cocotb test.

The importable model `herqua.ip.Herqua` holds one corner's fitted parameters and the logic's register map, and runs the logic's sequence one clk edge a step around the Plant. Its register port takes writes from the third reg_clk edge after reset, reads STATUS through the RTL's two flops and sends a write made during an open transfer in the next one, and tests/test_registers.py runs 60 seeded random sequences of writes, reads and waits through the RTL in Icarus and through the model and compares them read for read (all 796 reads agree on cf2ca18). tests/test_ip.py runs a cold start, a band override, a power-down, a relock from standby, loss of lock with and without auto_recal and both fields of LOCK_TOL on it, and each scenario raises if it does not pass through the states it needs. tests/test_ip_faults.py applies five planted bugs to a copy of the package and checks that these tests fail on each. At 250 MHz the relock from standby holds the phase error under 5 ps 13.91, 14.12 and 13.81 us after pd is cleared at tt, slow and fast, and asserts locked 17.64 to 17.65 us after it (tests/test_ip.py in CI on 058bcdf, with the committed tables of e63a187's older cells).

The model reads like its equations: the loop gain of a third-order type-2 loop with the banks' capacitance in C2 and the divider and pump delay, phase margin at every band's worst local Kvco across the window, and the crossover over the points that lock between 7.8 and 8.2 GHz. The pump code for each band (`ICP_CODE_BY_BAND`, the same table in the RTL) centres the crossover over the three corners. The jitter estimate adds the reference floor of -150 dBc/Hz times N squared, the pump's and R1's noise through the loop, and the oscillator's phase noise from 20 charge kicks over one cycle (its impulse sensitivity) with .noise device noise at bias points of the cycle. It is an estimate, because ngspice has no periodic noise analysis. doc/phase_noise.png shows it by source.

The oscillator's flicker comes from .noise of the pinned tank from 10 kHz to 100 MHz at each bias point, carried into phase by the mean of the impulse sensitivity. That mean is small against the sensitivity's rms, because the differential tank looks the same half a cycle on, and the pins' flicker is largest where the sensitivity is smallest. The 1/f³ corner is therefore 108 Hz against a 3.2 MHz corner at the pins, and the flicker adds 0.205 fs. With each bias point's flicker given the sign of the sensitivity there, as a tail's switched noise could be, the corner is 335 kHz and the total 0.2118 ps (model bench in CI on 058bcdf). The estimate leaves out noise that moves the tank's capacitance (the varactor taps, the bank bias, and amplitude turned into frequency through the junctions), which a pinned bias point cannot see, common-mode kicks, supply noise and the reference above its floor.

## Bring-up

The loop was closed first on the bring-up models in benches/behavioural/ (ideal tanh transconductors, XSPICE dividers and detector, B-source pump), where it settled within about 70 ns of a 50 ps start and held 1.9 ps about its mean over the last 20 cycles of a 0.4 us run (`loop.py --behavioural` with every cell). The blocks were then swapped for their transistors one at a time by `make bringup`, which re-closes the loop for 0.12 us after each swap. In that run (on commit 8f56066, before the detector and pump were revised) every row up to the pfd converged on a mean phase error of -3 to -28 ps, with lock_error figures of 7.8 to 12.1 ps over its last 20 cycles, which still hold the end of the settling. From the transistor pump on, the static error grew to 71 to 143 ps, because the pump then lost its bias in hold (see doc/failures.md). The rows that swap the bank and the qvco were stopped before their end to free the machine for CI, and the whole transistor loop is the loop bench itself. `make bringup` has not been run again since the pump keeps its bias through hold and the loop bench became one run.

## Open items

`signoff/pending` lists every row that is not met, with its figure and reason, and every part of the specification that is not built yet. CI prints it before the tests. Every row of signoff/herqua.limits.toml and signoff/bank.limits.toml is met, the I/Q stretch goal too (1.389 deg in CI on 058bcdf). The drawn QVCO core is not built yet, so the two rows of signoff/qvco.limits.toml (qvco_skew and qvco_returns) stand in signoff/pending without a figure, and no configuration includes that file yet. The project's own items cover the pump's net-charge null and the spur aim it sets at slow, the sideband from vcc ripple, an order effect in the cold-start bench, and CI's wall time. Six faults are in the configurations, each a patch that `signoff run` applies to a copy. In signoff/herqua.toml: the detector's phase_ok flop tied high (phase_ok_stuck = 1 from benches/cmos/pfd_bench.py --flag-check, through `command` and `says`), qsign's I and Q inputs swapped (quadrature_sign, 6 sign errors at tt on a copy of 859aeb2, caught in CI on ead93be, 33d341a, d3c6e05 and 058bcdf), C1 of the loop filter drawn at a tenth of its area (filter_margin, 9.351 to 12.69 deg in CI on 058bcdf), the level shift's gate drive taken back from the PTAT tail (divider_temperature, 8 ratio errors at -40 C) and a wrong sign while locked sent to a band search (logic_bench, 4 failures in CI on 058bcdf). In signoff/bank.toml: the switches' strip loop stopping one short, which leaves the last drain finger of every switch floating (caught by lvs).

## Documents

- doc/datasheet.md is the IP's datasheet.
- doc/model.md describes the importable model, its register semantics and where its timing differs from the RTL's.
- doc/design_review.rst holds the design review's findings with the test or run that covers each.
- doc/failures.md keeps each design failure met, with its cause and fix.
- doc/crossings.md records each block's shortest bench at the crossings of the specification's ranges.
- doc/iq_contributors.md splits the worst iq sample's error by mismatch group (generated by benches/iq/contributors.py).
- doc/bank_layout.png is the drawn bank (`make layout-plot`).
- doc/logic.md describes the control logic, its ports and registers.
- The coupling and mode-forcing rules follow "A 1.6-3.2GHz, High Phase Accuracy Quadrature Phase Locked Loop" (B. P. Ginsburg, MIT, 2003), section 2.3, and the band-dependent pump current follows its section 3.3.1.
