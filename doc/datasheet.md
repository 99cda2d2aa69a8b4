# Herqua datasheet

Herqua is quadrature clock IP for a two-channel I/Q sampling ADC on IHP SG13G2. An integer-N charge-pump PLL multiplies a 243.75 to 256.25 MHz reference by 32 and delivers 7.8 to 8.2 GHz I and Q clocks, 90 degrees apart, to the converter's track-and-hold drivers. The quadrature comes straight from the oscillator, two cross-coupled npn13G2 LC cores coupled through HBT pairs, each tuned by a four-bit cap_cmim bank and six MOS varactor slices. Control logic on half the reference clock powers the loop up, checks the quadrature sign, searches the band, and reports lock. A register port on a host clock sets power-down, band override and lock thresholds.

The IP has two parts. The analog macro (cells/pll.sp) holds the oscillator, its banks and buffers, the divider chain, detector, pump, filter, bias and level shifters. The logic (rtl/, top herqua_logic) connects to it through the band, oscillator, pump and status ports below.

## Figures and their sources

Every figure below names its run and says where it comes from. The sources are:

- schematic, an ngspice run of the schematic cells with both banks extracted from their layout (the bank is the one drawn block),
- model, the phase-domain model (herqua.model) fitted at the same corner to block runs of the same kind,
- extracted, the drawn bank alone from its Magic extraction,
- flow, the logic through the kit's OpenROAD flow.

CI is `.ci/run` on a clean clone with an empty HOME (8 cores). Rows that are not met stand in signoff/pending and are marked open here.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| vcc (oscillator, CML dividers, buffers) | 2.375 | 2.5 | 2.625 | V |
| vdd (pump, detector, TSPC dividers, logic) | 1.14 | 1.2 | 1.26 | V |
| junction temperature | -40 | 27 | 125 | C |
| reference frequency | 243.75 | 250 | 256.25 | MHz |
| output frequency (32 times the reference) | 7.8 | 8.0 | 8.2 | GHz |
| load on each output pin | | 60 | | fF |
| clk (ref/2, the logic clock) | 121.9 | 125 | 128.1 | MHz |

The sign-off corners are tt (27 C, typical supplies), slow (ss, wcs resistors, capacitors and HBTs, 125 C, vdd 1.14 V, vcc 2.375 V) and fast (ff, bcs, -40 C, vdd 1.26 V, vcc 2.625 V).

## Analog macro ports

| port | direction | domain | description |
|---|---|---|---|
| ref | in | vdd | reference clock, CMOS |
| outi_p, outi_n, outq_p, outq_n | out | vcc | I and Q clocks, CML; Q rises a quarter period after I |
| clk | out | vdd | ref/2, the logic clock |
| fb_half | out | vdd | divider output halved, counted during band search |
| qsign | out | vdd | high when the oscillator runs in the wrong quadrature sign |
| phase_ok | out | vdd | high when no one-sided detector pulse in the last reference cycle lasted longer than 300 ps |
| band0 to band3 | in | vdd | band code, 0 is the highest frequency |
| osc_en, boost | in | vdd | oscillator tails on, coupling raised during a restart |
| pd | in | vdd | power-down: turns off iref, every tail and sink that vbn biases, and the bank supply's pass device. The output buffers' emitter followers with their 2 kOhm sinks, the bias dividers of the output and divider buffers and the bank supply's reference dividers stay across vcc, so the macro still draws current from vcc in power-down. That current is not given. |
| hold | in | vdd | vctrl held at vmid, detector outputs held low |
| icp0, icp1 | in | vdd | pump current code, 285, 300, 315 or 330 uA at tt |
| vcc, vdd, gnd | supply | | 2.5 V, 1.2 V, ground |

## Logic ports

| port | direction | domain | description |
|---|---|---|---|
| clk | in | clk | ref/2 from the macro |
| rst_n | in | async | asserted asynchronously, released through a synchroniser in each domain |
| fb_half, qsign, phase_ok | in | from the macro | counted and synchronised inside |
| reg_clk, reg_addr[3:0], reg_wdata[7:0], reg_we | in | reg_clk | register port, sampled on the rising edge of reg_clk |
| reg_rdata[7:0] | out | reg_clk | read data |
| locked, cal_error, quad_error | out | clk | status |
| band[3:0], osc_en, boost, pd, hold, icp_scale[1:0] | out | clk | to the macro, each straight from a flop |

## Registers

| address | register | bits | reset |
|---|---|---|---|
| 0x0 | CTRL | 0 pd, 1 auto_recal, 2 start (self-clearing, reads 0) | 0x00 |
| 0x1 | BAND | 3:0 band override value, 7 override enable | 0x00 |
| 0x2 | LOCK_TOL | 3:0 lock tolerance in counts, 7:4 loss-of-lock tolerance | 0x42 |
| 0x3 | LOCK_WINDOWS | 7:0 windows in tolerance before locked (0 acts as 1) | 0x01 |
| 0x4 | STATUS (read only) | 0 locked, 1 cal_error, 2 quad_error, 3 busy, 7:4 band | |

A write lands on the reg_clk edge that samples reg_we and reaches the clk domain through a request and acknowledge transfer of about two reg_clk and three clk cycles. doc/logic.md gives the sequence and its constants, and doc/model.md the same register map on the model.

## Results

From CI on 058bcdf (a clean clone with an empty HOME), whose cells are exactly those of 9164853. In that run the osc, qsign and model benches and the loop bench's step comparison lost their operating points at slow, so the slow figures of their rows are from signoff sim at slow on the cells of 9164853 (`signoff sim signoff/herqua.toml BENCH --corner slow` on 502338b with the output buffer and operating-point settings of 9164853 as local changes), named slow sim below. Power at slow and fast is from `make loop-corners` on 9164853, the whole transistor loop in lock. CI on 30e88ae, a clean clone with the current benches, passed (SIGNOFF PASS) and printed every figure of its benches the same to the last digit at tt, slow and fast.

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| lowest frequency in the window | at most 7.8 GHz | 7.396 | 7.179 | 7.659 | schematic, CI, slow sim at slow |
| highest frequency in the window | at least 8.2 GHz | 8.720 | 8.382 | 9.035 | schematic, CI, slow sim at slow |
| overlap of adjacent bands | at least 20% | 162.7 | 149.5 | 184.8 | schematic, CI, slow sim at slow |
| I/Q phase error, worst of ten mismatch samples and of both edges | at most 3 deg | 1.389 | | | schematic, CI |
| reference spur, worst of lock at 0.35 V, vmid and 0.85 V | at most -45 dBc | -70.13 | -67.60 | -72.15 | schematic, CI |
| power, whole transistor loop in lock | at most 110 mW at typical | 102.21 | 110.27 | 95.61 | schematic, CI at tt, make loop-corners on 9164853 at slow and fast |
| lock error, whole transistor loop at tt, settling run at slow and fast | at most 5 ps | 2.301 | 0.886 | 0.291 | schematic, CI, slow sim at slow |
| wrong counts and corrections in the first ten cycles | 0 | 0, 0 | 0, 0 | 0, 0 | schematic, CI, slow sim at slow |
| model against transistors on the step response | at most 20% | 17.96 | 18.60 | 15.77 | schematic and model, CI, slow sim at slow |
| phase margin | at least 50 deg | 56.12 | 57.20 | 54.29 | model, CI, slow sim at slow |
| loop crossover | 3.5 to 6.5 MHz | 4.663 to 5.715 | 4.466 to 5.219 | 4.815 to 6.002 | model, CI, slow sim at slow |
| lock time from reset, RTL around the model | at most 20 us | 14.08 | 14.39 | 14.05 | model, CI, slow sim at slow |
| locked flag from reset, worst of 243.75, 250 and 256.25 MHz | at most 20 us | 18.02 | 18.02 | 18.02 | model, CI, slow sim at slow |
| integrated jitter, 10 kHz to 100 MHz | at most 1.5 ps | 0.211 (estimate) | | | model, CI |
| peak Vce of any npn13G2 | at most 1.6 V | 1.420 | 1.381 | 1.573 | schematic, CI, slow sim at slow |
| peak Vce of any npn13G2v (tails) | at most 2.2 V | 1.733 | 1.645 | 1.830 | schematic, CI, slow sim at slow |
| divider ratio at -40 and 125 C | 0 errors | | 0, 0 | 0, 0 | schematic, CI |
| quadrature sign read by the transistor qsign, bands 0, 8 and 15 started in each mode | 0 errors | 0 | 0 | 0 | schematic, CI, slow sim at slow |
| bank span over its largest code step | at least 1.2 | 2.364 | 2.177 | 2.647 | extracted, CI on 25883d2, before the ladder's top resistor was shortened |
| setup slack of the routed logic, slow and fast | at least 0 ns | 1.946 | | | flow, CI |
| hold slack of the routed logic, slow and fast | at least 0 ns | 0.098 | | | flow, CI |
| router violations | 0 | 0 | | | flow, CI |

Open items and their reasons are listed in signoff/pending. Every row of the herqua and bank limits is met. The drawn QVCO core is not built yet, so its two locked rows, the extracted core's share of the I/Q error (qvco_skew) and the mismatch of the tail returns (qvco_returns), stand in the list without a figure. The same list keeps the project's own open items. The pump's net-charge null misses its aim of 2 ps at slow, fast and the crossings (pump_null), and with it the spur misses the pump's aim of -70 dBc at slow and 0.85 V (spur_aim). 10 mV of vcc ripple at 20 MHz gives a sideband near -27 dBc (supply_sideband, section Supply rejection). The cold-start bench's 250 MHz case depends on the order of its cases by up to 0.23 us (coldstart_order). At the five crossings of the specification's ranges every block's bench passes on the current cells but the pump null (doc/crossings.md). The hv PMOS folds of qsign and cmldiv_ls put up to 2.106 V across their drain junctions at fast and 2.239 V at fast_hot_high, which is judged against the kit's 3.3 V I/O supply (section Device voltages). CI takes longer than the 45 minutes it must stay under (ci_time).

## Power

The loop draws 102.21 mW at tt over the last 200 ns of the whole transistor loop in lock (CI on 058bcdf, schematic with the extracted banks). At slow and fast it draws 110.27 and 95.61 mW (`make loop-corners` on 9164853, the same cells, schematic with the extracted banks). The specification states its 110 mW at typical, and slow exceeds that figure by 0.27 mW. The coupling ratio of 1 and the follower output buffer took tt from 94.75 to about 102.3 mW, and slow from 107.17 mW (`make loop-corners` on a7d81f8) to 110.27 mW. The oscillator deck's blocks were split by giving each its own supply source, in a 6.5 ns run in band 7 at vmid with the mean current over its last 2 ns (`make power`, benches/power/power.py on 9164853, schematic with the extracted banks at tt):

| block | power, mW |
|---|---|
| oscillator cores and coupling pairs (qvco and coils) | 38.13 |
| output buffers, I and Q | 24.73 |
| divider buffers, I and Q | 10.50 |
| first CML divider | 9.06 |
| quadrature sign flop | 3.15 |
| bias reference (iref) | 1.17 |
| banks, both tap ladders and banksupply | 1.10 |
| the oscillator deck, the sum of the above | 87.83 |
| rest of the loop: second CML divider, level-shifting divider, TSPC dividers, detector, pump, replica bias, buffer amplifier, level shifters (the loop's total in CI on 058bcdf less the sum) | 14.38 |

## Lock

After reset the logic waits 128 clk cycles, checks the quadrature sign for 64, searches the band with 256-cycle count windows, releases hold and counts LOCK_WINDOWS good windows before it asserts locked. The transistor qsign settles to the sign 0.60 ns after the oscillator starts at tt (qsign bench, CI on 058bcdf, schematic with the extracted banks), far inside the 128-cycle wait. At the crossings it settled within 0.70 ns in every run that the bench could judge (crossing runs on 859aeb2, on older cells from before the coupling ratio of 1 and the current output buffer). At fast_hot_low and fast_hot_high band 0 leaves the wrong mode within about 3 ns of a wrong-mode start, so that run is not judged and counts as a sign error (Crossings, section Quadrature sign). With the RTL around the model (benches/logic/coldstart.py in the model bench, CI on 058bcdf and slow sim at slow) the phase error stays under 5 ps from 14.08, 14.39 and 14.05 us after reset at tt, slow and fast, the worst of references at 243.75, 250 and 256.25 MHz. The locked flag follows about 4 us later, after one good count window, and comes 18.02 us after reset at tt, slow and fast, the worst of the three references.

On the importable model (herqua.ip, doc/model.md) a relock from standby at 250 MHz holds the phase error under 5 ps 13.91, 14.12 and 13.81 us after pd is cleared at tt, slow and fast, and locked asserts 17.64 to 17.65 us after it (tests/test_ip.py in CI on 058bcdf with the model tables committed on a068c4f, fitted with the extracted banks to runs on e63a187, whose pump, bank supply and output buffer have changed since). The model follows the RTL's sequence cycle for cycle, its register port takes writes and reads STATUS with the RTL's timing, and 60 seeded random register sequences read the same from both (tests/test_registers.py), and its cold-start lock times agree with the RTL bench's run one reference at a time (doc/model.md).

![Lock transient](lock_transient.png)

The transient above is the whole transistor loop at tt, released from hold with a 53.8 ps phase error, which settles to within 2.301 ps of its mean over the last 20 reference cycles (CI on 058bcdf, whose cells are those of 9164853, schematic with extracted banks).

## Jitter

The integrated jitter from 10 kHz to 100 MHz is an estimate, because ngspice has no periodic noise analysis. The oscillator's phase noise comes from 20 charge kicks over one cycle (its impulse sensitivity) and .noise device noise at bias points of the cycle, at the carrier for the white part and from 10 kHz to 100 MHz for the flicker, which the sensitivity's mean carries into phase. The loop shapes each source (model bench in CI on 058bcdf). The sensitivity's mean is small against its rms, so the flicker's 1/f³ corner lies at 108 Hz. Given the sign of the sensitivity at every bias point, as switched tail noise could be, it would lie at 335 kHz and the total would be 211.8 fs. Noise that moves the tank's capacitance, supply noise and the reference above its floor are not in the estimate (README, Logic and model).

| source | jitter, fs rms |
|---|---|
| reference, -150 dBc/Hz floor times N squared | 97.3 |
| pump | 166.4 |
| R1 of the filter | 54.1 |
| oscillator, white | 67.4 |
| oscillator, flicker | 0.205 |
| total | 211.3 |

![Phase noise by source](phase_noise.png)

The plot is drawn from the committed tt table, whose oscillator and pump noise come from the model bench at tt on 27472b0, with the earlier output buffer. It was not redrawn from CI on 058bcdf.

## Tuning

Sixteen bands cover 7.179 to 8.382 GHz at slow and 7.659 to 9.035 GHz at fast inside the 0.35 to 0.85 V control window, with adjacent bands overlapping by at least 149.5% of their step (CI on 058bcdf, slow sim at slow). The six varactor slices hold the local Kvco within 1.104:1 across the window between 7.8 and 8.2 GHz.

![Tuning curves](tuning_curves.png)

The curves were drawn on 36b4db5, from older cells that lacked banksupply and the current pump and output buffer, and were not redrawn.

## Supply rejection

Both banks take their gate ladders from banksupply, which holds them at 0.82 vcc from a reference filtered at 40 kHz, so the varactor taps follow vcc at DC and not above the loop's bandwidth (doc/supply_notes.md). The osc bench measures vcc pushing in the preset band before its sweeps: static pushing from two runs at vcc ±25 mV, and pushing at 20 MHz from a run with 10 mV of vcc ripple at 20 MHz. Each is repeated with the banks' feed on a steady source of its own, which gives the cores' share, and the taps' share is the difference. The figures are from the osc bench in CI on 058bcdf and, at slow, from the slow sim (schematic with the extracted banks).

| figure | tt | slow | fast |
|---|---|---|---|
| static pushing, MHz/V (cores' share, taps' share) | -220.2 (-23.5, -196.7) | -226.8 (-34.1, -192.8) | -201.0 (-16.25, -184.8) |
| pushing at 20 MHz, MHz/V (cores' share, taps' share) | 184.8 (184.2, 0.72) | 196.4 (195.7, 0.61) | 167.8 (166.3, 1.56) |
| deviation for 10 mV of vcc ripple at 20 MHz, MHz | 1.848 | 1.964 | 1.678 |
| sideband for 10 mV of vcc ripple at 20 MHz, dBc | -26.71 | -26.18 | -27.54 |

The loop removes static pushing inside its bandwidth. When banksupply went in, the taps' share at 20 MHz fell by 37.3, 35.8 and 30.3 dB against the ladders on vcc (runs on the older cells of that change, Bank supply and vcc pushing, section Pushing in the preset band), but the sideband did not fall, because the varactor gates also follow the tanks' common mode through their coupling capacitors, and that path is counted with the cores. The supply must carry under about 1 mV of ripple near 20 MHz for a sideband under -46 dBc. This stands in signoff/pending as supply_sideband.

## Quadrature accuracy

The I/Q phase error is judged on both edges of the differential outputs (outi_p - outi_n against outq_p - outq_n), so the converter's track-and-hold may sample on the rising or the falling edge. Over ten mismatch samples at tt in bands 0, 8 and 15 the worst error is 1.389 deg (sample 6), with 0.913 deg rms over the ten, and every sample is within the stretch goal of 1.5 deg (CI on 058bcdf, schematic with the extracted banks). With the earlier output buffer (150 fF coupling and 3.6 kOhm sinks, CI on d3c6e05) the same bench read 1.108 deg at worst (sample 6) and 0.684 deg rms. The kit draws mismatch in instance order, and banksupply added devices, so these samples are not the draws of earlier runs. On 33d341a, before banksupply, the same bench read 1.696 deg at worst (sample 7) and 0.858 deg rms. Without mismatch both edges read within 0.02 deg on 33d341a, on older cells, and that run was not repeated. The cores are coupled at a ratio of 1, which cuts the tank's share of the error by about three against a ratio of 0.5, and the output buffers drive their pairs from emitter followers so that an offset moves their crossings less (doc/failures.md, Quadrature accuracy).

| mismatch on, sample 7 at band 0, rising edges | I/Q error, deg |
|---|---|
| every group (the sample) | -1.696 |
| qvco tails | -0.778 |
| output buffers | -0.568 |
| banks | -0.438 |
| every other group | under 0.07 each |

The split reruns that sample 7 of 33d341a's draws with the kit's mismatch on in one group at a time (doc/iq_contributors.md, benches/iq/contributors.py on b0e029b). It was not rerun on the new draws or on the current cells.

## Device voltages

Every npn13G2, sg13_hv and sg13_lv device is judged against its model card, except the drain and source junctions of sg13_hv. The hv MOS card gives VDB_MAX and VSB_MAX of 1.6 V, the same as the lv card and below its own VDS_MAX of 3.0 V, so it would flag any sg13_hv device whose body sits on one rail while its drain or source reaches the other. The kit uses sg13_hv that way itself. Its I/O level shifter sg13g2_LevelUp (libs.ref/sg13g2_io/spice/sg13g2_io.spi) holds the body of its pmos devices Xp_lvld_n and Xp_lvld_n_inv on iovdd while their other terminal is pulled to vss, and the kit's I/O Liberty gives iovdd as 3.3 V (3.0 and 3.6 V at its slow and fast corners). We therefore judge every sg13_hv junction against 3.3 V and every sg13_lv junction against 1.6 V. The qsign and osc benches and benches/cml/device_peaks.py print these peaks and fail above those limits.

The hv pmos folds of qsign and cmldiv_ls, whose drains sit on hv nmos diodes with the body at vcc, are the devices this concerns most. Holding their drains within 1.6 V of vcc would starve the on-side fold at slow_cold or add current, and lsup, built as the kit's level shifter, puts the whole of vcc across its junctions by design. Drain to body, in V (benches/cml/device_peaks.py by hand on de2f36c, schematic cells, every source on its body). That deck holds the output buffer, which has changed since, and it was not rerun:

| device | tt | slow | fast | slow_cold | fast_hot_high |
|---|---|---|---|---|---|
| qsign xpfp | 1.479 | 1.185 | 1.747 | 1.377 | 1.525 |
| qsign xpfn | 1.945 | 1.827 | 2.097 | 1.708 | 2.220 |
| cmldiv_ls xpfp | 1.803 | 1.625 | 1.984 | 1.588 | 2.029 |
| cmldiv_ls xpfn | 1.819 | 1.642 | 2.001 | 1.609 | 2.040 |
| worst lv, qsign / cmldiv_ls | 1.20 / 1.24 | 1.14 / 1.185 | 1.26 / 1.29 | 1.14 / 1.207 | 1.26 / 1.285 |

In the qsign bench with the oscillator the hv drain junction reaches 1.959, 1.851 and 2.106 V at tt, slow and fast (CI on 058bcdf, slow sim at slow). At the five crossings it reaches at most 2.239 V, at fast_hot_high, and the largest hv junction of the whole oscillator deck is the qvco's enable switch xpen, at 2.612 V at fast_wcs (the qsign and osc benches in the crossing run on 9164853, doc/crossings.md).

## Drawn bank

The bank is drawn in Magic from the kit's own generators (layout/bank.tcl) and used by both tanks. It passes the kit's DRC deck, the wide-line space check of layout/widespace.py and netgen LVS, and every bench simulates its extraction (README, Bank layout).

![Drawn bank](bank_layout.png)

## Area

| block | count | area each, um² | area, mm² | how |
|---|---|---|---|---|
| bank | 2 | 34137 | 0.068 | drawn, bank.area_um2 |
| logic | 1 | 62325 | 0.062 | routed by the flow in CI on d3c6e05, die area (core 45317 um²), 1733 cells |
| every other cell of the macro | | | 0.355 | estimate |
| coils | 2 | | 0.08 | estimate |
| total | | | 0.57 | 0.13 mm² of it measured |

The estimate for the undrawn cells is the sum of their device footprints, as the kit's generators draw them, times 2.96, the ratio of the drawn bank's area to its own device footprints (benches/area/estimate.py on 9164853, with the bank's area read from its GDS and the standard cells' from the kit's LEF). banksupply is by far the largest (0.208 mm²), for its 100 pF MOS output capacitor and the megaohm rppd divider of its reference. The estimate counts the 34 pF cap_cmim that is stacked over that MOS capacitor as a device of its own, about 0.068 mm² of it, so it reads high by about that much. The lpf (0.033 mm², the 15.7 pF of C1), the two outbufs (0.020 mm²), iref (0.018 mm²) and the pump (0.017 mm²) follow. The coils are outside every block and are not drawn. We take 0.04 mm² for each 0.64 nH centre-tapped coil, about a 200 um square, as an assumption of this datasheet and not a measurement.
