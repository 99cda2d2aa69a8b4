.subckt outbuf inp inn outp outn vbn vcc gnd

* INPUT FOLLOWERS
* The tank drives the follower bases directly, and each follower drives its side of the pair through a large
* coupling capacitor. With the tank AC-coupled straight onto the pair, the bases kept 0.36 of the tank's swing at tt
* and one pair unit's 1-sigma area draw moved the crossing by about 0.1 ps. The follower bases sit at vcc with the
* tank, so a follower sees the tank's peak as forward Vbc. With eight followers a side, lifting their collectors 0.3 V
* above vcc moved the input capacitance by at most 1 fF at tt and slow, so that costs nothing visible.
XEp1 vcc inp efp gnd npn13G2 Nx=1               $ six single units a side, about 2.5 fF each on the tank
XEp2 vcc inp efp gnd npn13G2 Nx=1
XEp3 vcc inp efp gnd npn13G2 Nx=1
XEp4 vcc inp efp gnd npn13G2 Nx=1
XEp5 vcc inp efp gnd npn13G2 Nx=1
XEp6 vcc inp efp gnd npn13G2 Nx=1
XEn1 vcc inn efn gnd npn13G2 Nx=1               $ matched to XEp1 to XEp6
XEn2 vcc inn efn gnd npn13G2 Nx=1
XEn3 vcc inn efn gnd npn13G2 Nx=1
XEn4 vcc inn efn gnd npn13G2 Nx=1
XEn5 vcc inn efn gnd npn13G2 Nx=1
XEn6 vcc inn efn gnd npn13G2 Nx=1

* FOLLOWER LOADS
* Plain resistors, because a single npn13G2v sink from vbn a side moved the crossing about as much as all the
* followers did. On the falling tank edge each sink must carry the charge of the coupling capacitor and the pair's
* bases, or the followers cut off and the falling edge follows the sink. A resistor carries least at slow_cold, so
* it is sized there, where the followers keep 0.15 of their mean current in the buffer bench.
XRsp efp gnd gnd rppd w=2u l=15.1u              $ 2 kOhm, 0.86 mA at tt, wide for matching
XRsn efn gnd gnd rppd w=2u l=15.1u              $ matched to XRsp

* PAIR COUPLING
* The followers must slew the pair's bases at the tank's rate, so the sink grows with the bases' share of the swing.
* 150 fF kept 0.63 of it but needed about 0.9 mA of sink a side.
XCp efp basep cap_cmim w=7.07u l=7.07u          $ 75 fF, the bases keep 0.44 of the tank's swing at tt
XCn efn basen cap_cmim w=7.07u l=7.07u          $ matched to XCp
XRbp bias basep gnd rppd w=0.5u l=9.36u         $ 5 kOhm, corner near 200 MHz with XCp and the bases
XRbn bias basen gnd rppd w=0.5u l=9.36u         $ matched to XRbp

* BASE BIAS
* A divider from vcc holds the bias a fixed share of vcc below it at every corner. A PTAT sink through a
* resistor from vcc let the bias fall to 0.92 V below vcc at slow, which put the off side over 1.6 V of Vce.
XRdrop vcc bias gnd rppd w=1u l=20.9u           $ 5.5 kOhm, 0.58 V below vcc at tt with the base current
XRfoot bias gnd gnd rppd w=1u l=74.7u           $ 19.5 kOhm, 0.1 mA in the divider
XCbias bias gnd cap_cmim w=8u l=8u              $ 96 fF, holds the bias against common-mode kick

* PAIR
* Each side is twelve Nx=1 units, because the kit draws one mismatch factor per npn13G2 instance whatever its Nx,
* and the I and Q buffers' skew adds straight to the I/Q error.
XQp1 outn basep tail gnd npn13G2 Nx=1           $ 0.26 mA per emitter when fully switched
XQp2 outn basep tail gnd npn13G2 Nx=1
XQp3 outn basep tail gnd npn13G2 Nx=1
XQp4 outn basep tail gnd npn13G2 Nx=1
XQp5 outn basep tail gnd npn13G2 Nx=1
XQp6 outn basep tail gnd npn13G2 Nx=1
XQp7 outn basep tail gnd npn13G2 Nx=1
XQp8 outn basep tail gnd npn13G2 Nx=1
XQp9 outn basep tail gnd npn13G2 Nx=1
XQp10 outn basep tail gnd npn13G2 Nx=1
XQp11 outn basep tail gnd npn13G2 Nx=1
XQp12 outn basep tail gnd npn13G2 Nx=1
XQn1 outp basen tail gnd npn13G2 Nx=1           $ matched to XQp1 to XQp12
XQn2 outp basen tail gnd npn13G2 Nx=1
XQn3 outp basen tail gnd npn13G2 Nx=1
XQn4 outp basen tail gnd npn13G2 Nx=1
XQn5 outp basen tail gnd npn13G2 Nx=1
XQn6 outp basen tail gnd npn13G2 Nx=1
XQn7 outp basen tail gnd npn13G2 Nx=1
XQn8 outp basen tail gnd npn13G2 Nx=1
XQn9 outp basen tail gnd npn13G2 Nx=1
XQn10 outp basen tail gnd npn13G2 Nx=1
XQn11 outp basen tail gnd npn13G2 Nx=1
XQn12 outp basen tail gnd npn13G2 Nx=1
XRlp vcc outp gnd rppd w=12u l=4.99u            $ 114 Ohm, 0.35 V swing at tt, wide for matching
XRln vcc outn gnd rppd w=12u l=4.99u            $ matched to XRlp

* TAIL BIAS FILTER
* The tails take vbn through a low-pass. vbn is shared with the cores, divbufs, cmldiv and qsign, and its ripple moved
* the outputs' crossings. Without the filter the iq bench's nominal run at tt read -0.59 deg of I/Q error at band 8
* with this buffer, against -0.03 deg with it.
XRvbn vbn vbnf gnd rppd w=2u l=3.6u             $ 500 Ohm, about 1% off the tail current
XCvbn vbnf gnd cap_cmim w=18u l=18u             $ 0.49 pF, corner near 650 MHz

* TAIL
* The units are npn13G2v for the card's 2.2 V of Vce, with the shortest emitter the kit draws. With the default
* 2.5 um emitter the rising output edge took 17.4 ps at fast, against 13.7 ps with npn13G2 units.
XQtail1 tail vbnf etail gnd npn13G2v Nx=1 le=1u  $ eight single units near 0.4 mA
XQtail2 tail vbnf etail gnd npn13G2v Nx=1 le=1u
XQtail3 tail vbnf etail gnd npn13G2v Nx=1 le=1u
XQtail4 tail vbnf etail gnd npn13G2v Nx=1 le=1u
XQtail5 tail vbnf etail gnd npn13G2v Nx=1 le=1u
XQtail6 tail vbnf etail gnd npn13G2v Nx=1 le=1u
XQtail7 tail vbnf etail gnd npn13G2v Nx=1 le=1u
XQtail8 tail vbnf etail gnd npn13G2v Nx=1 le=1u
XRtail etail gnd gnd rppd w=6u l=0.94u          $ 52 Ohm for 3.1 mA, which pays for the larger sinks
cwtail tail gnd 2f                              $ 20 um of wire to the pair

.ends outbuf
