offset of the drawn slicer before and after trim
* ------------------------------------------------------------------------------
* offset.sp
* Slicer offset before trim and after calibration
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
* The first decision is a clear 0, so every test starts from the same state.
* The second period carries the test input, decided at its ck fall and read
* just before the next.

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
* A test runs two periods from the operating point, and a decision of 1 puts
* the threshold below its input. A threshold is found by bisection on the
* input, nine halvings of 48 mV at code 64 and seven of 12 mV at a trim code,
* both ending 0.09 mV wide. A threshold that ends at the edge of its search
* lies outside it, and the figures are then left unprinted, so that the run
* fails. Every vector is made before the first analysis, so that it lives in
* the constant plot and outlasts each run's own.
let code = 0
let rest = 0
let j = 0
let bit = 0
let low = 0
let high = 0
let n = 0
let x = 0
let sign = 0
let before = 0
let ratio = 0
let base64 = 0
let lowest = 0
let highest = 0
let predicted = 0
let below = 0
let tries = 0
let low_sign = 0
let high_sign = 0
let flipped = 0
let at_below = 0
let at_above = 0
let after = 0
let chosen = 0
let before_mv = 0
let after_mv = 0
let threshold_mv = 0
let clipped = 0
let edge_low = 0
let edge_high = 0

* threshold at code 64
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
let low = -24m
let high = 24m
let edge_low = low
let edge_high = high
let n = 0
while n < 9
  let x = (low + high)/2
  alterparam input = $&x
  reset
  tran 2p 402p
  let out = v(outp) - v(outn)
  meas tran decided find out at=400p
  let sign = decided
  if sign > 0
    let high = x
  else
    let low = x
  end
  let n = n + 1
end
let before = (low + high)/2
if before - edge_low < 0.1m
  let clipped = 1
end
if edge_high - before < 0.1m
  let clipped = 1
end

* coupling ratio at 100 MHz and the bias at code 64
* Each analysis starts from a reset circuit, so that no operating point is
* searched from the end of a transient with both latches regenerated.
reset
ac lin 1 100meg 100meg
let ratio = mag(v(inp) - v(inn))
reset
op
let base64 = v(inn) - v(inp)

* code at the flip, from the DC transfer
* The threshold at a code is the one at 64 moved by its bias difference over
* the coupling ratio. The search keeps the highest code still below zero.
let lowest = 0
let highest = 127
while highest - lowest > 1
  let code = floor((lowest + highest)/2)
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
  let predicted = before + (v(inn) - v(inp) - base64)/ratio
  if predicted < 0
    let lowest = code
  else
    let highest = code
  end
end
let below = lowest

* flip checked at zero input
* The code below must decide 1 and the one above 0. A prediction one code off
* is moved, at most four times.
alterparam input = 0
let tries = 0
while tries < 4
  let code = below
  let rest = code
  let j = 0
  while j < 7
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    alterparam code{$&j} = $&bit
    let j = j + 1
  end
  reset
  tran 2p 402p
  let out = v(outp) - v(outn)
  meas tran decided find out at=400p
  let low_sign = decided
  let code = below + 1
  let rest = code
  let j = 0
  while j < 7
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    alterparam code{$&j} = $&bit
    let j = j + 1
  end
  reset
  tran 2p 402p
  let out = v(outp) - v(outn)
  meas tran decided find out at=400p
  let high_sign = decided
  let tries = tries + 1
  if low_sign < 0
    let below = below - 1
  else
    if high_sign > 0
      let below = below + 1
    else
      let tries = 4
    end
  end
end
if low_sign > 0
  if high_sign < 0
    let flipped = 1
  end
end

* thresholds at both codes, the nearer kept, the lower on a tie
let code = below
let rest = code
let j = 0
while j < 7
  let bit = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  alterparam code{$&j} = $&bit
  let j = j + 1
end
reset
let low = -6m
let high = 6m
let edge_low = low
let edge_high = high
let n = 0
while n < 7
  let x = (low + high)/2
  alterparam input = $&x
  reset
  tran 2p 402p
  let out = v(outp) - v(outn)
  meas tran decided find out at=400p
  let sign = decided
  if sign > 0
    let high = x
  else
    let low = x
  end
  let n = n + 1
end
let at_below = (low + high)/2
if at_below - edge_low < 0.1m
  let clipped = 1
end
if edge_high - at_below < 0.1m
  let clipped = 1
end
let code = below + 1
let rest = code
let j = 0
while j < 7
  let bit = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  alterparam code{$&j} = $&bit
  let j = j + 1
end
reset
let low = -6m
let high = 6m
let edge_low = low
let edge_high = high
let n = 0
while n < 7
  let x = (low + high)/2
  alterparam input = $&x
  reset
  tran 2p 402p
  let out = v(outp) - v(outn)
  meas tran decided find out at=400p
  let sign = decided
  if sign > 0
    let high = x
  else
    let low = x
  end
  let n = n + 1
end
let at_above = (low + high)/2
if at_above - edge_low < 0.1m
  let clipped = 1
end
if edge_high - at_above < 0.1m
  let clipped = 1
end
let after = abs(at_below)
let chosen = below
if abs(at_above) < abs(at_below)
  let after = abs(at_above)
  let chosen = below + 1
end

let threshold_mv = 1e3*before
let before_mv = 1e3*abs(before)
let after_mv = 1e3*after
if clipped > 0
  echo "clipped = 1"
else
  echo "threshold_mv = $&threshold_mv"
  echo "before_mv = $&before_mv"
  echo "after_mv = $&after_mv"
  echo "code = $&chosen"
  echo "flipped = $&flipped"
  echo "ratio = $&ratio"
end
.endc
.end
