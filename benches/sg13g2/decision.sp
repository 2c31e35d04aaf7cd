decision of the drawn slicer at 8 GHz
* ------------------------------------------------------------------------------
* decision.sp
* Decision time, swing and power of the SG13G2 slicer
* ------------------------------------------------------------------------------

.param period=125p edge=15p start=100p
.param ck_low=1.05 ck_high=1.45 level=1.25 input=5m
.param code6=1 code5=0 code4=0 code3=0 code2=0 code1=0 code0=0

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The next stage has its own sources, so that the power read is the slicer's
* and its trim's alone.

Vcc      vcc      0 {vcc}
Vdd      vdd      0 {vdd}
Vcc_next vcc_next 0 {vcc}
Vdd_next vdd_next 0 {vdd}

* ------------------------------------------------------------------------------
* 8 GHz clocks through 50 Ohm
* ------------------------------------------------------------------------------
* Both clocks are off for the operating point and rise to their mean before
* the first edge. At ss the kit's self-heating HBTs found no operating point
* with the clocks at their mean. The coupled inputs so start at the ladder's
* levels, without the pair's average base current, which after some 40 ns of
* running holds them about 80 mV lower; at tt that lower level decided 0.9 ps
* later. ck rises at start and falls half a period later.

Vck  ck_source  0 pwl(0 0 {start-edge} {level}
+ {start} {ck_high} {start+period/2-edge} {ck_high} {start+period/2} {ck_low}
+ {start+period-edge} {ck_low} {start+period} {ck_high}) r={start}
Vckb ckb_source 0 pwl(0 0 {start-edge} {level}
+ {start} {ck_low} {start+period/2-edge} {ck_low} {start+period/2} {ck_high}
+ {start+period-edge} {ck_high} {start+period} {ck_low}) r={start}
Rck  ck_source  ck  50
Rckb ckb_source ckb 50

* ------------------------------------------------------------------------------
* Data through 50 Ohm
* ------------------------------------------------------------------------------
* The input changes sign every period at the ck rise, so each decision starts
* from a full decision of the other sign. Its mean is zero, as at the
* operating point.

Vdata data_source 0 pwl(0 {level} {start-edge} {level}
+ {start} {level-input/2} {start+period-edge} {level-input/2}
+ {start+period} {level+input/2} {start+2*period-edge} {level+input/2}
+ {start+2*period} {level-input/2}) r={start}
Vref  ref_source  0 pwl(0 {level} {start-edge} {level}
+ {start} {level+input/2} {start+period-edge} {level+input/2}
+ {start+period} {level-input/2} {start+2*period-edge} {level-input/2}
+ {start+2*period} {level+input/2}) r={start}
Rdata data_source data 50
Rref  ref_source  ref  50

* ------------------------------------------------------------------------------
* Trim code 64
* ------------------------------------------------------------------------------

V0 code0 0 {code0*vdd}
V1 code1 0 {code1*vdd}
V2 code2 0 {code2*vdd}
V3 code3 0 {code3*vdd}
V4 code4 0 {code4*vdd}
V5 code5 0 {code5*vdd}
V6 code6 0 {code6*vdd}

* ------------------------------------------------------------------------------
* Slicer and its next stage
* ------------------------------------------------------------------------------

Xtrim data ref code0 code1 code2 code3 code4 code5 code6 inp inn vcc vdd 0 trim_sg
Xdut  inp inn ck ckb outp outn vcc 0 slicer_sg

Xtrim_next outp outn code0 code1 code2 code3 code4 code5 code6 inp_next inn_next vcc_next vdd_next 0 trim_sg
Xnext      inp_next inn_next ck ckb outp_next outn_next vcc_next 0 slicer_sg

* ------------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------------
* A decision is taken at each ck fall and held until the next. The fifth
* decides a negative input and the sixth a positive one, after four that clear
* the start. Each swing is read just before the next fall.

.control
tran 0.25p 1000p
let out  = v(outp) - v(outn)
let clock = v(ck) - v(ckb)

* settled swing
meas tran swing_neg find out at=775p
meas tran swing_pos find out at=900p

* ck falls of the read decisions
meas tran edge_neg when clock=0 fall=1 td=630p
meas tran edge_pos when clock=0 fall=1 td=755p
let half_pos = swing_pos/2
let half_neg = swing_neg/2
meas tran cross_pos when out=half_pos td=edge_pos rise=1
meas tran cross_neg when out=half_neg td=edge_neg fall=1
let time_pos = cross_pos - edge_pos
let time_neg = cross_neg - edge_neg

* power over four whole periods
meas tran current_vcc avg i(Vcc) from=500p to=1000p
meas tran current_vdd avg i(Vdd) from=500p to=1000p
let power_mw = -1e3*(current_vcc*v(vcc)[0] + current_vdd*v(vdd)[0])

* tail headroom, least voltage across either tail
meas tran master_tail min v(xdut.mtail) from=500p to=1000p
meas tran slave_tail  min v(xdut.stail) from=500p to=1000p

let time_ps = 1e12*time_pos
if time_neg > time_pos
  let time_ps = 1e12*time_neg
end
let swing_mv = 1e3*abs(swing_pos)
if abs(swing_neg) < abs(swing_pos)
  let swing_mv = 1e3*abs(swing_neg)
end
let headroom_v = master_tail
if slave_tail < master_tail
  let headroom_v = slave_tail
end
echo "time_ps = $&time_ps"
echo "swing_mv = $&swing_mv"
echo "power_mw = $&power_mw"
echo "headroom_v = $&headroom_v"
.endc
.end
