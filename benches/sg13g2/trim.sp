threshold of the drawn slicer at every trim code
* ------------------------------------------------------------------------------
* trim.sp
* Threshold transfer of the SG13G2 slicer's trim
* ------------------------------------------------------------------------------

.param period=125p edge=15p start=100p
.param ck_low=1.05 ck_high=1.45 level=1.25 before=20m input=0
.param code6=1 code5=0 code4=0 code3=0 code2=0 code1=0 code0=0

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* 8 GHz clocks through 50 Ohm
* ------------------------------------------------------------------------------
* Off for the operating point, as in the decision bench.

Vck  ck_source  0 pwl(0 0 {start-edge} {level}
+ {start} {ck_high} {start+period/2-edge} {ck_high} {start+period/2} {ck_low}
+ {start+period-edge} {ck_low} {start+period} {ck_high}) r={start}
Vckb ckb_source 0 pwl(0 0 {start-edge} {level}
+ {start} {ck_low} {start+period/2-edge} {ck_low} {start+period/2} {ck_high}
+ {start+period-edge} {ck_high} {start+period} {ck_low}) r={start}
Rck  ck_source  ck  50
Rckb ckb_source ckb 50

* ------------------------------------------------------------------------------
* Test input through 50 Ohm
* ------------------------------------------------------------------------------
* The first period carries the same -20 mV in every test, so each starts from
* the same state. The second carries the test input, decided at its ck fall
* and read just before the next.

Vdata data_source 0 pwl(0 {level} {start-edge} {level}
+ {start} {level-before/2} {start+period-edge} {level-before/2}
+ {start+period} {level+input/2}) ac 1
Vref  ref_source  0 pwl(0 {level} {start-edge} {level}
+ {start} {level+before/2} {start+period-edge} {level+before/2}
+ {start+period} {level-input/2})
Rdata data_source data 50
Rref  ref_source  ref  50

* ------------------------------------------------------------------------------
* Trim code
* ------------------------------------------------------------------------------

V0 code0 0 {code0*vdd}
V1 code1 0 {code1*vdd}
V2 code2 0 {code2*vdd}
V3 code3 0 {code3*vdd}
V4 code4 0 {code4*vdd}
V5 code5 0 {code5*vdd}
V6 code6 0 {code6*vdd}

* ------------------------------------------------------------------------------
* Slicer
* ------------------------------------------------------------------------------
* The next stage's input, seen through its coupling, is some 20 fF a side.

Xtrim data ref code0 code1 code2 code3 code4 code5 code6 inp inn vcc vdd 0 trim_sg
Xdut  inp inn ck ckb outp outn vcc 0 slicer_sg
Cloadp outp 0 20f
Cloadn outn 0 20f

.control
* The trim moves the bias of the data input, so its transfer is read at DC
* with the clocks off. Thresholds found by decisions at codes 0, 64 and 127
* refer it to the input: the coupling ratio while the pair decides differs by
* 2 to 3 % from the one at 100 MHz with the clocks off, so each half of the
* codes takes its own from them, and the range is read from the decisions
* themselves. A threshold is found by bisection on the input, eight halvings
* of 24 mV, at code 64 and around each end's prediction, ending 0.09 mV wide.
* A threshold that ends at the edge of its search lies outside it, and the
* figures are then left unprinted, so that the run fails. Every vector is made before the first analysis, so that
* it lives in the constant plot.
let code = 0
let rest = 0
let j = 0
let bit = 0
let low = 0
let high = 0
let n = 0
let x = 0
let ratio = 0
let base64 = 0
let k = 0
let step = 0
let largest = 0
let monotonic = 0
let at64 = 0
let clipped = 0
let edge_low = 0
let edge_high = 0
let at0 = 0
let at127 = 0
let predicted0 = 0
let predicted127 = 0
let end_error = 0
let range_mv = 0
let step_mv = 0
let end_error_mv = 0
let ratio_low = 0
let ratio_high = 0
let threshold0_mv = 0
let threshold127_mv = 0
let bias = vector(128)

* coupling ratio at 100 MHz
ac lin 1 100meg 100meg
let ratio = mag(v(inp) - v(inn))

* bias difference at every code
let k = 0
while k < 128
  let code = k
  let rest = code
  let j = 0
  while j < 7
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    alterparam code{$&j} = $&bit
    let j = j + 1
  end
  reset
  op
  let bias[k] = v(inn) - v(inp)
  let k = k + 1
end

* thresholds found by decisions
let code = 64
let rest = code
let j = 0
while j < 7
  let bit = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  alterparam code{$&j} = $&bit
  let j = j + 1
end
reset
let low = -12m
let high = 12m
let edge_low = low
let edge_high = high
let n = 0
while n < 8
  let x = (low + high)/2
  alterparam input = $&x
  reset
  tran 2p 402p
  let out = v(outp) - v(outn)
  meas tran decided find out at=400p
  if decided > 0
    let high = x
  else
    let low = x
  end
  let n = n + 1
end
let at64 = (low + high)/2
if at64 - edge_low < 0.1m
  let clipped = 1
end
if edge_high - at64 < 0.1m
  let clipped = 1
end
let predicted0 = at64 + (bias[0] - bias[64])/ratio
let predicted127 = at64 + (bias[127] - bias[64])/ratio
let code = 0
let rest = code
let j = 0
while j < 7
  let bit = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  alterparam code{$&j} = $&bit
  let j = j + 1
end
reset
let low = predicted0 - 12m
let high = predicted0 + 12m
let edge_low = low
let edge_high = high
let n = 0
while n < 8
  let x = (low + high)/2
  alterparam input = $&x
  reset
  tran 2p 402p
  let out = v(outp) - v(outn)
  meas tran decided find out at=400p
  if decided > 0
    let high = x
  else
    let low = x
  end
  let n = n + 1
end
let at0 = (low + high)/2
if at0 - edge_low < 0.1m
  let clipped = 1
end
if edge_high - at0 < 0.1m
  let clipped = 1
end
let code = 127
let rest = code
let j = 0
while j < 7
  let bit = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  alterparam code{$&j} = $&bit
  let j = j + 1
end
reset
let low = predicted127 - 12m
let high = predicted127 + 12m
let edge_low = low
let edge_high = high
let n = 0
while n < 8
  let x = (low + high)/2
  alterparam input = $&x
  reset
  tran 2p 402p
  let out = v(outp) - v(outn)
  meas tran decided find out at=400p
  if decided > 0
    let high = x
  else
    let low = x
  end
  let n = n + 1
end
let at127 = (low + high)/2
if at127 - edge_low < 0.1m
  let clipped = 1
end
if edge_high - at127 < 0.1m
  let clipped = 1
end
let end_error = abs(at0 - predicted0)
if abs(at127 - predicted127) > end_error
  let end_error = abs(at127 - predicted127)
end

* coupling ratio while deciding, over each half of the codes
let ratio_low = (bias[64] - bias[0])/(at64 - at0)
let ratio_high = (bias[127] - bias[64])/(at127 - at64)

* steps and monotonicity
let monotonic = 1
let largest = 0
let k = 0
while k < 127
  let step = (bias[k+1] - bias[k])/ratio_low
  if k >= 64
    let step = (bias[k+1] - bias[k])/ratio_high
  end
  if step <= 0
    let monotonic = 0
  end
  if abs(step) > largest
    let largest = abs(step)
  end
  let k = k + 1
end

* range, the smaller end in magnitude
let range_mv = 1e3*abs(at0)
if abs(at127) < abs(at0)
  let range_mv = 1e3*abs(at127)
end
let step_mv = 1e3*largest
let end_error_mv = 1e3*end_error
let threshold0_mv = 1e3*at0
let threshold127_mv = 1e3*at127
if clipped > 0
  echo "clipped = 1"
else
  echo "range_mv = $&range_mv"
  echo "step_mv = $&step_mv"
  echo "monotonic = $&monotonic"
  echo "end_error_mv = $&end_error_mv"
  echo "threshold0_mv = $&threshold0_mv"
  echo "threshold127_mv = $&threshold127_mv"
  echo "ratio = $&ratio"
  echo "ratio_low = $&ratio_low"
  echo "ratio_high = $&ratio_high"
end
.endc
.end
