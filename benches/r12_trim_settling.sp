trim code settling through Rs and Cs
* ------------------------------------------------------------------------------
* r12_trim_settling.sp
* Trim DAC code step from 0 to 64 and its settling
* ------------------------------------------------------------------------------
* Run by rxlane.trim_settling, which adds the corner header and the cells.

.include circuits/assembly/slicer_bank.sp

Xbank data ref cal_en cal_enb ck ckb
+ ep0 ep1 ep2 ep3 ep4 ep5 ep6 em0 em1 em2 em3 em4 em5 em6
+ op0 op1 op2 op3 op4 op5 op6 om0 om1 om2 om3 om4 om5 om6
+ ep_q ep_qb em_q em_qb op_q op_qb om_q om_qb vdd 0 slicer_bank

.param mismatch=1
.param step_at=20n wait=1.4u edge=100p

* ------------------------------------------------------------------------------
* Supply, held inputs and idle clocks
* ------------------------------------------------------------------------------
* The slicers are not clocked, so only the code step moves the data side.

Vdd     vdd      0  {vdd}
Vdata   datasrc  0  {vdd/2}
Rdata   datasrc  data 100
Vref    refsrc   0  {vdd/2}
Rref    refsrc   ref  100
Cref    ref      0  {1p*cscale}
Vcal    cal_en   0  0
Vcalb   calbsrc  0  {vdd}
Rcalb   calbsrc  cal_enb 1k
Vck     ck       0  0
Vckb    ckb      0  0
.nodeset v(ep_q)=0 v(em_q)=0 v(op_q)=0 v(om_q)=0

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------
* E+ steps from 0 to 64 (only bit 6 rises), the others hold 64. Each bit
* comes through 1 kOhm with a 100 ps edge, as from a logic output.

Vep0 ep0s 0 0
Vep1 ep1s 0 0
Vep2 ep2s 0 0
Vep3 ep3s 0 0
Vep4 ep4s 0 0
Vep5 ep5s 0 0
Vep6 ep6s 0 pwl(0 0 {step_at} 0 {step_at+edge} {vdd})
Rep0 ep0s ep0 1k
Rep1 ep1s ep1 1k
Rep2 ep2s ep2 1k
Rep3 ep3s ep3 1k
Rep4 ep4s ep4 1k
Rep5 ep5s ep5 1k
Rep6 ep6s ep6 1k

Vlow  low  0 0
Vhigh high 0 {vdd}
Rem0 em0 low 1k
Rem1 em1 low 1k
Rem2 em2 low 1k
Rem3 em3 low 1k
Rem4 em4 low 1k
Rem5 em5 low 1k
Rem6 em6 high 1k
Rop0 op0 low 1k
Rop1 op1 low 1k
Rop2 op2 low 1k
Rop3 op3 low 1k
Rop4 op4 low 1k
Rop5 op5 low 1k
Rop6 op6 high 1k
Rom0 om0 low 1k
Rom1 om1 low 1k
Rom2 om2 low 1k
Rom3 om3 low 1k
Rom4 om4 low 1k
Rom5 om5 low 1k
Rom6 om6 high 1k

* ------------------------------------------------------------------------------
* Settling
* ------------------------------------------------------------------------------
* The residual is the data side's distance from its own tap at the end of
* the wait; the jump is the tap's move at the step.

.control
set numdgt=8
tran 1n 1.43u 0 2n
meas tran tap_before find v(xbank.tap_ep) at=19n
meas tran tap_after  find v(xbank.tap_ep) at=1.42u
meas tran side_end   find v(xbank.inp_ep) at=1.42u
let jump_mv = (tap_after - tap_before) * 1e3
let residual_mv = abs(side_end - tap_after) * 1e3
let step_mv = jump_mv / 64
echo "jump_mv = $&jump_mv"
echo "residual_mv = $&residual_mv"
echo "step_mv = $&step_mv"
.endc
.end
