# Design failures

Each entry is a failure met while designing, with its cause and its fix. All runs are schematic ngspice runs.

## Oscillator

- **Tank frequency far too high.** The first tank ran at 19.6 GHz in band 0 and 12.1 GHz in band 15. The tank parasitics were much smaller than assumed for a 0.5 nH coil with no fixed capacitor. Fixed with a 0.6 nH coil and 467 fF of fixed cap_cmim across each tank.
- **Banks loaded vctrl with more than C2.** With 0.5 um varactors and 250 fF coupling capacitors the two banks put 1.11 pF on vctrl, more than the whole 1.04 pF of C2, and the small coupling capacitor wasted varactor swing. Fixed with 500 fF coupling capacitors and 0.7 um varactors (0.35 to 0.88 pF across the window).
- **Pole on vctrl too low.** 20 kOhm gate feeds from a 50 uA ladder put a pole near 24 MHz. Fixed with 3 kOhm feeds, a 200 uA ladder and 1 pF on each tap (pole at 239 MHz or more).
- **Kvco peaked at the window centre.** Varactor taps 0.18 V apart gave 668 MHz/V at the centre of band 0 against 347 at the ends. Fixed with taps 0.28 V apart and varactors widened from 17 to 20 um to recover the reach of band 15.
- **Boost tail over vce_max.** An always-present boost tail sat at 1.73 V Vce when off at fast. Fixed by switching a second emitter resistor into the coupling tail and adding a 0.1 V rppd in every tail collector.
- **Unseeded start stopped at the first time point.** The bench's bias leg drew current with no supply. Fixed by ramping the leg with the supply.

## CML buffers and dividers

- **Buffer bias fell 0.6 V at slow.** Base current through 20 kOhm base resistors. Fixed with 5 to 10 kOhm and a larger sink current.
- **Buffer tails over vce_max at fast.** The conducting side follows the tank peak, so the tails reached 1.83 V. Fixed by AC-coupling the tank and biasing the pair 0.6 V below vcc.
- **Bias sinks over vce_max.** 2.11 V on the sinks and 1.63 V on the follower sinks. Fixed with an rppd in each sink's collector.
- **Level-shift pair out of range.** 1.82 V Vce at fast, then saturated at slow after the first correction. Fixed with a resistor shared by both loads.
- **Divider ran with no input.** cmldiv self-oscillated at 15 to 20 GHz with no tank signal, so band search could read a dead oscillator as fast. Fixed with an 80 mV rppd offset on the clkn follower (40 mV was not enough at slow).

## CMOS blocks

- **pfd reset pulse of 420 to 435 ps at tt.** sg13g2_dfrbp_1 takes about 250 ps from RESET_B to Q, and two inverters were added to it. Fixed by removing the inverters.
- **phase_ok stuck low.** The clear pulse of three inverters was too short to flip the flag latch. Fixed with a kit delay gate in the clear path.
- **phase_ok threshold under 250 ps at fast.** An rppd into cap_cmim ramp spread about 20% over corners. Fixed with rhigh into a PMOS gate capacitance (269 to 350 ps over corners).
- **lsup hv PMOS at 3.10 V at fast.** The released drain was kicked below ground through the gate capacitance. Fixed with 10 fF of cap_cmim on each cross-coupled drain.

- **Spur of -44.0 dBc at slow.** Each reset overlap of 360 to 540 ps carried a charge dipole of about 47 fC into vctrl, because the pump's PMOS output switch couples more gate charge than the NMOS one, and the loop settled with about 50 ps of static offset to cancel what was left. Fixed by gating the detector outputs with a delayed reset (overlap 151 to 318 ps over corners) and a 30 fF cap_cmim from the opposite switch gate to vctrl (-77 dBc at slow in the spur bench).
- **Two delay inverters in the gating were too few.** The pump's PMOS switch gates never reached ground in a 145 ps overlap, which gave -50 fC a cycle. Fixed with four.

## Pump, filter and reference

- **UP source never turned on.** The gates of the base segment's pass gate were swapped. Fixed.
- **DN current rose 9% over the window.** Poor output resistance of the lv NMOS sinks. Fixed with a wide-swing cascode whose reference device sits at the sinks' drain voltage.
- **DN fell at high codes and at 0.35 V at slow.** Too little headroom on the sinks and 0.14 V across the switches. Fixed with a 0.2 V cascode bias and wider switches.
- **Large vctrl ripple in the first spur run.** The pfd drove about 0.3 pF of switch gates. Fixed with an inv_8 on each switch gate, a 60 uA op amp and 4 pF on the dump node.
- **iref buffer at 1.63 V Vce at fast.** Fixed with 1 kOhm of rppd in its collector.

## Quadrature accuracy

- **I/Q error of 3.74 deg in one mismatch sample.** The kit draws one area factor per npn13G2 instance with a 10% sigma, whatever its Nx, so an Nx=4 core device mismatches as much as a single emitter. The cores and their tails gave about 2.9 deg of sigma. First fix: every qvco HBT built from Nx=1 units, which left two of ten samples at 3.21 and 3.24 deg, about half of it from the output buffers' pairs. Second fix: the outbuf pairs built from Nx=1 units too. The ten samples are then redrawn, and two of them read 3.88 and 5.15 deg, so the row stays open (see signoff/pending). The three attempts gave 3.74 deg (first cut, two samples run), 3.24 deg and 5.15 deg as the worst sample.

## Loop

- **Whole-loop operating point did not converge.** With every block as transistors, ngspice's operating point failed (gmin and source stepping both failed), although each of the pump with the reference, the CMOS dividers with the detector and the oscillator with the CML chain converges with bring-up models for the rest. A start from a 2 ns supply ramp with uic was tried next, but iref took 25 ns to start, and meanwhile the unbiased op amp and the pump's internal nodes pulled the preset filter down to 0.35 V, which hold then needs R1 C1 times several to restore. Fixed by pinning every node to the three parts' operating points while ngspice finds the initial solution.
- **Preset run too short.** A 16 ns preset gave only two divider edges to place the reference. Fixed with 24 ns.
- **ngspice repeats the last time point.** A run that ends on a breakpoint writes its last line twice, which the table reader refused as time that does not increase. Fixed in the reader, which now drops an exact repeat.
- **Loop not settled 0.15 us after release at tt.** The phase error rose from 35 to 229 ps in the first 100 ns and was still 149 ps at 150 ns, while vctrl first fell from 0.60 to 0.56 V although the detector asked for UP. In hold the pump turned its sources off at their gates, and after release their bias took about 80 ns to come back, so the loop started with a large disturbance. The bring-up runs showed the same from the first row with the transistor pump. Fixed by keeping every source biased through hold and holding the detector's outputs low, so both sources run into the dump node (benches/pump/hold.py: the first UP charge after release is 1.07 to 1.15 times the settled one at tt, slow and fast). The whole loop at tt then held 2.06 ps over its last 20 cycles 0.2 us after release with the first form of the fix below (by hand), and 2.46 ps with the final form and a 57 ps start (CI).
- **Hold gating moved the pump's charge balance.** The first fix gated the pump's four switch drivers with hold through nor2 and nand2 gates, which slowed the UP switch's turn-on against DN's, so the spur bench at tt locked 16.2 ps off and read -64.4 dBc (-85.9 dBc and 11.7 ps before). Tristate inverters as drivers were worse, at -58.4 dBc and 26.9 ps. Hold on a third input of the detector's output gates gave -73.6 dBc. Fixed by taking hold into the last gate of the detector's overlap timer, which leaves every edge that starts a pulse as it was (-84.2 dBc and 12.1 ps).
- **Operating point of the detector part failed.** With hold in the detector, the operating point of the CMOS part of the loop no longer converged, because the bring-up pump holds vctrl only while hold is high and Newton started with hold low. Fixed with a nodeset on hold in those runs.
- **Reference placed from a drifting divider.** After the pinned start the divider's delay still shrinks by 1 to 9 ps a period for about 30 ns, so a reference placed from the mean divider period started 13 MHz off at the oscillator and the loop settled slowly. Fixed by taking the reference period from the oscillator's own crossings over the same divider periods (start error -0.07 MHz) and carrying the divider's edges on with its last period.
- **No divider edge at fast in the preset run.** With band 11 at fast, the oscillator ran at 8.006 GHz in the right mode, but div never crossed mid-rail in 24 ns from the pinned operating point. The cause is the level shift in cmldiv_ls, whose gate drive comes from a PTAT current and is too weak at -40 C (design review R3-1). Not fixed yet.
- **Spur bench missing cells.** The bench's short qvco run uses the oscillator deck, whose divbufs, outbufs, cmldiv and qsign were not in the bench's cell list, so ngspice stopped on an unknown subcircuit under sign-off. Fixed in signoff/herqua.toml.
