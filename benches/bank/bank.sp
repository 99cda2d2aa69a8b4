Herqua bank, tank capacitance at 8 GHz over the band codes and the control window

.param code=0 control=0.35

.include "$ROOT/cells/lsup.sp"
.include "$ROOT/cells/iref.sp"
.include "$ROOT/cells/banksupply.sp"

* SUPPLIES AND CONTROLS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vctrl vctrl 0 {control}

* BANK SUPPLY
* The ladder is sized for the 0.82 vcc of banksupply, biased from the reference as in the loop.
xiref vbn ibcp 0 vcc vdd 0 iref
xpump_in ibcp ibcp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xbanksupply vccb vbn 0 vcc 0 banksupply

* BAND CODE
* The logic's band bits reach the bank through the level shifters, as in the loop.
vband0 band0 0 {vdd * (code - 2 * floor(code / 2))}
vband1 band1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vband2 band2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vband3 band3 0 {vdd * floor(code / 8)}
xls0 band0 b0 vdd vcc 0 lsup
xls1 band1 b1 vdd vcc 0 lsup
xls2 band2 b2 vdd vcc 0 lsup
xls3 band3 b3 vdd vcc 0 lsup

* TANK PORTS
* Both ports sit at vcc, as at the coil's centre tap, and are driven in antiphase, so Im(i)/w is the
* capacitance that the tank's differential inductance sees.
vp p 0 dc {vcc} ac 0.5
vn n 0 dc {vcc} ac 0.5 180

xbank p n vctrl b0 b1 b2 b3 vccb 0 bank

.control
setplot const
let low = vector(16)
let high = vector(16)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  alterparam control = 0.35
  reset
  ac lin 1 8g 8g
  let const.low[$code] = -imag(i(vp)) / (2 * pi * 8e9)
  alterparam control = 0.85
  reset
  ac lin 1 8g 8g
  let const.high[$code] = -imag(i(vp)) / (2 * pi * 8e9)
end
setplot const
let span = abs(low - high)
let step = vecmax(abs(low[1,15] - low[0,14]))
let step_high = vecmax(abs(high[1,15] - high[0,14]))
if step_high > step
  let step = step_high
end
let span_step_ratio = vecmin(span) / step
let span_min_ff = vecmin(span) * 1e15
let step_max_ff = step * 1e15
let c_band0_low_ff = low[0] * 1e15
let c_band15_high_ff = high[15] * 1e15
print span_step_ratio
print span_min_ff
print step_max_ff
print c_band0_low_ff
print c_band15_high_ff
.endc
.end
