Design review
=============

The plan was reviewed by reading before any design work, and its findings DR-1 to DR-11 were fixed in the plan. A second review of the fixed plan found the cases R2-1 to R2-5, the review of the first transistor loop and of the plan revised after it found R3-1 to R3-14, the review of the landed loop, logic, model and corners found R4-1 to R4-11, and the review of the drawn bank, the flow, the integration package and the bench repairs found R5-1 to R5-9. The rows below reach R5-5, and R5-6 to R5-9 are still to be built. Each row gives the failing case, its severity, the fix, and the test or run that covers it. The logic cases are in the logic bench (benches/logic/test_logic.py, cocotb on Icarus around the model's event loop), and the model rows come from the model bench. Where a case is not met, it stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - A four-step binary search can stop a whole band step plus one count from the target, outside the control window.
     - blocks the loop
     - Count both edges of fb_half, compare the neighbour across the target, and give every band a reach of at least 75 MHz from vmid both ways.
     - The osc bench prints each band's reach from the corner's own vmid (89.2, 72.5 and 89.6 MHz at tt, slow and fast on commit 533dd7a, so slow misses the plan's 75 MHz in band 15). The logic bench's cases count_one_low (every search count one low, on each table) and narrow_overlap (tt bands cut to 20% overlap) lock on the model.
   * - DR-2
     - Bands 0 and 15 were never counted, a pinned loop read as locked and a loop that never locked raised nothing.
     - blocks the loop
     - Count the end bands, require phase_ok for lock, and time out 8 us after the search.
     - The logic bench's end_band cases (bands 0 and 15), pinned_loop (a loop pinned 8 MHz off is never reported locked) and lock timeout cases.
   * - DR-3
     - The lowest frequency misses 7.8 GHz at the fast corner.
     - misses range_low
     - Typical range of 7.35 to 8.65 GHz.
     - range_low and range_high from the osc bench at tt, slow and fast, and the logic bench's lock cases at 243.75, 250 and 256.25 MHz on the fast table.
   * - DR-4
     - Phase margin under 50 deg at the ends of the Icp times Kvco range and at the R and C corners.
     - misses phase_margin
     - Icp from an rppd-referenced bias (iref gives a current proportional to 1/R, and the cp copies eight times it), pump current scaled from the band code.
     - phase_margin from the model bench at every corner, with Icp measured at each code and the pump code taken from the band (ICP_CODE_BY_BAND in the model and the same table in the RTL, which the logic bench compares).
   * - DR-5
     - The banks' capacitance at vctrl was left out of C2.
     - misses phase_margin
     - C2 in the lpf is 1.04 pF less the banks' capacitance at vctrl.
     - The model bench measures the banks' capacitance at vctrl across the window and adds it to C2 in the loop gain.
   * - DR-6
     - Three tuning points miss the worst local Kvco.
     - degrades margin
     - f(v) every 16 mV or finer in every band, from an up and a down sweep with their lag removed, and staggered varactor bias.
     - The model bench takes the tuning table at every band over the window and judges phase margin at each band's worst local Kvco. The osc bench prints each band's local Kvco spread.
   * - DR-7
     - A wrong quadrature sign looks like a normal lock.
     - blocks the loop
     - qsign read after every start and while locked, every oscillator run seeds the wanted mode and fails in the wrong one.
     - Every run of the osc, iq and loop benches checks the sign and fails in the wrong mode. benches/qvco/start.py restarts with boost from the wrong mode. The logic bench's wrong_sign_at_start and wrong_sign_always cases (restart, then quad_error after three).
   * - DR-8
     - Standby could not be left through the register port, and iref did not start on pd release.
     - blocks relock from standby
     - ref, the clk divider and the logic stay on under pd, and iref starts on pd release.
     - benches/iref/startup.py at tt, slow and fast and at -40 and 125 C, from a supply ramp and with pd toggled. The logic bench's standby_relock and standby_wrong_sign cases.
   * - DR-9
     - The register port was sampled by a clock the host never sees.
     - blocks the loop
     - reg_clk and a request and acknowledge handshake.
     - The logic bench's register_phase_sweep case: writes from a reg_clk whose phase is swept over a reference period each land exactly once.
   * - DR-10
     - Device limits were looser than the kit's and checked at DC only.
     - degrades margin
     - Card limits as instantaneous values.
     - The osc bench prints the peak Vce of every npn13G2 and the peak VDS and VGD of every MOS device at every corner.
   * - DR-11
     - The transistor loop bench overruns its time.
     - misses the lock rows
     - The loop bench runs only what it needs, then the transistor loop.
     - The loop bench's wall time is in the README. CI runs the whole transistor loop 0.2 us after release at tt in one run with KLU, and the two-run path at slow and fast.
   * - R2-1
     - Every oscillator run seeds the wanted mode, so a core that always starts in the wrong mode would pass every row.
     - blocks the loop
     - The coupling polarity (I takes Q inverted, Q takes I) gives the wanted mode the higher start-up gain.
     - benches/qvco/start.py in band 15 at tt, slow and fast: an unseeded start, a boosted start on a small wrong-mode seed, and a restart with boost from a firm wrong-mode start all end in the right sign.
   * - R2-2
     - A wrong sign seen while locked restarts only the band search, which then locks in the wrong mode for ever.
     - blocks the loop
     - A wrong sign while locked goes to the oscillator restart sequence, and locked needs qsign low.
     - The logic bench's wrong_sign_while_locked case: the oscillator is restarted before any search, and locked needs qsign low.
   * - R2-3
     - phase_ok counted the pfd reset overlap, so it could stay low in perfect lock at slow.
     - blocks the loop
     - phase_ok is taken from the time when exactly one of UP and DN is high.
     - benches/cmos/pfd_bench.py at tt, slow and fast shows phase_ok high at 0 and 250 ps of error, with reset overlaps of up to 318 ps at slow, and low at 400 ps. The loop bench prints how long phase_ok was low over the last 20 reference cycles.
   * - R2-4
     - LOCK_WINDOWS of 4 or more always ends in cal_error.
     - blocks the loop
     - The timeout is 8 us plus LOCK_WINDOWS count windows.
     - The logic bench's lock_windows cases with LOCK_WINDOWS above 4 and 255.
   * - R2-5
     - Loss of lock judged by count alone can't see a loop slipping cycles 12 MHz off.
     - blocks the loop
     - Loss of lock also when phase_ok is low in a set number of windows.
     - The logic bench's loss_of_lock cases with the loop 12 MHz off, with and without auto_recal.
   * - R3-1
     - The level shift in cmldiv_ls takes its gate drive from a PTAT current and stops at -40 C, so the divider gives no edge at fast.
     - blocks the loop
     - A gate drive that does not shrink with temperature, and a divider chain that divides from 7.2 to 9.2 GHz at every corner and temperature end.
     - Row divider_temperature from the divider bench (divbuf, two cmldiv, cmldiv_ls and tspc_div4 with iref, 7.2 and 9.2 GHz through 25 Ohm a side): no ratio error at slow and fast, -40 and 125 C, in the CI run of commit ef4cbcb (schematic), where the old cell gave 8. The fault ptat_gate_drive puts the old gate drive back and gives 8 ratio errors at slow and fast, -40 C, in the same run.
   * - R3-2
     - Block benches biased from an ideal, temperature-flat leg.
     - misses lock_corners
     - Every block bench biased from cells/iref.sp with its real loads.
     - The pump, hold, iref, qvco and CML benches are biased from cells/iref.sp. The CML chain and outbuf edges were re-run at fast (ratio 8 at 7.2, 8.0 and 8.8 GHz, outbuf edges 13.7 and 12.0 ps); the other CML benches were not re-run.
   * - R3-3
     - Icp follows the PTAT reference, so Icp R1 grows 1.33 times at slow, and Kvco is 1.3 times the plan.
     - misses phase_margin
     - Icp of 300 uA from a temperature-flat 1/R bias, icp_scale from the measured Kvco.
     - benches/pump/static.py gives 299.2, 267.5 and 338.9 uA UP at tt, slow and fast at the base code and within 2% over -40 to 125 C, with Icp R1 of 2.43 to 2.45 V. phase_margin, bandwidth_low and bandwidth_high from the model bench at every corner. With this pump and the 1 pF dump node the whole transistor loop at tt reads 3.54 ps (signoff sim on 8de82f8).
   * - R3-4
     - Device peaks checked only at fast and cold, where the PTAT tails carry least current.
     - degrades margin
     - Peak check also at fast and hot, with margin.
     - The crossing run on commit 58eee13 at fast and hot with vcc 2.625 V gave a mean of 1.69 V in oscillation on the coupling tails (1.49 V quiescent) and 2.983 V of VGD on an off bank switch. The crossing run on the cells of af53fc7 could not read fast and hot with vcc 2.625 V, because band 15 found no operating point there, and at fast_wcs a core transistor averages 1.637 V. Recorded in doc/crossings.md and listed in signoff/pending (device_margins, crossings_start).
   * - R3-5
     - Hold turned the pump's sources off, and their bias took 80 ns to return after release.
     - blocks lock_typical
     - Every source stays biased in hold, and the detector holds UP and DN low, so both sources run into the dump node.
     - benches/pump/hold.py at tt, slow and fast gives a first UP charge after release of 1.07 to 1.15 times the settled one, and 0.98 to 1.00 with the 1 pF dump node. lock_typical from the loop bench at tt.
   * - R3-6
     - The whole transistor loop costs 10 s of wall time per ns, so 1.0 us takes three hours.
     - misses the lock rows and the CI time
     - 0.2 us after release at tt with KLU in one run that does not repeat the preset, and the two-run path at slow and fast.
     - The loop bench at tt (lock_typical, lock_count, lock_correction, power), and at slow and fast the settling run on the fitted behavioural oscillator and divider (lock_corners) with ten cycles of the whole transistor loop (lock_count, lock_correction). Wall and CPU times are in the README.
   * - R3-7
     - The spur bench took band 7's Kvco at every corner, and reach was measured from 0.60 V rather than the corner's vmid.
     - degrades margin
     - The preset band's Kvco at its corner, and reach from the corner's own vmid.
     - The spur bench finds the preset band at the corner's vmid (7, 2 and 11 at tt, slow and fast) and takes its Kvco there. The osc bench measures reach from the corner's vmid (0.60, 0.57 and 0.63 V).
   * - R3-8
     - Four slips in the measurement package passed its tests.
     - degrades margin
     - A record cut inside a number, a chirp whose answer needs the end of the record, and lock_error on more edges than its default.
     - Three pytest cases in tests/test_measure.py. Each of the four slips, applied to a copy of herqua/measure.py, is caught by its new case.
   * - R3-9
     - The osc bench takes about 65 CPU minutes a corner and CI ran 74 minutes.
     - misses the CI aim
     - The osc bench at 20 CPU minutes a corner or less, and the CI budget table in the plan.
     - The osc bench took 18.3, 22.5 and 23.2 CPU minutes at tt, slow and fast with the six-slice bank (cpu_min in the CI run of commit ef4cbcb), and on KLU 13.5, 12.3 and 15.2 with the same figures (signoff sim on 6062905). That CI run took 61 minutes and missed the 45-minute limit. CI on 051bf6f took 37.7 minutes, with the osc bench at 8.73, 7.64 and 9.39 CPU minutes (R4-9), and the README gives each bench's CPU minutes.
   * - R3-10
     - A start at vmid carries a frequency error that 0.2 us does not settle.
     - misses lock_typical and step_agreement
     - The tt reference is placed from the free-running loop at vmid, and the start's frequency error is printed.
     - The loop bench places the reference from the oscillator's crossings at vmid and prints start_error_mhz. The model starts from the same step about its own locked offset for step_agreement.
   * - R3-11
     - The count rows passed a dead divider and a silent pump.
     - hides a fault that blocks the loop
     - Every missing expected period counts in lock_count, and every cycle with under half the expected charge counts in lock_correction.
     - count_errors and wrong_corrections of the loop bench at every corner, and ratio_errors of the divider bench, count every missing period (tests/test_divider_count.py has a missing-period case).
   * - R3-12
     - lock_correction flagged a healthy loop that settles off zero.
     - misses lock_correction
     - The error is measured from the corner's locked offset, and only errors above 5 ps are judged.
     - wrong_corrections measures each cycle's error from the static phase error of the settling run at slow and fast, and of the same run at tt.
   * - R3-13
     - Kvco's corner spread leaves little of the crossover budget for the window.
     - misses bandwidth_low and bandwidth_high
     - The rows judge the bands and window points that lock between 7.8 and 8.2 GHz, and the window's local Kvco stays within 1.19:1 there.
     - The osc bench prints each band's local Kvco spread between 7.8 and 8.2 GHz. With three varactor slices it was 1.37, 1.59 and 1.40 at tt, slow and fast (commit 533dd7a). Six slices on taps 0.19 V apart bring it to 1.043, 1.086 and 1.118 (osc.py on 4a5a5ee), and the model bench, which judges the crossover over those points, gives 5.05 to 5.77, 4.73 to 5.35 and 4.95 to 6.15 MHz at tt, slow and fast (make tables on 4c6af5a).
   * - R3-14
     - The CI budget did not add up.
     - misses the CI aim
     - A corrected budget of about 280 CPU minutes with the tt loop as the critical path.
     - CI's wall time and each bench's CPU minutes are in the README. In the CI run of commit ef4cbcb the tt loop bench took 46.0 CPU minutes against the budget's 38, the model bench 14 to 20 against 20 (three runs at a time), and the faults another 11.6 minutes of wall time after the rows, so CI took 61 minutes and missed 45. CI on 051bf6f took 37.7 minutes, with the tt loop bench at 32.7 CPU minutes and all rows at about 178 (R4-9).
   * - R4-1
     - The osc bench's band 0 runs give a peak Vce of 1.646, 1.744 and 1.752 V at tt, slow and fast (the core tails xq3 and xq13, and outbuf's xqn1 at slow) against the kit's vce_max of 1.6 V.
     - device limit
     - Tails that need no speed built from npn13G2v, or more collector drop checked for headroom at slow and cold.
     - device_vce (osc.vce_peak_v) at every corner. The qvco's core and coupling tails and outbuf's tail are npn13G2v units, read by the osc bench against their own 2.2 V (vcev_peak_v), and the outbuf and divbuf pairs take their bias from an rppd divider from vcc in place of the PTAT current through a resistor. The osc bench reads 1.417, 1.422 and 1.573 V on any npn13G2 at tt, slow and fast, and at most 1.818 V on an npn13G2v, with the range and overlap kept (signoff sim on dbe0710 and CI on ead93be, schematic with the extracted banks). At the crossings every npn13G2 stays at or under 1.579 V of peak Vce and every npn13G2v under 1.933 V (doc/crossings.md, on dbe0710).
   * - R4-2
     - The logic's cold start on the committed tables settles the phase error in 14.0 to 14.3 us, but locked rises at 20.2 us at 243.75 MHz, after two 256-cycle count windows.
     - misses the lock row as a user reads it
     - Shorter lock detection with the loss-of-lock rules kept, and the flag's time printed beside lock_us.
     - lock_flag (model.locked_us, the worst of 243.75, 250 and 256.25 MHz beside lock_us). LOCK_WINDOWS now resets to one window, and coldstart.py on the tables of c7a0423 reads 18.03, 18.02 and 17.58 us at tt, slow and fast. The logic bench's case locked_flag_from_reset checks the flag within 20 us of reset, and every loss-of-lock case still passes (34 cases, 0 failures).
   * - R4-3
     - At slow and -40 C the fold in qsign gets 0.72 V of gate drive and resolves the right sign only 10 to 20 ns after the start.
     - degrades margin
     - The diode-load fold of cmldiv_ls in qsign, and qsign in the crossings with its settling time.
     - The qsign bench at tt, slow and fast reads 0 sign errors with q settled within 0.60, 0.66 and 0.68 ns (signoff sim on 859aeb2), and at slow_cold within 0.685 ns (crossing run on 859aeb2), against 9.07 to 9.16 ns and 3 sign errors with the fold before its diode loads. At fast_hot_low and fast_hot_high it reads 1 sign error, because band 0 leaves its wrong-mode start for the wanted mode and that run is not judged.
   * - R4-4
     - The dump buffer is 12.1, 34.5 and 22.6 mV below vctrl at 0.85 V at tt, slow and fast_hot_low, and the spur bench runs only at vmid, at pump code 1, and prints ref_spur_dbc whether or not the loop is locked.
     - degrades margin, hides a fault
     - More gain in the buffer, and a spur bench at vmid and both window ends at the logic's code that prints no figure unless the loop holds lock.
     - ref_spur from the spur bench, which locks at 0.35 V, vmid and 0.85 V at the logic's pump code for the preset band, starts each run 100 ps off lock and prints no figure unless the loop pulls in within 100 ns and holds its offset within 30 ps, its wander within 5 ps and vctrl within 2 mV. On copies by hand at tt, UP held low and a cut pump bias gave no figure and exit 1. The dump buffer is now a folded-cascode two-stage amplifier: benches/pump/static.py reads dump within 0.75 mV of vctrl from 0.35 to 0.85 V at every corner and crossing, vdd 1.14 V included, and benches/pump/buffer_loop.py gives at least 54.8 deg of phase margin in the pump. CI on c7a0423 reads -60.77, -57.65 and -61.85 dBc at tt, slow and fast, each the worst of the three points.
   * - R4-5
     - The model bench holds vctrl at 0.60 V and measures Icp and band 7 there at every corner, while cp.sp holds vdd/2 (0.57 V at slow, 0.63 V at fast).
     - a model assumption the circuit breaks
     - The corner's own vmid and preset band in the model bench, and the tables regenerated.
     - The model bench prints vmid_v and preset_band (vdd/2, and band 7, 3 and 11 at tt, slow and fast), and lock_time and the logic bench's cases run on tables regenerated by the model bench on 0a32165, each naming its generator and commit (lock_time 14.26, 14.21 and 13.98 us, and 0 failures in 33 logic cases, CI on c7a0423). lock_flag stays with the locked flag's own repair.
   * - R4-6
     - The loop bench's model half loads delay_s, reset_s and the band levels from the committed tables, not from block runs of the same run.
     - a figure not from this run
     - The loop bench measures what the model needs in its own run.
     - step_agreement: the loop bench runs the model bench's block runs (benches/model/model.py's measure_parameters, with the preset band's two sweeps, the detector, pump, bank and filter runs and, at tt, the divider runs) in its own run at its own corner, prints pump_delay_ps, reset_ps and model_delay_ps, and reads no committed table. CI on c7a0423 reads 17.28, 14.99 and 14.19% at tt, slow and fast.
   * - R4-7
     - lock_error without its abs() passes every test, the logic bench's guard against a case with no checks cannot fire, the model and loop benches exit 0 without a part they need, and node names for .ic lines come from cells/*.sp in the tree.
     - hides faults
     - An asymmetric lock_error case, a guard on each case's own checks, a non-zero exit, and node lists from the deck that $SIGNOFF_NETLIST gives.
     - tests/test_measure.py's one-sided excursion case (on a copy of herqua/measure.py without the abs() it fails and the other lock_error cases pass), tests/test_logic_judge.py for the logic bench's judge, which counts each case's own checks before the shared ones (33 of 33 cases make checks of their own), an exit 1 from the model bench without benches/logic/coldstart.py and from the loop bench without the model, netlists.resistor_only_nets reading the deck's own netlist (tests/test_netlists.py), and netlists setting SPICE_USERINIT_DIR on import, so that every bench loads the kit's models from a plain shell.
   * - R4-8
     - On KLU, band 0 at fast_hot_low stops at the operating point on a self-heating node that goes to NaN, and band 7 there reads up to 545 MHz/V against 519 at fast.
     - degrades margin
     - The osc bench starts from nets pinned to an operating point without self-heating, and the model's crossover is run at the fast and hot crossing.
     - The osc bench seeds every sweep with .nodeset lines from its own operating point without self-heating, and its runs at fast_hot_low and fast_hot_high start (doc/crossings.md). The model at fast_hot_low gives a crossover of 4.957 to 6.109 MHz and 53.95 deg of phase margin (doc/crossings.md). crossings_start stays in signoff/pending for the divider bench's operating point at fast_wcs.
   * - R4-9
     - CI ran 61 minutes on the project's run of ef4cbcb and 44.2 minutes on a clean clone of a2be56e, because the osc and iq rows came first and the tt loop, which takes 33 to 43 minutes by itself, began after them, and the faults run after every row.
     - misses the CI aim
     - The locked rows open with the loop's rows, so the tt loop starts first. Each bench's CPU minutes stay in the README.
     - CI's wall time and each bench's CPU minutes in the README. CI on 051bf6f took 37.7 minutes on 8 cores (31.2 of rows, 6.4 of faults), and CI on a7199b9, with the same benches, 32.8 (27.6 of rows, 5.1 of faults): under 45 but over the aim of 30. The tt loop starts first with the new order, its closed run took 30.7 minutes, and every other run yields the processor to it (niceness 10). The model bench runs six ngspice processes at a time, because signoff runs a fault's row two corners at a time. CI on c7a0423, with the bank's configuration, the flow, the spur bench's three points and the loop bench's own model runs, took 36.1 minutes (29.2 of rows, 6.6 of faults). CI on ead93be, with the qsign bench and its fault added, took 48.8 minutes (37.8 of rows, 10.4 of four faults), over 45 and inside the hard limit of 120, so ci_time stands in signoff/pending with each bench's CPU minutes in the README.
   * - R4-10
     - 5.44 deg in the worst of ten samples: with Q of 11 and a coupling ratio of 0.5, 0.25% of tank mismatch already costs about 3 deg, and the outbufs add as much again.
     - misses iq_error
     - After the layout, flow and integration: a coupling ratio near 1, buffers whose delay is short against their mismatch, and the contributor table of the extracted banks.
     - iq_error with extracted banks: the iq bench runs on the banks extracted from layout/bank.tcl, and doc/iq_contributors.md splits the worst sample by mismatch group. On 25883d2 the outbufs (+2.83 deg) and the core tails (+1.66 deg) set sample 9 at band 15. With the npn13G2v tails and qsign's new fold the draws moved, and CI on ead93be reads 3.993 deg in sample 9, which the tails (-2.30 deg) and core pairs (-1.48 deg) set at band 0 (rerun on 9061d60). With a coupling ratio of 1 and the follower outbuf (R5-1), CI on 33d341a reads 1.696 deg at worst (sample 7) and 0.858 deg rms over the ten, so the row is met.
   * - R4-11
     - The osc, loop and model decks carry the transistor qsign and phase_ok, but no bench judges their levels, so a qsign with I and Q swapped or a phase_ok stuck low passes every row.
     - hides a fault that blocks the loop
     - A qsign bench started in each mode in bands 0, 8 and 15, the loop bench's phase_ok reading as rows, and a fault that swaps qsign's inputs.
     - quadrature_sign from the qsign bench (0 sign errors at tt, slow and fast, signoff sim on 859aeb2 and CI on ead93be), phase_ok_lock, and the fault qsign_inputs_swapped, with which the bench reads 6 sign errors at tt (qsign.py on a copy of 859aeb2 with the patch applied), caught by `signoff run` in CI on ead93be. The fault is now caught by the bench's short check in band 8 at tt (`qsign.py --check`), which reads 2 sign errors in 2 runs on a copy with the patch and none without it. phase_ok_lock reads phase_ok from the closed run's last 20 cycles at tt, and at slow and fast from the ten-cycle transistor run, from a quarter period after the falling reference edge at which its flop takes the first judged cycle's flag: 0 ns at fast (signoff sim on a7d81f8), and 0 ns at tt, slow and fast in CI on ead93be. Read from the release of hold, the slow run of bf9d2e7 gave 0.149 ns, the flag of the last cycle of the preset, whose long DN the first reference edge cleared, until the flop's 0.3 ns clock-to-output delay after the next falling edge. Read from the first judged flag, the same kept run gives 0 ns.
   * - R5-1
     - With mismatch off, a tank capacitance mismatch of 1% gives 10.5 deg at a coupling ratio of 0.5 and 3.5 deg at 1, and one outbuf pair unit at a 1-sigma area draw moves its edge by 0.10 ps, because the 24 fF coupling capacitors leave about 11 mV/ps of slew at the pair's bases.
     - misses iq_error
     - A coupling ratio near 1, and outbufs with more pair units or more slew at their bases, chosen from the contributor table, with the rms beside the worst sample.
     - iq_error. The coupling tails and pairs now match the core's (m = 1, 3.78 mA), with a 0.64 nH coil that keeps the band (doc/failures.md, Quadrature accuracy). outbuf drives a pair of twelve units a side from six followers a side through 150 fF, and its tails take vbn through a low-pass. The buffer bench (benches/outbuf/outbuf.py) reads 0.108 and 0.122 ps rms of I-to-Q skew on rising and falling edges over 20 seeds, against 0.431 and 0.383 ps before. `signoff sim` of the iq bench on b0e029b reads 1.696 deg at worst (sample 7) and 0.86 deg rms over the ten, and doc/iq_contributors.md splits sample 7: the qvco tails (-0.79 deg), the outbufs (-0.58 deg) and the banks (-0.45 deg). CI on 33d341a reads the same ten figures, and iq_error is met. iq_error_stretch (1.5 deg) is not: nine of the ten samples are within it.
   * - R5-2
     - The iq bench read rising edges only. With no mismatch the outbufs' falling edges read -0.45 deg and their rising edges -0.08 deg, while the tanks differ by 0.04 deg.
     - hides an error
     - The iq bench reads both edges and reports the worst, and the datasheet names the edge the converter samples on.
     - iq_error. The iq bench prints iq_error_rise_deg and iq_error_fall_deg for each band and takes the worst of both edges and every band (tests/test_measure.py holds an offset that splits the edges). The falling-edge error came from ripple on the shared vbn (doc/failures.md), and the outbufs' tail filter removes it: with no mismatch the three bands read within 0.02 deg on both edges (iq.py by hand on ec41baf with the outbuf of 824d774). The datasheet states that both edges are judged, so the converter may sample on either.
   * - R5-3
     - With the pump, detector and dump buffer alone and vctrl held, the offset of zero net charge sat at +4.2 ps at 0.35 V and -8.7 ps at 0.85 V at tt, and dump moved 20 to 34 mV from vctrl within every cycle, while the README gave a DC figure of 0.75 mV. The loop locked 17.3 ps off at 0.85 V at tt, and the spur was worst at a window end at every corner.
     - degrades margin
     - A dump node that holds vctrl through the pulses, and a transient check in the pump bench at 0.35 V, vmid and 0.85 V.
     - benches/pump/null.py (`make pump`, and a block of `make crossings`) drives the pump from the detector with div 30 ps early, on time and 30 ps late, fits the charge a cycle against the offset and prints the null, its slope and dump's excursion in lock. tests/test_pump_null.py checks its analysis on synthetic traces. The switches are a quarter as wide, the dump-side PMOS is trimmed and a 7.5 fF capacitor balances the dump switches' feedthrough (doc/failures.md, Pump). On d8697c7 the null reads -0.87 to +0.82 ps at tt, -2.56 to -2.04 ps at slow and +1.09 to +3.01 ps at fast, and -5.23 to +4.57 ps over the five crossings, against the aim of 2 ps (pump_null in signoff/pending), with dump within 2.6 to 9.4 mV of vctrl in lock. In CI on d3c6e05 ref_spur reads -76.31 to -70.30 dBc at tt, -75.11 to -67.71 at slow and -75.58 to -72.68 at fast over its three points, worst at 0.85 V, against -57.26 at worst on 33d341a, so the aim of -70 dBc is missed at slow (spur_aim in signoff/pending).
   * - R5-4
     - The specification's pump has a replica-bias op amp, and the plan read it as the dump buffer, so no loop set UP equal to DN at vctrl. The mismatch ran from +3.2% at 0.35 V to -1.6% at 0.85 V at tt, -4.3% at slow and 0.85 V, and 5.4 to 6.4% at three crossings.
     - a part of the specification missing
     - A scaled replica of the UP source and DN sink held at vctrl by an op amp that sets the DN bias, beside the dump buffer.
     - cells/rbamp.sp trims nbias until the replica's output (rep) sits at vctrl, and each sink group has its own cascode. benches/pump/static.py reads UP and DN within 0.62% at every code at 0.35, 0.60 and 0.85 V at tt, slow, fast and the five crossings on d8697c7. benches/pump/buffer_loop.py breaks the replica loop for .ac at tt, slow and fast, and benches/iref/startup.py times nbias after the release of hold, with hold released 1 us after pd as the sequencer does. In CI on d3c6e05 every loop row is met, the loop bench's block runs read 327.5 uA UP and 328.2 uA DN at tt and code 3, and step_agreement reads 17.36, 18.88 and 15.02% at tt, slow and fast.
   * - R5-5
     - The six varactor taps sit at 0.38 to 0.76 of vcc through 2 to 3 kOhm into 1 pF each, poles at 55 to 80 MHz, so vcc reaches the tank at about half of Kvco. 10 mV of vcc ripple at 20 MHz gives sidebands near -25 dBc (calculation).
     - degrades supply rejection
     - Taps filtered well below the loop's bandwidth or taken from a filtered reference, and vcc pushing in the osc bench and the datasheet.
     - The osc bench prints static pushing and pushing at 20 MHz in the preset band at every corner, once with the banks' feed on a steady source of its own, so the taps' share is shown apart from the cores'. banksupply (cells/banksupply.sp) feeds both ladders at 0.82 vcc from a reference filtered at 40 kHz, and benches/banksupply/banksupply.py gives its loop, start-up and the ripple that reaches the gates at every corner and crossing (doc/supply_notes.md). The taps' share at 20 MHz fell by 37.3, 35.8 and 30.3 dB at tt, slow and fast, but the sideband for 10 mV at 20 MHz stays at -26.2 to -27.7 dBc, because the gates also follow the tanks' common mode through their coupling capacitors (supply_sideband in signoff/pending). The datasheet gives pushing and the sideband.
   * - R5-6
     - The model package's tests passed with its register semantics broken: a relock that never asserted pd, LOCK_TOL's fields swapped, auto_recal from the wrong bit and loss of lock removed. A reference of 0 Hz ran at 250 MHz, a NaN reference or run time gave a result, and the spur bench's lock check passed a NaN.
     - hides a fault
     - Scenarios that check the states they pass through, tests for loss of lock, auto_recal and both LOCK_TOL fields, bad inputs that raise, and lock checks that fail on NaN.
     - tests/test_ip.py (relock needs LOCKED before the pd write and STANDBY after it, loss of lock with and without auto_recal, both LOCK_TOL fields, and a zero, negative, NaN or infinite reference or run time raise), tests/test_ip_faults.py, which applies each planted bug of tests/cases/faults to a copy of herqua and checks that those tests fail on it and pass on an unpatched copy, and tests/test_spur_lock.py for the spur bench's lock check with NaN figures. All pass on cf2ca18.
   * - R5-7
     - The datasheet's logic die area was printed by no bench, the area estimate typed in the bank's area and counted unknown models as zero, and the flow bench passed unindented unannotated drivers and VIOLATED slew, capacitance and fanout rows.
     - untrue figures
     - The flow prints the die area and fails on any VIOLATED row or unannotated driver, the estimate raises on an unknown model and reads the bank's area from a run, and the figures are rerun.
     - benches/flow/flow.py prints die_area_um2 and fails on a VIOLATED row, an unannotated driver that is not a clock-tree dummy load, or a missing section (tests/test_flow_report.py with garbled reports in tests/cases/flow). benches/area/estimate.py raises on an unknown model, takes standard cells from the kit's LEF and the bank's area from its GDS (tests/test_area_estimate.py). The datasheet's logic area (62325 um²) and the README's relock figures are those of CI on d3c6e05 and tests/test_ip.py on cf2ca18.
   * - R5-8
     - `make` installed nothing, the pip line of .ci/run fails on Debian's externally managed Python 3.13, and `make sim` without BENCH ran signoff with an empty bench name.
     - newcomer blocked
     - A requirements file that `make` and .ci/run both install from, in a way that works on the system Python, a `make help`, and a clear error for a missing BENCH.
     - requirements.txt is installed into the repository's own venv (.venv) by `make setup`, which every target needs and .ci/run calls. `make help` lists the targets, `make sim` without BENCH stops with a message, and `make iq-contributors` takes the worst sample of the kept iq run. `make` and `make test` were run in clean clones with an empty HOME (README, Set-up and use).
   * - R5-9
     - The model's register port lagged the RTL by up to two reg_clk periods: 13 of 60 seeded random register sequences read differently through the model and the RTL.
     - an integration hazard
     - The model takes writes from the third reg_clk edge after reset, reads STATUS through the same two flops and sends a write made during an open transfer in the next transfer, as the RTL does.
     - tests/test_registers.py runs 60 seeded random sequences of writes, reads and waits over every address through the RTL in Icarus and herqua.ip and compares them read for read. On cf2ca18 all 60 sequences and all 796 reads agree, against 15 of 60 sequences before, and no difference is listed.
   * - R6-1
     - phase_ok_lock asks for 0 ns of phase_ok low over the judged cycles, so a detector flag stuck high reads 0 at every corner, and nothing in sign-off showed that the flag can go low.
     - hides a fault
     - The loop bench reads the flag in the cycle that holds the preset's long DN pulse and prints no phase_ok figure when it stays high there, and a fault ties the flag's flop input high.
     - loop.py's long_dn_flag reads the flag from a quarter period after the first falling reference edge that follows the long DN until the next, and stops the bench when it is low for under half a period (tests/test_loop_phase_ok.py). On the kept waveforms of CI on d3c6e05 it reads 3.23, 3.31 and 3.16 ns low at tt, slow and fast. benches/cmos/pfd_bench.py --flag-check runs the detector alone for seven 4 ns cycles and prints phase_ok_stuck (0 on the cell, 1 with faults/phase_ok_stuck_high.patch), and signoff/herqua.toml's fault phase_ok_stuck_high runs that check through `command` and `says`, so the fault does not rerun the loop bench.
   * - R6-2
     - phase_ok_low_ns integrated a boolean array, whose neighbouring samples add as a logical OR, so every low interval read half its length.
     - untrue figure
     - Integrate a float and print enough digits that 1 ps of low time is not 0.
     - loop.py's phase_ok_low casts the flag to float and the bench prints phase_ok_low_ns to 0.1 ps. tests/test_loop_phase_ok.py holds flags low for 4 ns, 40 ns and about 1 ps, and never.
   * - R6-3
     - The qsign bench printed sign_errors = 0 and a settling time from the runs it could read when a run stopped early, and seven slips in judge() passed every test.
     - untrue figure
     - An unread run counts as a sign error, no figure is printed when a run fails, and settling is read only from runs that held their mode.
     - qsign.py's judge() counts a missing, short, garbled or NaN run as a sign error, and figures() prints nothing when any run was unread. tests/test_qsign_judge.py covers a late settle, a mode that flips and a segment without oscillation, and tests/test_qsign_slips.py applies each of the seven slips (tests/cases/qsign) to a copy and checks that a judge test fails on it. On the kept runs of CI on d3c6e05 the figures are unchanged (0 sign errors, 0.603, 0.658 and 0.635 ns at tt, slow and fast).
   * - R6-4
     - Reading rising edges only, dropping band 0, counting the rising edge twice or reading from t = 0 each passed every test and still gave phase_error_deg.
     - hides an error
     - The iq bench prints nothing unless it holds exactly three bands and two edges of values from the judged window.
     - iq.py's judged_figures refuses any other set of bands or edges, a run that did not reach its stop time or left its mode, and a window that is not the run's last 2 ns. tests/test_iq_judgement.py runs the analysis on tests/cases/iq/quadrature.txt, a table written by tests/cases/iq/quadrature_table.py with known rising and falling errors that differ inside and before the judged window. Sample 6 of CI on d3c6e05 reads 1.108 deg again from its kept files.
   * - R6-5
     - The buffer bench's analysis was untested, a replay was read without checking that it reached its stop time, and old data files could be read.
     - untrue figure
     - analyse() tested on synthetic waves with a known skew, the stop-time check in read_wave, and each deck's data file removed before its run.
     - tests/test_outbuf_analysis.py gives analyse() output skews that differ from the tanks' and between rising and falling edges, and tests read_wave on a cut table and seed_skews on both edges. outbuf.py and tank_drive.py clear their data files before their runs. CI's wall time, the other half of this finding, is still open: CI on 8f5dbbe took 64.2 minutes, 56 of them rows, after the ten-cycle transistor runs at slow and fast started beside the gain and settling runs and the filter, qsign and detector faults went to short checks, because the rows need 407 CPU minutes (ci_time in signoff/pending, README Run time).
   * - R6-7
     - The jitter estimate carried the oscillator's white device noise only, with no path for tail or core flicker through the sensitivity's mean, and did not say what it left out.
     - incomplete estimate
     - .noise of the pinned tank from 10 kHz to 100 MHz at every bias point, carried into phase by the sensitivity's mean, as a source of its own.
     - The model bench at tt on 27472b0 prints the flicker corner (0.26 Hz through the mean, 344 kHz with every bias point given the sign of the sensitivity), jitter_flicker_fs (0.006) and the jitter with and without it (0.2111 ps both). doc/phase_noise.png draws the flicker source and names what the estimate leaves out. tests/test_model.py and tests/test_tank_noise.py give the upconversion known 1/f³ levels and corners and refuse garbled flicker tables. With the 75 fF output buffer, the model bench in CI on 058bcdf gives a 1/f³ corner of 108 Hz (335 kHz with every bias point's worst sign) and 0.2113 ps with and without the flicker (0.2118 ps at that bound).
   * - R6-10
     - The divider bench found no operating point at fast_wcs on two commits, no pending row said so, and the bench wrote to one folder a corner whatever HERQUA_RUN said.
     - a check that cannot run
     - Trace the operating point and make it converge for a written reason, and take the run folder from HERQUA_RUN.
     - The solver's route through iref's start-up was the cause (doc/failures.md, CML buffers and dividers). The bench solves iref alone and seeds the whole deck from it, and converges on the first solver setting with 0 ratio errors at tt, slow, fast and the five crossings (d586643). netlists.run_folder takes SIGNOFF_DIR, then HERQUA_RUN (tests/test_netlists.py). `benches/crossings.py` at all five crossings on 9164853 (doc/crossings.md) passes every block at every crossing but the pump null, which pump_null keeps in signoff/pending, with 0 ratio errors and 0 sign errors everywhere, so crossings_qsign left signoff/pending. The model bench at fast_hot_low on the same cells, with its divider and wrong-mode runs seeded (a126b4a), runs to the end with the wrong mode held, so crossings_model left it too.
   * - R6-8
     - fold_junction judged the hv pmos folds against the hv card's VDB_MAX of 1.6 V, the lv card's figure, which the kit's own I/O level shifter exceeds by its whole 3.3 V supply.
     - a check that does not fit the device
     - Judge the hv devices' drain and source junctions against the I/O supply at which the kit's own cells use them, with that reference in the datasheet.
     - oscdeck's junction peaks judge sg13_hv against 3.3 V and sg13_lv against 1.6 V in the qsign and osc benches and benches/cml/device_peaks.py (tests/test_junctions.py). The folds reach at most 2.239 V (qsign at fast_hot_high, qsign.py by hand on 729b880, and again in the crossing run on 9164853). Datasheet, Device voltages.
   * - R6-6
     - The outbuf's followers cut off on every falling tank edge (least collector current 1.2 uA at tt, 0.1 uA at slow), because the 0.48 mA sink could not slew the 150 fF coupling capacitor and the pair's bases.
     - degrades margin
     - 75 fF coupling with 2 kOhm sinks, paid for by a 3.1 mA tail, 114 Ohm loads and a 0.1 mA bias divider. Its first landing lost the oscillator decks' operating points at slow in CI on 058bcdf, which Newton's path on the bank supply's seed caused; the operating-point settings gained a run without that seed and a neighbour's seed (doc/failures.md, Quadrature accuracy).
     - The buffer bench prints the followers' least and mean collector current at every corner and fails under a tenth (tests/test_outbuf_analysis.py). Before and after (`make outbuf-skew` on 502338b with each cell): least over mean 0.009 to 0.291 at tt, -0.011 to 0.197 at slow and -0.023 to 0.146 at slow_cold, the worst; at most 0.047 before and at least 0.146 after at all six corners (table in benches/cml/README.md); rising and falling edges 20.55 and 15.49 ps at tt and 23.63 and 19.03 ps at slow after. The iq row's worst of ten went from 1.108 to 1.389 deg (CI on 058bcdf, the same cell), inside both its limit and the stretch goal. At slow the osc, model, qsign and loop benches meet every row with the cell (`signoff sim` on 502338b with it as a local change); power at tt is in the README.
   * - R6-9
     - Power at slow had not been run since the coupling ratio of 1 and the follower output buffer, and the README and datasheet gave slow and fast figures of older cells, one of them as current.
     - an untrue figure in the documents
     - `make loop-corners` on the current cells, and the README and datasheet give power, the lock figure, counts, step agreement and wall time at every corner from that run.
     - `make loop-corners` on 9164853 (the cells of CI on 058bcdf, schematic with the extracted banks): 110.27 and 95.61 mW at slow and fast, 1.306 and 2.209 ps, no count error or wrong correction, step agreement 18.16 and 14.10%, 59.0 and 45.7 minutes. At slow a first run of 0.2 us read 5.902 ps while the loop was still settling, so the target now runs slow for 0.4 us (doc/failures.md, Loop). Power at tt is 102.21 mW (CI on 058bcdf). README, section Benches, and datasheet, section Power. The README and datasheet name the older cells behind every figure that was not rerun.
