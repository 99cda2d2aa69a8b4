.include coil.sp
.include qvco.sp
.include bank.sp
.include banksupply.sp
.include divbuf.sp
.include outbuf.sp
.include cmldiv.sp
.include cmldiv_ls.sp
.include tspc_div4.sp
.include tspc_div2.sp
.include pfd.sp
.include cp.sp
.include opamp.sp
.include rbamp.sp
.include lpf.sp
.include iref.sp
.include qsign.sp
.include lsup.sp

.subckt pll ref outi_p outi_n outq_p outq_n clk fb_half qsign phase_ok
+ band0 band1 band2 band3 osc_en boost pd hold icp0 icp1 vcc vdd gnd

* OSCILLATOR
xcoil_i ip in vcc gnd coil
xcoil_q qp qn vcc gnd coil
xqvco ip in qp qn osc_en_h boost_h vbn vcc gnd qvco
xbanksupply vccb vbn pd_h vcc gnd banksupply
xbank_i ip in vctrl b0 b1 b2 b3 vccb gnd bank
xbank_q qp qn vctrl b0 b1 b2 b3 vccb gnd bank
cw_vccb vccb gnd 10f    $ 100 um to both banks
cw_ip ip gnd 8f         $ 80 um tank to buffers
cw_in in gnd 8f
cw_qp qp gnd 8f
cw_qn qn gnd 8f

* BUFFERS
xdivbuf_i ip in di_p di_n vbn vcc gnd divbuf
xdivbuf_q qp qn dq_p dq_n vbn vcc gnd divbuf
xoutbuf_i ip in outi_p outi_n vbn vcc gnd outbuf
xoutbuf_q qp qn outq_p outq_n vbn vcc gnd outbuf
cw_di_p di_p gnd 5f     $ 50 um to divider and qsign
cw_di_n di_n gnd 5f
cw_dq_p dq_p gnd 5f
cw_dq_n dq_n gnd 5f
cw_oi_p outi_p gnd 10f  $ 100 um to the sampler
cw_oi_n outi_n gnd 10f
cw_oq_p outq_p gnd 10f
cw_oq_n outq_n gnd 10f

* DIVIDER CHAIN
xdiv8 di_p di_n d4_p d4_n vbn vcc gnd cmldiv
xdiv4 d4_p d4_n d2_p d2_n vbn vcc gnd cmldiv
xdiv2 d2_p d2_n d1 vbn vcc vdd gnd cmldiv_ls
xdiv1 d1 div vdd gnd tspc_div4
xhalf_fb div fb_half vdd gnd tspc_div2
xhalf_ref ref clk vdd gnd tspc_div2
cw_d4_p d4_p gnd 4f
cw_d4_n d4_n gnd 4f
cw_d2_p d2_p gnd 4f
cw_d2_n d2_n gnd 4f
cw_d1 d1 gnd 5f
cw_div div gnd 10f      $ 100 um to detector and logic
cw_ref ref gnd 10f

* QUADRATURE SIGN
xqsign di_p di_n dq_p dq_n qsign vbn vcc vdd gnd qsign

* DETECTOR, PUMP AND FILTER
xpfd ref div hold up upb dn dnb phase_ok vdd gnd pfd
xcp up upb dn dnb vctrl hold icp0 icp1 ibcp ampin dump ampbias rep nbias rbbias vdd gnd cp
xamp ampin dump dump ampbias vdd gnd opamp
xrb vctrl rep nbias rbbias vdd gnd rbamp
xlpf vctrl gnd lpf
cw_up up gnd 3f
cw_upb upb gnd 3f
cw_dn dn gnd 3f
cw_dnb dnb gnd 3f
cw_vctrl vctrl gnd 20f  $ 200 um to both banks

* BIAS
xiref vbn ibcp pd_h vcc vdd gnd iref
cw_vbn vbn gnd 30f      $ bias line to every tail
cw_ibcp ibcp gnd 5f

* CONTROL LEVEL SHIFT
xls_b0 band0 b0 vdd vcc gnd lsup
xls_b1 band1 b1 vdd vcc gnd lsup
xls_b2 band2 b2 vdd vcc gnd lsup
xls_b3 band3 b3 vdd vcc gnd lsup
xls_en osc_en osc_en_h vdd vcc gnd lsup
xls_boost boost boost_h vdd vcc gnd lsup
xls_pd pd pd_h vdd vcc gnd lsup
.ends pll
