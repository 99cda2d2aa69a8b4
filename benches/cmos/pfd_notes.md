# Phase detector and pump edges

## Design

The detector is a tristate pair of sg13g2_dfrbpq_1 flops clocked by ref and div, with D tied high and a shared RESET_B from a nand2 of both outputs. The flops are not fast enough to end the reset overlap themselves, since they need about 250 ps at tt to clear after RESET_B falls. Each flop output is therefore gated by a nand2 with rstb delayed through four inv_1 stages, and the pump outputs fall on that delayed edge while the flops clear in the background. The gated signal feeds two matched drivers. upb passes two inverters and up a pass gate and one inverter, so the pump sees both edges within 5 ps (dn and dnb likewise).

phase_ok comes from UP xor DN at the flop outputs, timed by the rhigh ramp. The error latch is held clear while ref is low, starting five gates after the falling ref edge that samples it into the output flop. A long DN interval always ends at a rising ref edge, and long_b stays low for the flop's clock-to-output delay after that edge, so the event is still recorded once the clear releases.

The pump has one addition, a 30 fF cap_cmim from gupd to vctrl.

## Why the spur was high

We measured the charge into a held vctrl over one locked cycle (pfd, cp and opamp, aligned 50 ps edges through 100 Ohm). The net charge was small, under 2 fC, but the waveform held a dipole of about 47 fC: vctrl lost charge at the start of each reset overlap and got it back at the end. The PMOS output switch (120 um) couples more gate charge into vctrl than the NMOS one (64 um), and both switches turn on and off together at the overlap edges. The 250 MHz content of such a dipole grows with its width, so the 360 to 540 ps overlap set the ripple. With vctrl on the real filter, the same dipole moved vctrl by about 50 mV and left a net charge of 8 fC a cycle, which the loop cancelled with the static offset (div ahead).

Skewing the pump's switch drivers toward make-before-break did not remove the dipole. A capacitor from gupd, which moves opposite to gupo, cancels the surplus. We tried 20, 30 and 40 fF, and 30 fF gave the lowest 250 MHz current at tt.

The spur bench's divider stand-in has edges of about 120 ps (10 to 90%) against 40 ps on ref. The flop's clock-to-output delay grows with the slower edge, which adds about 10 fC a cycle in favour of UP and so moves div ahead in lock. The TSPC divider drives the detector with edges close to those of ref, so this part of the offset belongs to the bench. Identical inverter buffers on both inputs did not reduce it.

## Results

Schematic, spur from benches/spur/spur.py, overlap from pfd_bench.py over the static phase errors. The tt row before is a rerun of the spur bench on the old cells, and the slow and fast rows before are from the earlier runs of the same bench.

| corner | spur before (dBc) | spur after (dBc) | ripple before (mV) | ripple after (mV) | offset before (ps) | offset after (ps) | overlap before (ps) | overlap after (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | -45.7 | -85.8 | 5.91 | 0.058 | -51.0 | -14.3 | 360 to 382 | 211 to 228 |
| slow | -44.0 | -77.4 | 7.9 | 0.170 | -47 to -58 | -14.6 | 508 to 538 | 296 to 318 |
| fast | -48.5 | -86.1 | 3.5 | 0.046 | -47 to -58 | -3.6 | 263 to 280 | 151 to 163 |

A negative offset means div ahead of ref.

The phase_ok threshold from the frequency-offset sweep lies between 328 and 348 ps at tt, 326 and 349 ps at slow, and 268 and 289 ps at fast. The detector has 168 devices, against 170 before. The pump's static currents (benches/pump/static.py) are unchanged, because the only addition is a capacitor.

## Open points

- The remaining offset of about 14 ps comes mostly from the stand-in's slow div edges. With equal edges and a held vctrl the net charge is -5 fC a cycle, which would put div about 12 ps behind ref.
- The bench models the banks as 0.45 pF, while bank_ac gives 0.58 pF with a 515 MHz series pole at vmid. This changes the ripple by about 4%, and the bench was left as it is.
- The 30 fF balance capacitor was sized at tt only. The closed-loop spur at slow and fast shows margin, but its value has not been swept at those corners.
