.subckt divbuf inp inn outp outn vbn vcc gnd

* INPUT COUPLING
* The tank sits at vcc, so the pair is AC-coupled and biased 0.58 V below vcc. The conducting side follows the
* tank peak almost fully, and the bias sets how far the tail node sits below the off side's collector.
XCp inp basep cap_cmim w=2.83u l=2.83u          $ 12 fF, sets the input capacitance
XCn inn basen cap_cmim w=2.83u l=2.83u          $ matched to XCp
XRbp bias basep gnd rppd w=0.5u l=19u           $ 10 kOhm, corner near 800 MHz
XRbn bias basen gnd rppd w=0.5u l=19u           $ matched to XRbp

* BASE BIAS
* A divider from vcc, as in outbuf. A PTAT sink through a resistor from vcc let the bias fall about 0.9 V
* below vcc at slow, which put the off side of the pair at 1.70 V of Vce in the osc bench.
XRdrop vcc bias gnd rppd w=0.5u l=10.3u         $ 5.5 kOhm, 0.58 V below vcc at tt with the base current
XRfoot bias gnd gnd rppd w=0.5u l=37.2u         $ 19.5 kOhm, 0.1 mA in the divider
XCbias bias gnd cap_cmim w=8u l=8u              $ 96 fF, holds the bias against common-mode kick

* PAIR
XQp outn basep tail gnd npn13G2 Nx=2            $ 1 mA per emitter when fully switched
XQn outp basen tail gnd npn13G2 Nx=2            $ matched to XQp
XRlp vcc outp gnd rppd w=2u l=0.9u              $ 150 Ohm, 0.3 V swing at 2 mA
XRln vcc outn gnd rppd w=2u l=0.9u              $ matched to XRlp

* TAIL
XQtail tail vbn etail gnd npn13G2 Nx=10         $ 2 mA at 200 uA per emitter
XRtail etail gnd gnd rppd w=4u l=1.15u          $ 90 Ohm for 2 mA
cwtail tail gnd 2f                              $ 20 um of wire to the pair

.ends divbuf
