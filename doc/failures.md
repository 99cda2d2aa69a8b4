# Design failures

Each entry is a failure met while designing, with its cause and its fix. Runs are schematic ngspice runs except under Bank layout.

## Oscillator

- **Tank frequency far too high.** The first tank ran at 19.6 GHz in band 0 and 12.1 GHz in band 15. The tank parasitics were much smaller than assumed for a 0.5 nH coil with no fixed capacitor. Fixed with a 0.6 nH coil and 467 fF of fixed cap_cmim across each tank.
- **Banks loaded vctrl with more than C2.** With 0.5 um varactors and 250 fF coupling capacitors the two banks put 1.11 pF on vctrl, more than the whole 1.04 pF of C2, and the small coupling capacitor wasted varactor swing. Fixed with 500 fF coupling capacitors and 0.7 um varactors (0.35 to 0.88 pF across the window).
- **Pole on vctrl too low.** 20 kOhm gate feeds from a 50 uA ladder put a pole near 24 MHz. Fixed with 3 kOhm feeds, a 200 uA ladder and 1 pF on each tap (pole at 239 MHz or more).
- **Kvco peaked at the window centre.** Varactor taps 0.18 V apart gave 668 MHz/V at the centre of band 0 against 347 at the ends. Fixed with taps 0.28 V apart and varactors widened from 17 to 20 um to recover the reach of band 15.
- **Boost tail over vce_max.** An always-present boost tail sat at 1.73 V Vce when off at fast. Fixed by switching a second emitter resistor into the coupling tail and adding a 0.1 V rppd in every tail collector.
- **Unseeded start stopped at the first time point.** The bench's bias leg drew current with no supply. Fixed by ramping the leg with the supply.
- **Local Kvco across the window spread 1.37 to 1.59:1.** The staggered taps flatten the middle of the tuning curve, but Kvco still falls towards the window ends (465 MHz/V mid-window against 294 to 387 at the ends in band 2 at slow), so over the points that lock between 7.8 and 8.2 GHz the spread is 1.37, 1.59 and 1.40 at tt, slow and fast against the 1.19 that the crossover rows need. No pump code table can hold the crossover inside 3.5 to 6.5 MHz with it. Each slice's large-signal C-V step is about 0.35 V wide in vctrl at the tank's 0.22 to 0.33 V swing, and the ladder moves every tap by 5% with vcc, so the three steps 0.28 V apart left the window ends on the flanks. Six slices 0.15 V apart were estimated first from a sum of single-slice large-signal C-V curves at each corner (spread 1.23, 1.40 and 1.46 at tt, slow and fast), which still peaks mid-window. Fixed with six slices on taps 0.19 V apart (0.95 to 1.90 V), the inner four 12.7 um and the outer two 15.3 um, and 444 fF of fixed capacitance: the osc bench reads 1.043, 1.086 and 1.118 at tt, slow and fast (osc.py on 4a5a5ee, schematic), and 1.034, 1.082 and 1.105 with the sweep correction on all six gates (CI on ef4cbcb). The banks' load on vctrl at vmid rose from 0.30 to 0.41 pF a bank at tt, because the outer slices sit fully on or off in the window and carry capacitance without gain. The lpf's own C2 went from 0.44 to 0.22 pF, so C2 with both banks stays at 1.04 pF at tt.
- **Coupling tails over 1.6 V of Vce while oscillating at fast.** Their quiescent Vce is 1.49 V at fast and hot and 1.54 V at fast, but the core emitter node rises by about 0.17 V in oscillation, so the tails average 1.68 to 1.69 V (peaks 1.87 V) with their bases on a decoupled node. An off bank switch reaches 2.983 V of VGD at fast and hot. Fixed with npn13G2v tails (next entry).
- **Core tails over the kit's vce_max.** The osc bench's band 0 runs read 1.650, 1.755 and 1.765 V of peak Vce at tt, slow and fast (CI on c7a0423), on the core tails at tt and fast and on outbuf's pair device XQn1 at slow. At the crossings a core tail averaged 1.637 V at fast_wcs and a coupling tail 1.690 V at fast_hot_high. A first attempt built the core and coupling tails from npn13G2v units, whose card allows 2.2 V of Vce, over 48, 96 and 110 Ohm of emitter rppd. It read 1.485 V at tt on the npn13G2 devices, but slow and fast were not run and the outbuf pair stayed over 1.6 V at slow, so it was not kept. Fixed in three steps:
  - the four qvco tails are npn13G2v units over 48 Ohm (core), 96 Ohm (coupling) and 116 Ohm (boost resistor), which hold the operating-point tail currents at tt within 0.05% of the npn13G2 tails (3.782 and 1.893 mA, 2.986 mA with boost). At slow and fast the core tails carry 1.2% less and 1.4% more than before. The 0.1 V collector rppd are gone, so the tails have that much more headroom at slow and cold;
  - outbuf's pair is biased from an rppd divider and its tail is npn13G2v (entries under CML buffers and dividers);
  - divbuf's pair is biased from a divider too, because with outbuf fixed its xqn read 1.696 V at slow (signoff sim on 26a2451).

  `signoff sim signoff/herqua.toml osc --corner C` on dbe0710 (schematic cells with the extracted bank) then reads:

  | figure | tt | slow | fast |
  |---|---|---|---|
  | range, GHz | 7.363 to 8.745 | 7.125 to 8.417 | 7.638 to 9.048 |
  | least band overlap, % | 141.8 | 124.3 | 163.6 |
  | worst local Kvco spread between 7.8 and 8.2 GHz | 1.034 | 1.080 | 1.109 |
  | vce_peak_v, npn13G2, V | 1.417 (xiref.xqf) | 1.422 (xoutbuf_i.xqn1) | 1.573 (xiref.xqf) |
  | vce_operating_v, npn13G2, V | 1.400 (xiref.xqf) | 1.191 (xdivbuf_i.xqn) | 1.567 (xiref.xqf) |
  | vcev_peak_v, npn13G2v, V | 1.714 (xqvco.xq3a) | 1.616 (xqvco.xq16a) | 1.818 (xqvco.xq3a) |
  | vcev_operating_v, npn13G2v, V | 1.615 (xqvco.xq13a) | 1.513 (xqvco.xq16a) | 1.725 (xqvco.xq3a) |

  The crossings read at most 1.573 V of operating and 1.579 V of peak Vce on an npn13G2 (iref's buffer xqf at fast_wcs), and at most 1.802 and 1.933 V on an npn13G2v (coupling tails at fast_hot_high), in doc/crossings.md. The highest npn13G2 is now iref's buffer, which no change here touched, with 21 mV to spare at fast_wcs.
- **No lasting wrong mode in band 0 at fast and hot.** Kicked into the wrong mode with 3 mA, six times the wanted-mode kick, and without boost, band 0 turned to the wanted mode within about 3 ns at fast_hot_low and fast_hot_high, as band 11 does in the model bench. qsign followed the mode it was in, high and then low, but the qsign bench cannot judge a run that leaves its seeded mode and counts it as a sign error, so it reads 1 at both crossings (Crossings, section Quadrature sign). Not fixed, outside the sign-off corners.

## CML buffers and dividers

- **Buffer bias fell 0.6 V at slow.** Base current through 20 kOhm base resistors. Fixed with 5 to 10 kOhm and a larger sink current.
- **Buffer tails over vce_max at fast.** The conducting side follows the tank peak, so the tails reached 1.83 V. Fixed by AC-coupling the tank and biasing the pair 0.6 V below vcc.
- **Bias sinks over vce_max.** 2.11 V on the sinks and 1.63 V on the follower sinks. Fixed with an rppd in each sink's collector.
- **outbuf pair over vce_max at slow.** The pair's base bias was the PTAT sink current through 3 kOhm from vcc, which at slow (125 C, wcs rppd) put it 0.92 V below vcc, so the tail node sat low and the off side's XQn1 reached 1.755 V in the osc bench (CI on c7a0423) and outbuf's npn13G2 devices reached 1.833 V in device_peaks.py at 0.9 V of tank swing. Fixed with a divider of 2.75 and 9.75 kOhm rppd from vcc, 0.58 V below vcc at tt, which gives 1.422 V at slow in the osc bench (signoff sim on dbe0710). device_peaks.py reads at most 1.519 V on outbuf's npn13G2 devices at tt, slow, fast and the five crossings (at fast_hot_low and fast_hot_high with outbuf alone in the deck, see below).
- **divbuf pair over vce_max at slow.** divbuf had the same PTAT bias, and with outbuf fixed its xqn set the osc bench's peak at slow, 1.696 V (signoff sim on 26a2451). Fixed with a divider of 5.5 and 19.5 kOhm rppd from vcc, 0.57 V below vcc at tt: 1.191 V of operating Vce at slow in the osc bench (signoff sim on dbe0710), and at most 1.597 V on divbuf's npn13G2 devices in device_peaks.py at tt, slow, fast, slow_cold, slow_bcs and fast_wcs (0.9 V of tank swing, above the oscillator's own). The divider chain divides by 8 at 7.2, 8.0 and 8.8 GHz at tt and stays still without input (divider_chain.py on dbe0710).
- **npn13G2v tail slowed outbuf's rising edge.** Ten npn13G2v units with the kit's default 2.5 um emitter over 35 Ohm gave a 20-80% rise of 17.47 ps at tt and 17.41 ps at fast, against 15.65 and 13.66 ps with the npn13G2 tail. With the divider bias and npn13G2 units the rise was 15.91 and 14.29 ps, so the tail device set it (outbuf_edges.py on copies of the cells). Fixed with 1 um emitters, the shortest the kit draws, over 30 Ohm for 5.09 mA at tt. outbuf_edges.py on dbe0710 (schematic, 60 fF and 10 fF of wire a side) reads:

  | figure | tt | slow | fast |
  |---|---|---|---|
  | rise and fall, 20-80%, ps | 15.75, 13.84 | 19.04, 17.24 | 13.63, 11.60 |
  | the same before, ps | 15.65, 14.02 | 19.28, 17.53 | 13.66, 11.97 |
  | swing per side, V | 0.445 | 0.537 | 0.364 |
  | the same before, V | 0.444 | 0.563 | 0.358 |

  The swing at slow is 5% smaller because the new tail carries 5.84 mA there against 6.17 mA.
- **Device peak bench without an operating point.** With the npn13G2v tail in outbuf, device_peaks.py stopped at slow: Newton's first steps drove an HBT's self-heating node to NaN. Fixed as in the osc bench, by seeding the deck with its operating point without self-heating as a .nodeset. At fast_hot_low the whole deck still finds no operating point, as it did on the cells and script of e276f15, and outbuf was run there in a deck of its own. Not fixed.
- **Level-shift pair out of range.** 1.82 V Vce at fast, then saturated at slow after the first correction. Fixed with a resistor shared by both loads.
- **Divider ran with no input.** cmldiv self-oscillated at 15 to 20 GHz with no tank signal, so band search could read a dead oscillator as fast. Fixed with an 80 mV rppd offset on the clkn follower (40 mV was not enough at slow).
- **Level shift dead at -40 C with the real reference.** The hv PMOS fold took its gate drive from the PTAT tail through 1.07 and 2.33 kOhm, 1.02 V at 27 C but 0.8 V at -40 C, so the fold barely turned on and the divider output stuck at 1.26 V at fast (8 ratio errors in the divider bench). Fixed with hv PMOS diode loads that the fold mirrors 3:1, so the gate drive is whatever the PMOS needs to carry the tail current and rises where its threshold rises (1.10 V at fast and -40 C, 1.21 V at slow and -40 C).
- **qsign slow to resolve at slow and -40 C.** qsign's hv PMOS fold took its gate drive from the PTAT tail current (0.1 mA) through a shared 2.5 kOhm and a 7 kOhm rppd a side, which gave the on side 0.73 V at the slow_cold crossing, so the fold ran in subthreshold. With q high at the operating point, the wanted-mode runs of the qsign bench brought q low only 9.07 to 9.16 ns after the start, in bands 0, 8 and 15 (3 sign errors in the bench's first form, a 12 ns run judged from 8 ns, qsign.py by hand at slow_cold on the cells of e276f15, schematic with the extracted bank). Fixed with the diode-load fold of cmldiv_ls: each switch pulls its current from an 8 um hv PMOS diode that the 2 um fold mirrors 4:1, so the gate drive is whatever the PMOS needs and is 1.20 V on the on side at slow_cold (a 3 ns run of the same band 0 deck on 7042eb6). The bench then reads 0 sign errors at slow_cold with q settled within 0.685 ns (Crossings, section Quadrature sign). The off diode floats up towards vcc. An operating point of qsign alone with its inputs held (cells of 7042eb6) puts it 0.40 V below vcc at fast and 0.08 V below at fast_hot_high, which leaves the off switch at 1.28 and 1.29 V of Vce, and the bench reads at most 1.19 V on the shifter switches in its 10 ns runs at fast (signoff sim on 859aeb2).
- **qsign fold PMOS drain over the junction limit.** The fold PMOS (XPfp, XPfn) has its body at vcc and its drain on an hv NMOS diode, so its drain junction sees up to 2.24 V (qsign at fast_hot_high), over the hv card's VDB_MAX of 1.6 V, which is the lv card's figure and which the kit's own sg13g2_LevelUp exceeds by the whole I/O supply. Fixed in the benches: sg13_hv junctions are judged against the kit's 3.3 V I/O supply and sg13_lv junctions against 1.6 V (datasheet, Device voltages). Holding the drains within 1.6 V of vcc was weighed and rejected, because every way found either starves the on-side fold at slow_cold or adds current.
- **CML device-peak deck without an operating point at fast_hot_high.** The .nodeset seed of the state without self-heating did not keep Newton on iref's xq1, and the bench of 8f5dbbe failed the same way. Fixed by pinning every net with .ic and releasing the pins at the first time step, as the divider bench does. The figures at the other corners moved by at most about 4 mV.
- **Divider bench without an operating point.** The kit flip-flop at the detector input and tspc_div2 fed from the dynamic output of tspc_div4 stopped ngspice's operating point at tt. Fixed by bringing the halver's supply up over the first 50 ps and a 10 GOhm shunt on every node. After iref gained its Vbe/R leg, the operating point failed again at slow (-40 and 125 C) and at fast and 125 C. The cause is the HBT self-heating: Newton's first steps put watts into some npn13G2, its thermal node overflows to NaN ("The temperature limiting function received NaN"), and every node goes NaN, so gmin and source stepping fail too. With selft=0 on every npn13G2 the same deck converges in seconds at all five points. Neither suspect was the cause: a 10 MOhm leak on the Vbe leg node, load offsets that decide each CML master latch, and pins on the latch outputs all still failed, and iref alone converges at every corner. The Vbe leg only moved Newton's path. Fixed in the bench's start, as the loop bench does: the operating point is first solved with self-heating off, every net is pinned to it with .ic while ngspice finds the real deck's initial solution (only the device-internal and thermal nodes free), and the pins are released at the first time step. No cell changed. The bench then divides with 0 ratio errors at 7.2 and 9.2 GHz at slow and fast, -40 and 125 C, and the ptat_gate_drive fault gives 8 at slow and at fast, both at -40 C.
- **Divider bench without an operating point at fast_wcs.** The operating point without self-heating failed at fast_wcs with every node NaN after gmin stepping, source stepping and a transient start (crossing runs on bde38d0, 5857f0c and ead93be), and from d3c6e05 on it converged only on the second solver setting. The deck has an operating point, and a 10 GOhm against an 11 GOhm node shunt decided whether Newton found it, because its route had to bring iref's self-biased core from zero current to its running state with the whole chain on vbn. With iref replaced by a source on vbn, or its nets seeded in the running state, the deck converged on the first gmin stepping, and seeded in its dead state it failed. Fixed in the bench: iref is solved alone first and its nets seed Newton's first pass of the whole deck (.nodeset). No cell changed. The deck then converges on the first setting at tt, slow, fast and the five crossings, with 0 ratio errors at each (make sim and divider.py by hand on d586643). It still needs its 10 GOhm node shunt, without which it fails at fast_wcs even when seeded.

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
- **Icp followed the PTAT reference.** Icp was a copy of the PTAT/R reference, 400 uA at tt, 474 at slow and 350 at fast, so Icp R1 was 1.33 times typical at slow. Fixed with a Vbe/R leg in iref mirrored into a PTAT share from the core, which gives the pump a current that is flat with temperature and goes as 1/R of rppd (ibcp 49.6, 44.5 and 55.7 uA at tt, slow and fast, within 2% over -40 to 125 C), and a 300 uA pump at its base code. Icp R1 is now 2.43, 2.44 and 2.45 V at tt, slow and fast.
- **iref start-up from zero supply at -40 C.** The new Vbe leg's node conducts nothing at zero supply, so the start-up bench's initial operating point failed. Fixed in the bench by starting the supply ramp at 50 mV.
- **Hold bench settle times included iref's start.** The deck used uic, so the operating point was never solved and iref started inside the run. Fixed by dropping uic, so the .ic lines seed the operating point.
- **Spur worse with the 300 uA pump.** ref_spur went from -84.2, -76.8 and -82.5 dBc to -74.6, -62.3 and -78.0 dBc at tt, slow and fast, and slow now presets band 2 from its own vmid of 0.57 V. The larger UP and DN mismatch and dump offset at slow fit the change, which was not traced further. It still meets -45 dBc.
- **iref's Vbe transistor over 1.6 V of Vce.** The new Vbe leg's npn13G2 had its collector on the gate node of the follower, 1.71 V at tt, 1.78 V at fast and 1.89 V at slow and cold, over the card's vce_max at its operating point (seen as the osc bench's worst operating Vce and at two crossings). Fixed with a 41 kOhm rppd in its collector (1.21, 1.39 and 1.50 V), which leaves ibcp within 0.1%.
- **Dump node 13 to 52 mV off vctrl at the window ends.** With the pump idle, the single-stage follower held dump 12.6 to 22.7 mV above vctrl at 0.35 V and 12.6 to 52.0 mV below it at 0.85 V over the corners and crossings (benches/pump/static.py). The pump's idle UP-DN difference, up to 18.7 uA at fast_hot_low, flows through the buffer, whose transconductance was 0.6 to 0.9 mS, and its 28 dB of gain left its mirror's balance point 10 to 15 mV away at the window ends. In the spur bench at slow this left the loop locked 65 ps off at 0.85 V. Three two-stage attempts came first:
  - simple mirrors into one internal node and a Miller-compensated PMOS output gave 55 dB, but that node's level could not suit both input pairs (+23 mV at 0.35 V at fast_hot_low);
  - diode-loaded pairs mirrored into the internal node with a 5% trim held 3 mV, but the phase margin was 2 to 28 deg at fast and the output PMOS ran out of headroom at 0.85 V at slow (-7.4 mV);
  - a folded cascode with its mirror at the bottom sat at 2.5 to 4.6 mV at fast_hot_high, because the mirror's gate was 0.3 to 0.5 V from the output gate, and with 1 um devices its phase margin was 36 to 47 deg.

  Fixed with a rail-to-rail folded cascode whose mirror sits on top at the output transistor's length and density, a current switch that hands the PMOS pair's tail to the NMOS pair above mid-window, and a PMOS output stage of 155 to 225 uA with a 0.49 pF Miller capacitor and a 1.56 kOhm nulling resistor, biased from 20 uA. Dump now sits within 0.75 mV of vctrl at every corner and crossing, the buffer's loop gain is 55 to 76 dB with at least 54.8 deg of phase margin (benches/pump/buffer_loop.py, fast at 0.60 V), and the idle vdd current rose by 128 uA at tt. After a 200 ps pulse dump is back within 2 mV of vctrl 7 to 18 ns later at tt, slow and fast, where the old buffer never came within 2 mV in the 30 ns that follow (benches/pump/hold.py --pulse, on a0a2b52 and on a copy with the old buffer). The cp.sp comment that claimed 1.5 ns was wrong and is gone.
- **No loop matched UP to DN at vctrl.** The DN sinks were centred on UP at vmid by a reference device 2.5% wider than their density, so at tt and code 3 UP ran 3.16% above DN at 0.35 V, 0.67% at 0.60 V and 1.63% below it at 0.85 V (benches/pump/static.py on 5857f0c), 4.3% at slow and 0.85 V, and 5.4 to 6.4% at three crossings. Fixed with replica bias: three UP fingers and three DN fingers, each with an on switch and the DN one with its cascode, meet at rep with 1 pF, and rbamp, a quarter-scale copy of the dump buffer's folded-cascode first stage, trims nbias until rep sits at vctrl. The first form kept one cascode for every sink. Code 0 then matched within 0.54% at tt, but code 3 read +1.38% at 0.35 V at tt and +2.19% at slow, because the sinks' common drain fell as the code added current through that cascode and the replica holds one drain voltage. A cascode for each sink group, at the replica's density, fixed that: UP and DN now agree within 0.62% at every code and level at tt, slow, fast and the five crossings (static.py on d8697c7). The replica loop has at least 80.2 deg of phase margin and 20 to 34 dB of gain at tt, slow and fast, and the dump buffer keeps at least 58.5 deg with the smaller switches (benches/pump/buffer_loop.py on d8697c7).
- **Replica slow to start.** After pd release rep started near ground and slewed on the replica's few microamperes of imbalance into its 1 pF, so nbias came within 2 mV of its final value 457 ns after the release at tt and 642 ns at slow_cold (benches/iref/startup.py with hold low). Fixed by tying rep to dump in hold, which the sequencer keeps high from pd until the loop is released. nbias now settles 0 to 28 ns after the release of hold at tt, slow, fast, slow_cold and fast_hot_high (startup.py on d8697c7, with hold released 1 us after pd as the sequencer does).
- **Net-charge null moved 20 ps over the window.** With the detector driving the pump and vctrl held by a source, the offset of zero net charge read +9.07, +2.23 and -10.94 ps at 0.35, 0.60 and 0.85 V at tt (benches/pump/null.py on 8484e98), and dump moved 18 to 31 mV from vctrl through each pulse at zero offset. With dump held by an ideal source the charge at zero offset still ran from -4.2 fC at 0.35 V to +2.5 fC at 0.85 V, so the switches made most of it. At each window end one switch polarity has little gate drive, and how much charge its gate and junctions trade with vctrl at each edge moves with vctrl. Attempts on copies of the cell at tt, given as the charge at zero offset at 0.35, 0.60 and 0.85 V against -4.6, -1.2 and +4.4 fC:
  - PMOS switch drivers with a quarter-strength pull-up, so that each PMOS switch turns off late: -25.3 fC at 0.35 V and -24.8 fC at 0.85 V;
  - cross-coupled NOR and NAND drivers in which no switch turns off before its twin is on: -38.5, -27.2 and -9.3 fC;
  - inv_16 drivers for faster gate edges: -8.6, -5.1 and +6.2 fC;
  - switches twice as wide: -41.8 fC at 0.35 V;
  - NMOS switch drivers with a quarter-strength pull-down: +0.7 and +4.5 fC at 0.35 and 0.85 V;
  - switches half and a quarter as wide: -2.6, -1.4 and +1.2 fC, and -3.0, -2.5 and -0.5 fC;
  - with quarter-width switches, the dump-side PMOS at 25 um against the output switch's 30 um: +0.2, +0.3 and -0.1 fC.

  Fixed with switches a quarter as wide (30 and 16 um), the dump-side PMOS at 26 um and the feedthrough capacitor scaled to 7.5 fF. The null now reads +0.82, -0.22 and -0.87 ps at tt, -2.04, -2.09 and -2.56 ps at slow, and +3.01, +1.76 and +1.09 ps at fast (null.py on d8697c7), so the aim of 2 ps is missed by 1.01 ps at fast and 0.35 V and by 0.56 ps at slow. The dump-side width moves the null by 2.7 ps a micrometre at slow and 1.2 at fast (24 and 26 um), which leaves no width that holds both within 2 ps. Four times wider switches moved the charge by 9 fC a cycle over the window at tt, these by under 2 fC.
- **Dump 13 to 15 mV off vctrl through every pulse with the small switches.** The dump-side switches kick dump by the same gate charge difference that xcft returns on the vctrl side. A 7.5 fF cap_cmim from gupo to dump halved it at zero offset at tt (-7.5, -5.1 and +3.9 mV at 0.35, 0.60 and 0.85 V against -14.8, -12.9 and +14.6 mV). A 2 pF dump capacitor gave -5.4, -3.7 and +4.6 mV, 1.5 pF with the 7.5 fF gave -6.0, -3.9 and +3.0 mV, and 10 fF gave -8.7 mV at 0.35 V. Kept the 7.5 fF with 1 pF. In lock (the run nearest the null) dump now stays within 4.1 to 7.7 mV of vctrl at tt, slow and fast (null.py on d8697c7).
- **Block runs read DN 9% low with replica bias.** The loop and model benches read the pump's currents from a supply ramp with hold low, so the replica started from ground and had not settled at 250 ns: DN read 298.81 uA against UP's 329.33 uA at code 3, the model took a 9% mismatch, and step_agreement read 26.91% at tt against 20% (`signoff sim signoff/herqua.toml loop --corner tt` on 18c3b07). Fixed by holding the pump through the first 100 ns, as the sequencer holds it after pd: 327.54 and 328.24 uA (the loop bench's pump_current at tt by hand on b9fda98). The detector's delay run starts the same way, and the settling run now keeps rbamp.

## Quadrature accuracy

- **I/Q error of 3.74 deg in one mismatch sample.** The kit draws one area factor per npn13G2 instance with a 10% sigma, whatever its Nx, so an Nx=4 core device mismatches as much as a single emitter. The cores and their tails gave about 2.9 deg of sigma. First fix: every qvco HBT built from Nx=1 units, which left two of ten samples at 3.21 and 3.24 deg, about half of it from the output buffers' pairs. Second fix: the outbuf pairs built from Nx=1 units too. The ten samples are then redrawn, and two of them read 3.88 and 5.15 deg, so the row stays open (see signoff/pending). The three attempts gave 3.74 deg (first cut, two samples run), 3.24 deg and 5.15 deg as the worst sample.
- **I/Q error rose with the npn13G2v tails.** After the qvco and outbuf tails became npn13G2v and the buffer pairs took their bias from dividers, the ten samples read 4.978 deg at worst (sample 9), six of them within 3 deg and 2.98 deg rms, against 4.615 deg, eight within 3 and 2.78 rms before (signoff sim on 415eb76, against CI on c7a0423). The kit draws in instance order, and instances were added to and removed from qvco, divbuf and outbuf, so most devices of a sample now take other draws. Whether the rise comes from the draws or from the circuit was not traced. After qsign's fold gained two devices, CI on 52db396 read 3.993 deg at worst (sample 9), seven within 3 deg and 2.45 deg rms, so ten samples move by about a degree with the draws alone. In that sample 9 the qvco tails (-2.30 deg) and core pairs (-1.48 deg) set the error at band 0 and the outbufs only -0.48 deg (doc/iq_contributors.md), where on 25883d2 the outbufs led. Not fixed, and the row was already open.
- **Two iq samples without an operating point.** With the six-slice bank, mismatch samples 3 and 9 of the CI run of commit ef4cbcb stopped at the operating point in all three bands, as the divider bench had: Newton's first steps drove an npn13G2's self-heating node to NaN. Fixed as in the divider bench, by solving the operating point with selft=0 on every npn13G2 and pinning every net to it while ngspice finds the real deck's initial solution, on Sparse because KLU refuses .ic on nets that touch only rppd terminals. All ten samples then run (signoff sim on e67a7f5), and the eight that ran before move by at most 0.11 deg. The worst sample is now sample 3 at 5.44 deg.
- **Crossing starts without an operating point.** In the crossing run on the cells of af53fc7 both band 15 sweeps of the osc bench stopped at the operating point at fast_hot_high, on an npn13G2 self-heating node that went to NaN, and band 0 did the same at fast_hot_low on KLU. The divider bench's operating point without self-heating did not converge at fast_wcs. The osc bench now seeds each sweep with its own operating point without self-heating, as .nodeset lines that leave out the nets only rppd terminals touch, and every sweep starts at both crossings. A pinned .ic start from the same state read the band 0 Vce peak up to 10 mV high at slow, because the sweeps had not forgotten the cool nets after 5 ns, while .nodeset holds the nets for Newton's first pass only and gives the unseeded figures. The divider at fast_wcs is still open (crossings_start in signoff/pending).

- **Per-group mismatch runs moved every other device's draw.** To split one sample's I/Q error by group, the contributor script first set mm_ok=0 on the devices of every group but one. ngspice then skips those instances' agauss draws, and every later instance takes the draw meant for the one before it: with mm_ok=0 on one core transistor alone, 412 of the sample's 417 devices changed. Fixed by running the contributor table on a copy of the kit's mismatch models in which every draw is made and mm_ok only chooses between the draw and the nominal value. Each run's device parameters are checked against the sample and the nominal run (benches/iq/contributors.py).
- **A coupling ratio of 0.5 left the tank's share near 2 deg.** With mismatch off, a tank capacitance mismatch costs about Q·(ΔC/C)/(2m²) of quadrature error, so at m = 0.5 the tails and core pairs of CI's sample 9 gave -2.30 and -1.48 deg (doc/iq_contributors.md on 9061d60). The coupling pairs became four units a side and the coupling tails eight npn13G2v units over 48 Ohm, the core's own 3.78 mA, for m = 1. That moved the band up by about 3.5%, to 7.627 to 9.002 GHz over bands 15 and 0 at tt, so the coil went from 0.6 to 0.64 nH at the same Q of 11. The osc bench then reads 7.392 to 8.729, 7.180 to 8.402 and 7.653 to 9.038 GHz at tt, slow and fast, with at least 148% of overlap, and unseeded starts, boosted seeds and restarts end in the wanted sign in bands 0 and 15 at all three (osc.py and start.py by hand on ec41baf). With the old outbuf, seeds 1 to 20 of the iq bench at tt read 4.431 deg at worst (seed 12) and 2.03 deg rms over the per-seed worst figures, 3.321 at worst in seeds 1 to 10 (iq.py by hand on ec41baf). The tank's share, the mean of the rising and falling errors, fell to 0.61 deg rms. The rest was the outbufs' offset, which moves the rising edges one way and the falling edges the other: half their difference is 1.29 deg rms at band 15. In seed 6 the outbufs alone give +2.73 deg on rising and -2.94 deg on falling edges at band 15, and no qvco group more than 0.63 deg (contributors.py by hand on that seed). Fixed with the follower outbuf below, with which seeds 1 to 10 read 1.696 deg at worst and 0.86 deg rms (iq.py by hand on ec41baf with the outbuf of 824d774).
- **The model bench's wrong-mode start held the wanted mode at a coupling ratio of 1.** Its run kicked Q with the wanted seed's 0.5 mA at the opposite polarity, and at m = 1 the oscillator was back in the wanted mode within 1 ns at tt (`make tables` on the cells of b0e029b stopped with "the wrong-mode start settled at 90.0 deg"). Fixed by starting that run from the qsign bench's 3 mA wrong seed, which holds the unwanted mode over 10 ns in bands 0, 3, 7, 11 and 15 at tt, slow and fast (oscdeck's wrong seed run by hand on the same cells). The wrong mode now runs 13.4 to 14.0% below the wanted one, against 7.2% at m = 0.5.
- **A dummy divider load on the Q divbuf.** With no mismatch at m = 1 and the old outbuf, the falling edges read -0.17 to -0.21 deg and the rising edges +0.04 to +0.10 deg (iq.py by hand on ec41baf). A second cmldiv on the Q divbuf, placed last so that no other device's draw moved, brought the nominal run within 0.06 deg on both edges, but seeds 3 and 6 moved by under 0.17 deg, because the outbufs' offset set them. Not kept, since it costs a divider's current. The shared vbn turned out to carry the nominal error (the note on falling edges below).
- **outbuf skew under mismatch, 1.2 deg rms.** The buffer bench (benches/outbuf) drives the I and Q outbufs from two tank models a quarter period apart at 8 GHz, 0.24 V peak a side, and reads the I-to-Q skew of the output crossings over seeds 1 to 20 of the kit's mismatch at tt. The old outbuf read 0.431 ps rms on rising and 0.383 ps rms on falling edges (1.24 and 1.10 deg), worst 0.78 ps (outbuf.py on af62d12, schematic). The skew of one seed has opposite signs on the two edges, so it is an offset. With mismatch on one group at a time (12 seeds each), the pair gave 0.42 ps rms, the 4 by 1 um loads 0.15 ps, the base bias 0.04 ps and the coupling capacitors 0.01 ps. The pair's bases kept only 0.36 of the tank's swing, because the pair's own base capacitance is close to twice the 24 fF coupling capacitor. Fixed with six follower units a side on the tank, which drive the pair through 150 fF, twelve pair units a side and 12 by 4.35 um loads: 0.108 and 0.122 ps rms (0.31 and 0.35 deg), worst 0.25 ps, with 0.57 of the tank's swing at the bases (outbuf.py on af62d12, schematic). Of these, the bench's tank models carry 0.098 ps rms, which the followers' input capacitance mismatch pulls (0.051 ps with the old outbuf), and the outputs minus the tanks read 0.102 and 0.106 ps rms (1.20 and 1.14 deg with the old outbuf). The pair alone still gives 0.11 to 0.13 ps rms and the followers 0.06 ps (20 seeds each on the cell of f48e8db).
- **Follower sinks from vbn moved the crossing.** The first follower cut sank 0.48 mA from each side with a single npn13G2v from vbn. With eight followers and eight pair units a side it read 0.155 and 0.168 ps rms over 20 seeds, and its sinks alone gave 0.07 to 0.09 ps rms (12 seeds), about as much as all the followers. Fixed with 3.6 kOhm rppd sinks 2 um wide, 0.02 ps rms alone.
- **Eight followers a side loaded the tank.** With eight followers and twelve pair units the skew was 0.121 and 0.133 ps rms, but the input capacitance at the tank's swing was 20.6 fF at tt and 27.9 fF at slow, against 16.2 and 18.5 fF with the old outbuf. Lifting the follower collectors 0.3 V above vcc moved it by at most 1 fF, so the forward Vbc at the tank's peak is not the cause. Fixed with six followers a side at the same skew: 15.8 fF at tt. At slow it is 21.6 fF, 3.1 fF above the old outbuf, and at fast 11.9 fF against 13.7 fF. Not fixed.
- **AC-coupled followers lost the skew.** Coupling the tank to the follower bases through 100 fF, with the bases 0.2 V below vcc, held the input capacitance at 17.6 fF at tt and 22.7 fF at slow, but the skew rose to 0.178 and 0.216 ps rms. Not kept.
- **New outbuf's I/Q error in the oscillator.** With the follower outbuf, the iq bench's nominal run at tt (no mismatch, iq.py by hand on the cells of f48e8db, schematic with the extracted bank) read -0.491, -0.591 and -0.643 deg in bands 15, 8 and 0, against -0.025, +0.030 and +0.137 deg with the old outbuf. At band 8 the tanks read -0.02 and -0.05 deg on rising and falling edges and the outputs -0.59 and -1.26 deg. The buffer bench, replaying that run's tank voltages into the outbufs (tank_drive.py), shows no such error, and with the outbufs' vbn held by an ideal source at its operating point in the oscillator deck the three bands read +0.005, +0.050 and +0.144 deg, so the error comes in through the shared vbn. Fixed with a 500 Ohm and 0.49 pF low-pass between vbn and the tails: -0.070, -0.026 and +0.075 deg (iq.py by hand on af62d12).
- **Falling edges read 0.25 deg off the rising edges without mismatch.** In the iq bench's nominal run at tt with the old outbuf, band 8 reads +0.031 deg on the rising output edges and -0.221 deg on the falling ones, while the tanks read +0.011 and -0.020 deg (iq.py by hand on the cells of 2280c16, schematic with the extracted bank). In the contributor script's nominal run of tt sample 9, which reads the same -0.228 deg, a 1 ps or 0.5 ps step instead of 2.5 ps moves it by 0.002 deg. Replaying that run's band 8 tank voltages into the old outbufs in the buffer bench gives +0.007 and -0.020 deg (tank_drive.py on 2b6b102), so neither the buffers nor the tank waveforms that the asymmetric divbuf loads leave make the difference. With the outbufs' vbn held by an ideal source at its operating point in the oscillator deck, band 8 reads +0.025 and -0.006 deg (iq.py by hand with that one change, cells of 2280c16), and with their vcc held instead the falling edges still read -0.237 deg (the contributor script's deck). The ripple on the shared vbn makes it. Fixed by the tail filter of the new outbuf, with which band 8 reads -0.018 and -0.009 deg (iq.py by hand on af62d12).
- **The buffer bench's gain does not show in the oscillator.** The iq bench run by hand at tt with seeds 1 to 8 (schematic with the extracted bank) reads 1.784, 0.806, 1.574, 0.154, 0.826, 1.410, 3.882 and 3.539 deg at worst with the old outbuf (cells of 2280c16), and 1.012, 1.520, 3.112, 1.228, 1.294, 0.387, 2.608 and 3.661 deg with the new one (af62d12), 2.14 deg rms in both. The kit draws in instance order and the new outbuf has other instances, so the qvco and bank devices take other draws and the two sets are not paired. The buffers' share, the outputs minus the tanks at band 8, is 0.47 deg rms on rising and 0.54 deg rms on falling edges with the old outbuf, and 0.49 and 0.45 deg rms with the new one, where the same share in the buffer bench reads 1.20 and 1.14 deg against 0.29 and 0.31 deg. With eight samples the old outbuf's share is well below the bench's, and the new one's above it. The old outbuf's share has opposite signs on the two edges, an offset as in the buffer bench, and the new one's has the same sign on both, a delay as in the buffer bench (0.11 ps rms of delay against 0.03 ps of offset there), but larger. Replaying the band 8 tanks of seed 3 (+0.80 deg of share) into the new outbufs without mismatch gives the tanks' own error within 0.05 deg (tank_drive.py on af62d12), so the tank waveforms do not make it. What the buffer bench leaves out that sets the share in the oscillator is not found. Not fixed.
- **The follower outbuf turns tank amplitude into delay.** From the tank's zero crossing to the output's, the new outbuf takes 10.1 ps at tt and 0.25 V peak, and 9.8 ps at 0.32 V, against 2.7 ps for the old one. Its delay therefore moves 0.0125 ps (0.036 deg) for each 1% of tank amplitude, against 0.0033 ps for the old outbuf, so the 2 to 3% amplitude difference between the I and Q tanks of a mismatch sample is worth about 0.1 deg (outbuf.py at 1.45 and 1.85 mA of drive, af62d12). More follower current (0.8 mA a side, with the tail cut to 3.35 mA) left it at 0.0138 ps for each 1%. Not fixed.
- **Followers cut off on every falling tank edge.** The 0.48 mA sinks cannot slew the 150 fF coupling capacitors and the pair's bases, so the falling edge follows the sink. The followers' least collector current is 0.77 uA at tt and below zero at slow and slow_cold (outbuf.py on dc39392). With a 1.2 kOhm sink as a diagnostic, the peak charging current was about 0.9 mA a side at tt, slow and slow_cold and 0.82 mA at fast, with 0.63 of the swing at the bases. The buffer bench now reads the followers' current and fails a corner under a tenth of the mean. Fixed with 75 fF coupling and 2 kOhm sinks (the next two entries).
- **75 fF coupling with 2 kOhm sinks lost the oscillator's operating point at slow.** With 75 fF coupling and 2 kOhm sinks, paid for by a 52 Ohm tail (3.1 mA), 114 Ohm loads and a 0.1 mA bias divider, the followers kept at least 0.146 of their mean current at every corner and crossing in the buffer bench, and the tt buffer current fell from 4.957 to 4.928 mA (outbuf.py on 39bad86). At tt the osc bench and the iq row passed (1.389 deg worst of ten). In CI on 058bcdf the operating points without self-heating of the osc, model and qsign decks failed at slow in bands 2, 3, 5, 6, 12 and 15 on every solver setting, every node NaN, and the same band 2 deck with the old outbuf values converged. The cell went back to 150 fF and 3.6 kOhm sinks for a commit. The lost decks converged by hand without the bank supply's seed (`.nodeset` of vccb at 0.82 vcc), all 32 of the osc bench's at slow, and also when seeded with band 0's operating point, which had converged; with the bank supply's seed they failed on every setting, a different set of bands with each setting. So the oscillator deck's Newton path, not the cell, lost them. The solver settings gained a run without that seed after the first, and a deck lost on every setting now runs once more seeded with the operating point of a deck of the same call that converged (benches/oscdeck.py, tests/test_oscdeck_operating.py). With these the 75 fF cell came back, and `signoff sim` at slow of the osc, model, qsign and loop benches met every row they hold there, the decks that the bank supply's seed lost (27 in the osc bench, 22 in the model bench, 4 in qsign's and 2 in the loop's) converging on the second setting (on 502338b with this cell and these settings as local changes, schematic with the extracted bank).
- **150 fF kept with a 1.8 kOhm sink.** With a 3.2 mA tail and 125 Ohm loads the followers kept only 0.095 of their mean at slow and 0.065 at slow_cold, and the rising edge took 26.9 ps at slow_cold (one seed, five corners). A resistor sink carries least at slow_cold, so it is sized there.
- **75 fF with a 2.4 kOhm sink.** With a 3.5 mA tail the followers kept 0.074 of their mean at slow_cold (one seed).
- **75 or 60 fF with 2.0 or 2.2 kOhm sinks and a 3.3 to 3.4 mA tail.** The followers stayed on everywhere (at least 0.142 and 0.157 of their mean), but the buffer drew 5.062 and 4.985 mA at tt against 4.957 before, so the tail went down to 52 Ohm.
- **Smaller coupling cost I/Q accuracy in that attempt.** Halving the coupling capacitor took the bases' share of the tank swing from 0.57 to 0.44 at tt, so the pair's offset moves the crossings more. In the buffer bench's 20 seeds at tt the worst falling-edge skew went from 0.599 to 1.451 deg and the rms from 0.351 to 0.412 deg, and the iq row's worst of ten went from 1.108 to 1.389 deg (sample 6, rising edges) with the rms from 0.684 to 0.913 deg (signoff sim of iq with ten samples on 39bad86). Keeping 150 fF would have needed about 1.1 mA of sink a side at tt, about 6 mW more, over the power that the loop may draw at tt today.

## Loop

- **The oscillator part's operating point failed with the follower outbuf.** CI on f954faf stopped the loop bench at tt and slow in its initial state: the operating point of the oscillator part (the qvco with its coils, banks, buffers, dividers and qsign, bring-up models for the rest) went through dynamic and true gmin stepping and source stepping and failed with NaN node voltages, while fast converged. Fixed as in the oscillator benches: each part's operating point first runs without self-heating, and its node voltages seed the real operating point for Newton's first pass (.nodeset). Both then converge at tt and slow (loop.initial_state by hand on the cells of f954faf), slow after true gmin stepping.
- **Whole-loop operating point did not converge.** With every block as transistors, ngspice's operating point failed (gmin and source stepping both failed), although each of the pump with the reference, the CMOS dividers with the detector and the oscillator with the CML chain converges with bring-up models for the rest. A start from a 2 ns supply ramp with uic was tried next, but iref took 25 ns to start, and meanwhile the unbiased op amp and the pump's internal nodes pulled the preset filter down to 0.35 V, which hold then needs R1 C1 times several to restore. Fixed by pinning every node to the three parts' operating points while ngspice finds the initial solution.
- **Preset run too short.** A 16 ns preset gave only two divider edges to place the reference. Fixed with 24 ns.
- **ngspice repeats the last time point.** A run that ends on a breakpoint writes its last line twice, which the table reader refused as time that does not increase. Fixed in the reader, which now drops an exact repeat.
- **Loop not settled 0.15 us after release at tt.** The phase error rose from 35 to 229 ps in the first 100 ns and was still 149 ps at 150 ns, while vctrl first fell from 0.60 to 0.56 V although the detector asked for UP. In hold the pump turned its sources off at their gates, and after release their bias took about 80 ns to come back, so the loop started with a large disturbance. The bring-up runs showed the same from the first row with the transistor pump. Fixed by keeping every source biased through hold and holding the detector's outputs low, so both sources run into the dump node (benches/pump/hold.py: the first UP charge after release is 1.07 to 1.15 times the settled one at tt, slow and fast). The whole loop at tt then held 2.06 ps over its last 20 cycles 0.2 us after release with the first form of the fix below (by hand), and 2.46 ps with the final form and a 57 ps start (CI).
- **Hold gating moved the pump's charge balance.** The first fix gated the pump's four switch drivers with hold through nor2 and nand2 gates, which slowed the UP switch's turn-on against DN's, so the spur bench at tt locked 16.2 ps off and read -64.4 dBc (-85.9 dBc and 11.7 ps before). Tristate inverters as drivers were worse, at -58.4 dBc and 26.9 ps. Hold on a third input of the detector's output gates gave -73.6 dBc. Fixed by taking hold into the last gate of the detector's overlap timer, which leaves every edge that starts a pulse as it was (-84.2 dBc and 12.1 ps).
- **Operating point of the detector part failed.** With hold in the detector, the operating point of the CMOS part of the loop no longer converged, because the bring-up pump holds vctrl only while hold is high and Newton started with hold low. Fixed with a nodeset on hold in those runs.
- **Whole loop at slow still settling after 0.2 us.** `make loop-corners` on 9164853 read 5.902 ps at slow over the last 20 cycles of 0.2 us, against the 5 ps of lock_corners, with no count error, no wrong correction and phase_ok high. The reference had been placed 0.43 MHz from the free-running oscillator (0.03 MHz at fast), and the error was still drifting by about 10 ps over those cycles. Run for 0.4 us, as the two-run path's settling run is, the same loop holds 1.306 ps, so `make loop-corners` now runs slow for 0.4 us. Why the placement is 0.43 MHz off at slow was not traced.
- **Reference placed from a drifting divider.** After the pinned start the divider's delay still shrinks by 1 to 9 ps a period for about 30 ns, so a reference placed from the mean divider period started 13 MHz off at the oscillator and the loop settled slowly. Fixed by taking the reference period from the oscillator's own crossings over the same divider periods (start error -0.07 MHz) and carrying the divider's edges on with its last period.
- **No divider edge at fast in the preset run.** With band 11 at fast, the oscillator ran at 8.006 GHz in the right mode, but div never crossed mid-rail in 24 ns from the pinned operating point. The cause is the level shift in cmldiv_ls, whose gate drive came from a PTAT current and was too weak at -40 C (design review R3-1). Fixed with the level shift's PMOS diode loads above.
- **Spur bench missing cells.** The bench's short qvco run uses the oscillator deck, whose divbufs, outbufs, cmldiv and qsign were not in the bench's cell list, so ngspice stopped on an unknown subcircuit under sign-off. Fixed in signoff/herqua.toml.
- **Settling run's phase integrator started at 1e9.** The behavioural oscillator's phase node came out of the operating point far from zero, although its input was gated by u(time), and garbled the divider's phase. Fixed with .ic on the node and a 1 TOhm leak.
- **Ten-cycle run not started in lock at slow.** The tank amplitude still grows through the preset and moves the frequency by 6 MHz over 25 ns, so timing the reference from 2 ns on left the loop 3.5 MHz off at release and gave two wrong corrections. Fixed by timing the reference from the tank's last 4 ns and a 24 ns preset for that run.
- **Corner Kvco 5% high.** Only one of the two gain runs carried the divider chain, whose load moves the tank by about 0.9 MHz. Fixed by putting the chain on both.
- **Offset of the settling run off the transistors'.** The behavioural divider's 30 ps edge against the chain's 91 ps moved the detector's balance by about 20 ps, so the judged errors of the ten-cycle run flipped sign (three wrong corrections). Fixed by fitting the behavioural edge to the chain's rise time.
- **Lock figure of 5.33 ps at tt with the 300 uA pump.** In the CI run of commit d40b9da the loop at tt ran at pump code 1 (299 uA), and at the logic's code 3 for band 7 it read 5.45 ps. The error overshot from 53 to -28.6 ps and crept back over the whole run, about twice the model's overshoot from the same start. The settling run at tt, with a behavioural oscillator and divider, read 4.28 ps, so the cause was in the pump, buffer and filter. Each switching source node carries its charge between the dump node and vctrl, and the 4 pF dump node lagged vctrl by up to 13 mV after the large early pulses and overshot it by 7 mV later, a charge offset that drifted by about 25 ps of phase error over 100 ns. With an ideal follower on dump the settling run read 2.3 ps. Half-size output switches (4.27 ps) and a three times faster buffer at 4 pF (3.37 ps) did not reach it. Fixed with a 1 pF dump capacitor and four times wider buffer input gates (2.34 ps in the settling run), and the whole transistor loop at tt then reads 3.54 ps (signoff sim on 8de82f8), and 3.11 ps with the six-slice bank (signoff sim on 4c6af5a). A linear loop with the same Icp, R1, C1, C2 and Kvco from the same start gives 2.1 to 2.8 ps 0.2 us after release, because the zero at a quarter of the crossover leaves a slow tail.
- **Spur bench timed out in CI.** With eight benches and their helper runs sharing the cores, the spur bench passed its 30 minutes at every corner. Fixed with minutes = 60 in signoff/herqua.toml.
- **Model bench stopped in CI.** Its run helper lacked the vmid, corner and run-time attributes that the loop bench's helpers gained at the same time, and its detector deck found no operating point at fast, where iref's Vbe leg leaves the solution at zero supply undecided. Fixed by giving the helper those attributes and starting the supply ramps at 50 mV.
- **CI over 45 minutes.** CI on ef4cbcb took 61 minutes: 49 of rows, then 12 of faults. The whole loop's closed run at tt took 42.9 minutes there, and it started 5.5 minutes in, after the osc runs and the first iq samples. signoff gives each command bench one core, but the model and osc benches run several ngspice processes each, and the divider bench, the loop's two-run path and the logic bench ran at full priority beside the closed run. Beside niced runs the closed run takes 30.6 to 34.2 minutes (CI on 12bd8a6, and `signoff sim` of the loop bench of a2be56e beside the niced model and spur benches). Fixed in three steps. The lock's new row order starts the tt loop first. Every bench and block run but the closed run and the operating points before it runs at niceness 10. The spur bench's locked run went from 2 to 1 us. CI on c7ab8b8 then took 41.6 minutes, with 7.2 of faults. signoff runs a fault's row two runs at a time, so the phase-margin fault ran the model bench at two corners and then the third, each three ngspice processes wide on an otherwise idle machine. With six at a time, CI on 051bf6f took 37.7 minutes, with 6.4 of faults, and CI on a7199b9, with the same benches, 32.8 minutes.
- **Model bench stopped in the first CI run of the niceness change.** The model bench's run helper sets its own attributes and had not gained the new niceness, so every model row gave no value (CI on 12bd8a6). This is the same slip as the one above. Fixed by setting every attribute of the loop bench's run helper in one method, which the model bench's helper calls.
- **Spur bench read a dead pump as a good spur.** It locked at vmid alone, at pump code 1, and printed ref_spur_dbc whether or not the loop held lock, so a pump with no ripple read as a good figure. Fixed: the bench locks at 0.35 V, vmid and 0.85 V at the logic's pump code for the preset band, starts each run 100 ps off lock, and prints no figure unless the loop halves that error within 100 ns and then holds its offset within 30 ps, its wander within 5 ps and vctrl within 2 mV of the aimed voltage. On copies by hand at tt, UP held low and a cut pump bias both gave no figure and exit 1, where the old bench would have read -50 to -53 dBc. The cut bias first slipped through at 0.35 V, where the dead loop drifted into the offset bound, and the pull-in check was added for it.
- **Banks as a capacitor in the spur bench.** Replacing the extracted banks by their .ac capacitance made the locked runs 2.6 times faster, but moved the 0.35 V spur by 1.4 dB and the locked offsets by 5 to 7 ps at tt, so the banks' nonlinear load matters. The bench simulates the I bank and draws its vctrl current a second time for the Q bank, which sees the same voltages.
- **Preset band off by one at fast.** The loop and spur benches placed the preset band by a straight line through bands 8 and 4 and chose band 10 at fast (8.050 GHz at 0.63 V), where band 11 (7.982 GHz) is nearer and is what band search and the model bench choose. Fixed by running the two bands either side of 8.0 GHz as well (oscdeck.nearest_band).
- **C2 plate sized for the schematic banks.** With the extracted banks' 1.065 pF the loop's C2 was 1.33 pF (entry under Bank layout). The lpf's own 0.22 pF plate is gone, so C2 is the banks, the rppd's own 7 fF and the wiring, about 1.10 pF at tt. The loop bench at tt read 2.447 ps against 4.332 (signoff sim on a0a2b52 with the new dump buffer), and the model's phase margin rose by 2 to 2.5 deg at every corner.
- **C2 fit read R1.** The loop bench took C2 as 1/(w|Z|) at 1 GHz. With no C2 plate |Z| there is R1, so it read 1/(w R1), about 20 fF. C2 now comes from the susceptance over the top half decade less the R1-C1 branch's (7.3 fF).

- **phase_ok read low at slow in the ten-cycle run.** The run read 0.149 ns of phase_ok low from the release of hold (signoff sim of the loop bench at slow on bf9d2e7). The flag was that of the last preset cycle, in which the pump held a long DN, and it stayed low until 0.3 ns after the next falling reference edge, the flop's clock-to-output delay at slow, just inside the window. Fixed in the bench: phase_ok is read from a quarter period after the falling edge at which the flop takes the first judged cycle's flag, which gives 0 ns on the same kept run and at fast (signoff sim on a7d81f8).
- **Loop bench's gain run without a start at fast.** With the npn13G2v tails, the loop bench's band 11 run at 0.61 V with the divider chain stopped at its first time point at fast ("timestep too small" on a core HBT, CI on 52db396), because Newton's first steps drove a self-heating node to NaN. The same deck, unseeded, fails the same way by hand. Fixed as in the osc bench: each gain run starts from its own operating point without self-heating as a .nodeset, after which the run gives 7.9988 GHz.

## Model

- **Oscillator deck with the whole divider chain had no operating point.** Fixed by measuring divbuf and cmldiv on the oscillator deck and cmldiv_ls with tspc_div4 in a deck of their own, clocked through a 214 Ohm CML source.
- **Pump and tank .noise runs aborted.** The pump run found no operating point and both lacked an AC value on their input source. Fixed with itl1=1000 and ac 1.
- **Pump delay from the time at half current was meaningless.** The UP current rings after each edge, from -219 to +555 uA. Fixed by taking the delay from the centroid of the net charge.
- **Sensitivity kicks covered 0.83 of a cycle.** With 7 + 1/20 periods between 20 kicks and a 0.12% period error the kicks bunched. Fixed with 7 + 1/16 periods.
- **Pump noise counted too high.** Scaling the pump's noise by the overlap fraction d at every offset counts flicker noise 1/d too high. Fixed with d squared near DC plus (d - d squared) folded down from the reference harmonics, which took the pump's share from 313 to 122 fs.
- **Faster tuning ramps moved the local Kvco.** To shorten the model bench, band 7 was swept at tt with 2.0 and 1.5 ns ramps in place of 2.5 ns. The frequency stayed within 0.20 and 0.32 MHz of the committed table, but the local Kvco moved by up to 5.2 and 7.0%, most at the window ends where the slope is smallest and a 0.1 MHz step between grid points is already 1 to 2%. The sweeps keep their 2.5 ns hold and ramp, and the bench was shortened with KLU, three runs at a time (six since commit 051bf6f) and shorter divider and wrong-mode runs instead.
- **One sweep direction did not reproduce the table.** On the fast sweeps of commit 58eee13, a band taken from its up or down sweep alone, with the mean gate shift mapped onto vctrl, read 4 to 12 MHz off the two-sweep table, and a correction scaled from band 7's pair still left up to 2.1 MHz and 23% in local Kvco. The gates do not move together, so the lag is not one shift of vctrl. Both directions are kept.
- **Model bench at tt's vmid and band everywhere.** VMID = 0.60 and RUN_BAND = 7 held tt's values at every corner, while the pump holds vctrl at vdd/2 (0.57 V at slow, 0.63 V at fast) and the band nearest 8.0 GHz moves to 3 at slow and 11 at fast, so at fast the searched frequency in band 0 was about one count off. Every block run now takes vdd/2 from the corner's supplies, and the band-dependent runs take the band nearest 8.0 GHz at that vmid.
- **Step comparison against a stale table.** The loop bench's model took delay_s, reset_s and the band levels from tables made on 4c6af5a with the schematic bank. The loop bench now runs the model bench's block runs in its own run, with the preset band's two sweeps only, and reads no table. Replaying the tt closed run of a0a2b52 against the old table's delay and reset gives 17.35% against 17.28%, so the rise from 14.66% comes from the circuit changes, not from the method.
- **Missing parts passed.** Without benches/logic/coldstart.py the model bench printed a note and exited 0, and without the model the loop bench exited 0 with no step_error_pct. Both now exit non-zero.
- **No wrong mode at fast_hot_low.** In band 11 the oscillator kicked into the unwanted sequence left it for the wanted one within 2 ns, so the model bench's wrong-mode run, which needs a lasting wrong mode to measure its offset, stops the bench there. The crossover at that crossing was read without that run (bde38d0, coupling ratio 0.5). With the coupling ratio of 1 and the qsign bench's 3 mA wrong seed the wrong mode holds there, at -15.37% from the wanted one (doc/crossings.md, model bench at fast_hot_low on the cells of 9164853).
- **Model bench's divider run without an operating point at fast_hot_low.** On 9164853 the divider run's operating point went through gmin and source stepping to NaN, the failure that the sweeps had shown before they were seeded. Fixed by seeding the divider and wrong-mode runs with their own operating points without self-heating, as the sweeps are (a126b4a), after which the bench ran to the end there.
- **Tank noise pins did not hold the bias points.** Each half of the coil is 1.46 Ohm to vcc, so a 1 Ohm pin was pulled towards vcc and held the tank at 59.6% of the intended swing. Fixed with 1 mOhm pins, which took the white oscillator share at tt from 70.1 to 67.1 fs.
- **PSP's two flicker sources share one name.** Reading the .noise summary by name would have dropped one of them. The reader keeps every column.
- **Model bench stopped after its noise runs.** An edit dropped bias_points, so the first run with the flicker source ended in a NameError after 21.4 CPU minutes. Restored, and a test covers the bias points.

## Logic

- **Locked flag after 20 us.** The default of two good count windows after the first one, which still holds the acquisition, put locked at 20.2 us after reset at 243.75 MHz. Fixed by resetting LOCK_WINDOWS to 1: coldstart.py on the tables of c7a0423 reads 18.03, 18.02 and 17.58 us at tt, slow and fast.

- **Pump code table went stale.** The model's band-to-code table changed after the RTL copied it, and the bench's check of the two tables failed (8 checks). Fixed in the RTL.
- **Loss-of-lock case never held the loop off.** Correcting the oscillator by 12 MHz at every clk edge was out-run by the model's loop, which drove vctrl far outside the window and kept the count at 512. Fixed by running the case on a tuning table that is flat in vctrl, so the counts read 511 and 512 and locked falls through phase_ok.
- **Later cases re-ran earlier time.** The model's time started at zero in each case while the simulator's carried on, which slowed the bench about 15 times, and the register host replayed past edges. Fixed by starting both from each case's own start.
- **Writes just after reset were lost.** The register port takes writes from the third reg_clk edge after rst_n is released. The bench waits 0.2 us, and doc/logic.md gives the rule.

## Bank layout

These are failures of the drawn bank (layout/bank.tcl), found by `signoff run signoff/bank.toml` and by its extracted netlist in the bank and osc benches.

- **pSD too close to the gates.** With a gate contact at one end only, the kit's generator brings the guard ring's p+ within 0.3 to 0.4 um of the other gate end, and 104 nmos gates and four pmos gates failed pSD.j and pSD.i. Fixed with gate contacts at both ends.
- **Metal2 0.15 um from the strips.** The generator's via on each gate contact puts metal2 0.15 um from the source and drain strips (M2.b, 140 errors). Fixed by drawing the gate contacts without vias and leaving the top side of each guard ring without metal, so that the gate bar leaves the ring on metal1 and takes its via outside.
- **Metal2 pieces under 0.144 um².** The inverters' single-finger transistors and one unused resistor head left metal2 pieces of 0.09 to 0.13 um² (M2.d). Fixed by drawing the inverters without source and drain vias and extending the resistor head's metal2.
- **No resistor in the layout.** Magic writes rppd without the EXTBlock layer that the kit's LVS needs, so the 27 resistors were no devices. Fixed by layout/extblock.py, which adds EXTBlock over each resistor's poly when the GDS is written.
- **Tap capacitors off ground, ladder foot on the substrate only.** The ground via stack landed in the gap between two tap capacitors, and the ladder's bottom resistor reached ground only through its guard ring. Fixed with a metal5 strap onto the plates' bridge and a metal5 line from the ladder foot to the tap capacitors' ground plates.
- **p plate loaded more than n.** The tap buses stopped short of the n plate strap and one fixed capacitor crossing ran over a tap bus, so p coupled 2.7 fF more than n to the taps. Fixed by running every tap bus on under the n strap and the crossings below the buses: p and n carry 44.4 and 43.4 fF of wiring. The I and Q tanks use the same cell, so the rest of this difference is no I/Q error.
- **Notch beside the ground rail.** The strap from each row's 0.5 um metal1 ground rail to a gate feed's ring covered 0.4 um of the ring's 1.78 um foot, which left a 0.2 um gap over a 1.3 um run between the rail and the ring, 12 in all (layout/widespace.py on the bank of 6ea327d; M1.e asks 0.22 um beside a line wider than 0.3 um). The kit's deck, run by signoff, measures M1.e only between separate shapes and passed it; a KLayout run outside sign-off found it. Fixed with a strap over the whole foot, and `make widespace` (layout/widespace.py) now measures the wide-line space rules inside a shape too.
- **19.5 fF across the largest switch.** The generator's full-length metal2 strips and metal3 buses over both kinds of strip coupled bit 3's two plates by 19.5 fF, which an off switch adds to its branch. Fixed with one via at the end of each metal1 strip and a metal2 bus on each side of the device: 7.7 fF.
- **Wiring pulled the tuning range down.** At the schematic's sizes the extracted bank read 62 to 72 fF more than the schematic from band 0 to band 15, and its coarse range was 10% short, because about 9 fF of wiring on each switched plate shrinks an off slice's step. The osc bench on the extracted bank read 6.93 to 7.91 GHz at slow, missing range_high. Fixed by sizing the switched capacitors 7 to 21% above binary and the fixed capacitance down from 457 to 395 fF: the bank bench's capacitance table of the extracted bank matches the old schematic's within 3 fF at every code and window end, and the osc bench reads 7.11 to 8.39 GHz at slow and 7.35 to 8.72 GHz at tt.
- **Banks load vctrl with 0.25 pF more.** The extracted banks put 1.065 pF on vctrl at vmid at tt against the schematic's 0.816 pF, about half of it from the vctrl wiring (59 fF a bank). The loop's C2 rose from 1.08 to 1.33 pF, lock_typical went from 3.11 to 4.33 ps against its 5 ps and the phase margin fell by about 2.5 deg at every corner (CI on 25883d2, against CI on 051bf6f). The lpf's own 0.22 pF of C2 was sized for the schematic banks, and taking it out fixed this (the entry under Loop).

## Bank supply

These are failures met while designing banksupply, the filtered supply of the banks' gate ladders, in its own bench (benches/banksupply/banksupply.py) and in hand decks of the same cells with the extracted bank.

- **Tail npn saturated.** The first cell ran a 40 uA tail into 0.5/4 um input devices at a 1.25 V common mode. The pair needed more Vgs than the common mode left, the tail's collector fell to 0.1 V and the loop stayed open, so the pins followed vcc to within 9 dB at 1 MHz. Fixed with the reference at 0.7 vcc and a wider pair.
- **Supply pins of high impedance.** The second cell fed the pins from its pass device as a current source with 4 pF on them and a loop crossing over near 1 MHz. The tanks' common mode rides on vcc and drives up to 0.45 mA/V into the ladders through the varactor gates' coupling capacitors, so the pins moved with vcc and the ripple reaching the gates through them fell by only 6 to 12 dB from 1 to 20 MHz. Fixed with 134 pF on the pins and a zero in the loop (11 kOhm in series with the 12 pF gate capacitor), which crosses over at 4.8 to 6.2 MHz.
- **Capacitors wired with the gate on ground.** The reference and output MOS capacitors were first placed with their gate on ground, so the reference was unfiltered and the ripple at the gates fell by 2.1 dB at 100 kHz. Fixed in the netlist.
- **Loop gain lost at 125 C.** With 4/2 um mirror loads the mirror needed 1.6 V of Vsg at slow_bcs, which put the input pair in triode. The loop gain fell to 27 dB at fast_hot_low, and at slow_bcs the loop opened and the pins sat at 2.26 V against 1.95 V. Fixed with 80/2 um mirrors, 56 to 60 dB at every corner and crossing.
- **Left on in power-down.** Without a pd input the first start-up run read 0.09 us from pd release, because with vbn at 0 the pass gate kept its operating point and the pins never fell. Fixed with a pd input that holds the pass gate at vcc.
- **Start-up run stopped at slow.** A 1 ns pd edge at 0.5 us stopped ngspice with a time step too small in iref's xq1. Fixed in the bench by releasing pd at 1 us with a 100 ps edge, as iref's own start-up bench does.
- **Slow start after a supply ramp.** The reference's 40 kHz filter settled to 1% 14 to 19 us after a 1 us vcc ramp with pd low. Fixed with a precharge divider of the same ratio while pd is high: 0.5 us from pd release.
- **Oscillator operating points lost after banksupply.** CI on a clean clone of 3063717 stopped the loop bench at fast on the operating point without self-heating of its gain run in band 11 at vctrl 0.61 V (gmin stepping, source stepping and the transient op all failed, with NaN from the core's xq1a on), and iq sample 2 at tt on its band 0 start in the same way. By hand the fast deck found its operating point with `.nodeset v(vccb)=2.1525` (0.82 vcc) and not with vccb on an ideal 2.1525 V source, so the start is fragile rather than banksupply's loop wrong. The iq deck converged with the same seed. oscdeck's operating decks then seeded vccb at 0.82 vcc, and CI on 456277f lost three iq samples' starts instead (sample 4 band 15 among them), which had converged without the seed. By hand on 31 operating decks of that CI's mismatch samples and the fast loop, the seeded deck lost 2, and the same deck with `.options gmin=1e-11` lost 2 others, with `.options pivrel=1e-2` 4 others; no deck was lost by all three, so the cause is Newton's chaotic path on these decks, not one setting. Fixed by running a lost operating deck again on the next of four solver settings (oscdeck, OPERATING_SETTINGS); each run prints the setting on which a deck converged when it was not the first. CI on d3c6e05 passed with it, where three iq samples' band starts converged on the second setting.
- **The 20 MHz sideband did not fall.** Filtering the taps took their share of the 20 MHz pushing from 36.6 to 49.2 MHz/V down to 0.59 to 1.5 MHz/V, but 10 mV of vcc ripple at 20 MHz still gives -26.2 to -27.7 dBc at tt, slow and fast. The cores' share is 160 to 200 MHz/V there, against 11 to 34 MHz/V static, because the varactor gates follow the tanks' common mode through their coupling capacitors (0.47 V/V at 20 MHz with the pins held steady). Open.

## Flow and behavioural model

- **Clock root over its fanout limit.** With 100 um between the tree's buffers, the root of reg_clk drove 16 buffers, twice the IHP Liberty's fanout limit of 8. Fixed with CTS_BUF_DISTANCE of 50 um and leaf clusters of 8 (flow/config.mk).
- **Locked flag three cycles early on the model.** The first behavioural model counted a divider edge that falls on a clk edge inside the window, and a window in lock took 263 cycles where the RTL bench takes 264. Icarus orders such coincident edges after the clk edge. Fixed by taking an edge within 1 ps of a clk edge to miss it (herqua/ip.py), after which the locked flag agrees with the RTL bench within 0.01 us.
- **Register bench with unknown counts.** tests/register_tb.sv first held rst_n low from time zero with fb_half idle, and herqua_counter's fb_half flops, which reset only on a falling rst_n, stayed unknown, so the band went unknown after a search. Fixed in the bench by releasing rst_n high at first and asserting it 1 ns in, so every reset sees a falling edge.
