supply supply transfer from vdd to each slicer's input pair
* ------------------------------------------------------------------------------
* supply.sp
* Supply ripple at the slicer input pairs
* ------------------------------------------------------------------------------

.include channel/pd_package.sp
.include circuits/assembly/frontend.sp
.include circuits/assembly/slicer_bank.sp

.param mismatch=1

* ------------------------------------------------------------------------------
* Supply and channel
* ------------------------------------------------------------------------------
* One supply feeds the front end, the bank and the bank's logic levels, and
* carries the AC drive. The photodiode holds the 50 uA mean of 60 uApp at
* 6 dB, which moves the main TIA's output against the replica's.

Vdd       vdd       0      dc {vdd} ac 1
Vpower    power     0      dc 62.5u
Vagg1     agg1      0      {vdd/2}
Vagg2     agg2      0      {vdd/2}
Xpd       power     pad    agg1  agg2  0  pd_package

* ------------------------------------------------------------------------------
* Front end and slicer bank
* ------------------------------------------------------------------------------
* Clocks held low, calibration off, every code at 64.

Xbank     data ref 0 vdd 0 0
+         0 0 0 0 0 0 vdd  0 0 0 0 0 0 vdd
+         0 0 0 0 0 0 vdd  0 0 0 0 0 0 vdd
+         ep_q ep_qb em_q em_qb op_q op_qb om_q om_qb vdd 0 slicer_bank
Xfe       pad       data   ref   vb    vdd  0  frontend

.control

* operating point
op
let tia_out_v = v(xfe.tia_out)
let replica_v = v(vb)
print tia_out_v replica_v

* supply to each slicer's input pair
ac dec 100 10meg 16g
let h_ep = mag(v(xbank.inp_ep) - v(xbank.inn_ep))
let h_em = mag(v(xbank.inp_em) - v(xbank.inn_em))
let h_op = mag(v(xbank.inp_op) - v(xbank.inn_op))
let h_om = mag(v(xbank.inp_om) - v(xbank.inn_om))
meas ac gain_ep max h_ep
meas ac gain_em max h_em
meas ac gain_op max h_op
meas ac gain_om max h_om

* worst slicer at each frequency, then its peak
let h_even = (h_ep ge h_em)*h_ep + (h_ep lt h_em)*h_em
let h_odd = (h_op ge h_om)*h_op + (h_op lt h_om)*h_om
let h_worst = (h_even ge h_odd)*h_even + (h_even lt h_odd)*h_odd
let gain_vv = vecmax(h_worst)
let peak_ghz = vecmax((h_worst ge gain_vv)*real(frequency))/1e9
print gain_vv peak_ghz

set wr_singlescale
set wr_vecnames
wrdata supply_transfer.txt h_ep h_em h_op h_om
.endc
.end
