Design review
=============

The plan was reviewed by reading before any design work, and its findings DR-1 to DR-11 were fixed in the plan. A second review of the fixed plan found the cases R2-1 to R2-5. Each row gives the failing case, its severity, the fix, and the test or run that covers it. Where that test belongs to the control logic or the phase-domain model, which are not built yet, the row says that it is not yet covered, and the case stands in signoff/pending.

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
     - The osc bench prints each band's reach and reach_min_mhz at every corner (88.6, 74.2 and 95.8 MHz at tt, slow and fast in the CI sign-off run on the schematic, so slow misses the plan's 75 MHz by 0.8 MHz in band 15). The model sweep and the logic case are not yet covered (logic and model not built).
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
     - One slow vctrl ramp per band with f(v) every 16 mV, staggered varactor bias.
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
     - The loop bench's wall time is in the README. With 154 npn13G2 and 463 MOS devices 1.0 us would take about three hours, so CI runs 0.25 us at typical, and at slow and fast the loop bench stops after its preset run because the two-run path serves there and is not built.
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
