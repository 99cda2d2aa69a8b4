.subckt divbuf inp inn outp outn vbn vcc gnd

* INPUT COUPLING
* The tank sits at vcc, so the pair is AC-coupled and biased 0.6 V below vcc. The conducting side follows the
* tank peak almost fully, and the lower bias keeps the tail Vce under 1.6 V at 0.9 V of tank swing.
XCp inp basep cap_cmim w=2.83u l=2.83u          $ 12 fF, sets the input capacitance
XCn inn basen cap_cmim w=2.83u l=2.83u          $ matched to XCp
XRbp bias basep gnd rppd w=0.5u l=19u           $ 10 kOhm, corner near 800 MHz
XRbn bias basen gnd rppd w=0.5u l=19u           $ matched to XRbp

* BASE BIAS
XRdrop vcc bias gnd rppd w=0.5u l=11.28u        $ 6 kOhm, 0.6 V at 100 uA
XRcol bias cbias gnd rppd w=0.5u l=9.36u        $ 5 kOhm takes 0.5 V off the sink Vce
XQbias cbias vbn ebias gnd npn13G2 Nx=1         $ 100 uA sink, same density as the reference leg
XRbias ebias gnd gnd rppd w=0.5u l=3.59u        $ 2 kOhm for 100 uA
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
