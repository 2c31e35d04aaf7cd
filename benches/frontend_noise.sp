frontend_noise front-end transimpedance, bandwidth, power and input-referred noise at the slicer pair
* ------------------------------------------------------------------------------
* frontend_noise.sp
* Front-end transimpedance, bandwidth and noise at the slicer pair
* ------------------------------------------------------------------------------

* This ngspice refuses .noise under KLU, so the deck runs on Sparse 1.3.
.options sparse

.include channel/pd_package.sp
.include circuits/assembly/frontend.sp
.include circuits/assembly/slicer_bank.sp

.param mismatch=1

* ------------------------------------------------------------------------------
* Supply and channel
* ------------------------------------------------------------------------------
* The optical source holds the 62.5 uW mean. Its AC amplitude of 1.25 W gives
* 1 A of photocurrent, so the slicer pair reads directly in Ohm.

Vdd       vdd       0      {vdd}
Vdd_bank  vdd_bank  0      {vdd}
Vpower    power     0      dc 62.5u ac 1.25
Vagg1     agg1      0      {vdd/2}
Vagg2     agg2      0      {vdd/2}
Xpd       power     pad    agg1  agg2  0  pd_package

* ------------------------------------------------------------------------------
* Front end and its slicer bank load
* ------------------------------------------------------------------------------
* The bank is the lane's, with its clocks held low, calibration off and every
* code at 64. It has its own supply, so the power figure is the front end's.

Xbank     data ref 0 vdd_bank 0 0
+         0 0 0 0 0 0 vdd_bank  0 0 0 0 0 0 vdd_bank
+         0 0 0 0 0 0 vdd_bank  0 0 0 0 0 0 vdd_bank
+         ep_q ep_qb em_q em_qb op_q op_qb om_q om_qb vdd_bank 0 slicer_bank
Xfe       pad       data   ref   vb    vdd  0  frontend

.control

* supply power
op
let p_frontend_mw = -i(vdd)*v(vdd)*1e3
print p_frontend_mw

* transimpedance and bandwidth at E+'s input pair
ac dec 50 1meg 100g
let z_pair = vm(xbank.inp_ep, xbank.inn_ep)
meas ac z_mid find z_pair at=1e9
meas ac z_tia find vm(xfe.tia_out) at=1e9
let z_mid_kohm = z_mid/1e3
let z_tia_kohm = z_tia/1e3
let f3_target = z_mid/sqrt(2)
meas ac f3 when z_pair=f3_target fall=1
let f3_ghz = f3/1e9
print z_mid_kohm z_tia_kohm f3_ghz
let z_mid_ohm = z_mid

* input-referred noise at the same pair, 1 MHz to 16 GHz
* The replica's noise reaches the reference side unfiltered, so the pair
* carries both chains. The noise plot sees the AC plot's vectors only by the
* plot name.
noise v(xbank.inp_ep, xbank.inn_ep) vpower dec 50 1meg 16g
setplot noise2
let noise_ua = onoise_total/ac1.z_mid_ohm*1e6
print noise_ua
.endc
.end
