Design review
=============

The plan was reviewed by reading before any design work, and its findings DR-1 to DR-11 were fixed in the plan. A second review of the fixed plan found the cases R2-1 to R2-5, and the review of the first transistor loop and of the plan revised after it found R3-1 to R3-14. Each row gives the failing case, its severity, the fix, and the test or run that covers it. Where that test belongs to the control logic or the phase-domain model, which are not built yet, the row says that it is not yet covered, and the case stands in signoff/pending.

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
     - The osc bench prints each band's reach and reach_min_mhz at every corner (89.2, 73.6 and 98.2 MHz at tt, slow and fast in the CI sign-off run on the schematic of commit 0c5e4f0, so slow misses the plan's 75 MHz by 1.4 MHz in band 15). The model sweep and the logic case are not yet covered (logic and model not built).
   * - DR-2
     - Bands 0 and 15 were never counted, a pinned loop read as locked and a loop that never locked raised nothing.
     - blocks the loop
     - Count the end bands, require phase_ok for lock, and time out 8 us after the search.
     - Not yet covered: the logic testbench is not built.
   * - DR-3
     - The lowest frequency misses 7.8 GHz at the fast corner.
     - misses range_low
     - Typical range of 7.35 to 8.65 GHz.
     - range_low and range_high from the osc bench at tt, slow and fast. The model and logic case at fast is not yet covered.
   * - DR-4
     - Phase margin under 50 deg at the ends of the Icp times Kvco range and at the R and C corners.
     - misses phase_margin
     - Icp from an rppd-referenced bias (iref gives a current proportional to 1/R, and the cp copies eight times it), pump current scaled from the band code.
     - Not yet covered: phase_margin is a model row.
   * - DR-5
     - The banks' capacitance at vctrl was left out of C2.
     - misses phase_margin
     - C2 in the lpf is 1.04 pF less the banks' capacitance at vctrl.
     - benches/qvco/bank_ac.py gives the banks' capacitance at vctrl, which sets the lpf's C2. The model's use of it is not yet covered.
   * - DR-6
     - Three tuning points miss the worst local Kvco.
     - degrades margin
     - f(v) every 16 mV or finer in every band, from an up and a down sweep with their lag removed, and staggered varactor bias.
     - The osc bench takes f(vctrl) every 16 mV or finer and prints each band's Kvco at vmid. The model's use of the local Kvco is not yet covered.
   * - DR-7
     - A wrong quadrature sign looks like a normal lock.
     - blocks the loop
     - qsign read after every start and while locked, every oscillator run seeds the wanted mode and fails in the wrong one.
     - Every run of the osc, iq and loop benches checks the sign and fails in the wrong mode. benches/qvco/start.py restarts with boost from the wrong mode. The logic case is not yet covered.
   * - DR-8
     - Standby could not be left through the register port, and iref did not start on pd release.
     - blocks relock from standby
     - ref, the clk divider and the logic stay on under pd, and iref starts on pd release.
     - benches/iref/startup.py at tt, slow and fast, from a supply ramp and with pd toggled. The logic case is not yet covered.
   * - DR-9
     - The register port was sampled by a clock the host never sees.
     - blocks the loop
     - reg_clk and a request and acknowledge handshake.
     - Not yet covered: the logic is not built.
   * - DR-10
     - Device limits were looser than the kit's and checked at DC only.
     - degrades margin
     - Card limits as instantaneous values.
     - The osc bench prints the peak Vce of every npn13G2 and the peak VDS and VGD of every MOS device at every corner.
   * - DR-11
     - The transistor loop bench overruns its time.
     - misses the lock rows
     - The loop bench runs only what it needs, then the transistor loop.
     - The loop bench's wall time is in the README. With 154 npn13G2 and 463 MOS devices 1.0 us would take about three hours, so CI runs 0.2 us after release at typical in one run with KLU, and at slow and fast the loop bench stops at once because the two-run path serves there and is not built.
   * - R2-1
     - Every oscillator run seeds the wanted mode, so a core that always starts in the wrong mode would pass every row.
     - blocks the loop
     - The coupling polarity (I takes Q inverted, Q takes I) gives the wanted mode the higher start-up gain.
     - benches/qvco/start.py in band 15 at tt, slow and fast: an unseeded start, a boosted start on a small wrong-mode seed, and a restart with boost from a firm wrong-mode start all end in the right sign.
   * - R2-2
     - A wrong sign seen while locked restarts only the band search, which then locks in the wrong mode for ever.
     - blocks the loop
     - A wrong sign while locked goes to the oscillator restart sequence, and locked needs qsign low.
     - Not yet covered: the rule is in the logic notes and the case is in signoff/pending.
   * - R2-3
     - phase_ok counted the pfd reset overlap, so it could stay low in perfect lock at slow.
     - blocks the loop
     - phase_ok is taken from the time when exactly one of UP and DN is high.
     - benches/cmos/pfd_bench.py at tt, slow and fast shows phase_ok high at 0 and 250 ps of error, with reset overlaps of up to 318 ps at slow, and low at 400 ps. The loop bench prints how long phase_ok was low over the last 20 reference cycles.
   * - R2-4
     - LOCK_WINDOWS of 4 or more always ends in cal_error.
     - blocks the loop
     - The timeout is 8 us plus LOCK_WINDOWS count windows.
     - Not yet covered: the rule is in the logic notes and the case is in signoff/pending.
   * - R2-5
     - Loss of lock judged by count alone can't see a loop slipping cycles 12 MHz off.
     - blocks the loop
     - Loss of lock also when phase_ok is low in a set number of windows.
     - Not yet covered: the rule is in the logic notes and the case is in signoff/pending.
   * - R3-1
     - The level shift in cmldiv_ls takes its gate drive from a PTAT current and stops at -40 C, so the divider gives no edge at fast.
     - blocks the loop
     - A gate drive that does not shrink with temperature, and a divider chain that divides from 7.2 to 9.2 GHz at every corner and temperature end.
     - Not yet covered: the divider bench is not built, and divider_temperature stands in signoff/pending.
   * - R3-2
     - Block benches biased from an ideal, temperature-flat leg.
     - misses lock_corners
     - Every block bench biased from cells/iref.sp with its real loads.
     - benches/pump/hold.py is biased from cells/iref.sp. benches/cml/cmlbench.py and benches/qvco/oscdeck.py still use the ideal leg and are not yet covered.
   * - R3-3
     - Icp follows the PTAT reference, so Icp R1 grows 1.33 times at slow, and Kvco is 1.3 times the plan.
     - misses phase_margin
     - Icp of 300 uA from a temperature-flat 1/R bias, icp_scale from the measured Kvco.
     - Not yet covered: the pump still runs 400 uA from the PTAT reference, and the crossover rows need the model.
   * - R3-4
     - Device peaks checked only at fast and cold, where the PTAT tails carry least current.
     - degrades margin
     - Peak check also at fast and hot, with margin.
     - Not yet covered: the crossing runs are not recorded yet.
   * - R3-5
     - Hold turned the pump's sources off, and their bias took 80 ns to return after release.
     - blocks lock_typical
     - Every source stays biased in hold, and the detector holds UP and DN low, so both sources run into the dump node.
     - benches/pump/hold.py at tt, slow and fast gives a first UP charge after release of 1.07 to 1.15 times the settled one. lock_typical from the loop bench at tt.
   * - R3-6
     - The whole transistor loop costs 10 s of wall time per ns, so 1.0 us takes three hours.
     - misses the lock rows and the CI time
     - 0.2 us after release at tt with KLU in one run that does not repeat the preset, and the two-run path at slow and fast.
     - The loop bench at tt (lock_typical, lock_count, lock_correction, power) with its wall time in the README. The two-run path at slow and fast is not built, and lock_corners stands in signoff/pending there.
   * - R3-7
     - The spur bench took band 7's Kvco at every corner, and reach was measured from 0.60 V rather than the corner's vmid.
     - degrades margin
     - The preset band's Kvco at its corner, and reach from the corner's own vmid.
     - Not yet covered.
   * - R3-8
     - Four slips in the measurement package passed its tests.
     - degrades margin
     - A record cut inside a number, a chirp whose answer needs the end of the record, and lock_error on more edges than its default.
     - Not yet covered: the three pytest cases are not written yet.
   * - R3-9
     - The osc bench takes about 65 CPU minutes a corner and CI ran 74 minutes.
     - misses the CI aim
     - The osc bench at 20 CPU minutes a corner or less, and the CI budget table in the plan.
     - The osc bench takes 13.0, 15.4 and 16.6 CPU minutes at tt, slow and fast (cpu_min in the CI run of commit 0c5e4f0). That CI run took 53.6 minutes, which still misses the 45-minute limit, and the README gives each bench's CPU minutes and the causes.
   * - R3-10
     - A start at vmid carries a frequency error that 0.2 us does not settle.
     - misses lock_typical and step_agreement
     - The tt reference is placed from the free-running loop at vmid, and the start's frequency error is printed.
     - The loop bench takes the reference period from the oscillator's crossings over the last divider periods of the preset, because the divider's delay still drifts there, and prints start_error_mhz. step_agreement needs the model and is not yet covered.
   * - R3-11
     - The count rows passed a dead divider and a silent pump.
     - hides a fault that blocks the loop
     - Every missing expected period counts in lock_count, and every cycle with under half the expected charge counts in lock_correction.
     - The loop bench's count_errors and wrong_corrections at tt, from the first ten cycles after release, with the pump's charge read through a zero-volt probe. divider_temperature is not built.
   * - R3-12
     - lock_correction flagged a healthy loop that settles off zero.
     - misses lock_correction
     - The error is measured from the corner's locked offset, and only errors above 5 ps are judged.
     - wrong_corrections at tt measures each cycle's error from the static phase error of the same run.
   * - R3-13
     - Kvco's corner spread leaves little of the crossover budget for the window.
     - misses bandwidth_low and bandwidth_high
     - The rows judge the bands and window points that lock between 7.8 and 8.2 GHz, and the window's local Kvco stays within 1.19:1 there.
     - Not yet covered: the model and the osc bench's local Kvco spread are not built.
   * - R3-14
     - The CI budget did not add up.
     - misses the CI aim
     - A corrected budget of about 280 CPU minutes with the tt loop as the critical path.
     - CI's wall time and each bench's CPU minutes are in the README. The tt loop bench took 48.2 CPU minutes against the budget's 38, and CI missed 45 minutes.
