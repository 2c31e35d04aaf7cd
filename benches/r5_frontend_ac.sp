r5_frontend_ac front-end AC response, power and noise
* ------------------------------------------------------------------------------
* r5_frontend_ac.sp
* Front-end transimpedance, bandwidth, power and noise
* ------------------------------------------------------------------------------

* This ngspice refuses .noise under KLU, so the deck runs on Sparse 1.3.
.options sparse

.include channel/pd_package.sp
.include circuits/assembly/frontend.sp

.param mismatch=1

* supply and channel at the mean optical power
Vdd     vdd    0     {vdd}
Vpower  power  0     dc 62.5u ac 1.25
Vagg1   agg1   0     {vdd/2}
Vagg2   agg2   0     {vdd/2}
Xpd     power  pad   agg1  agg2  0    pd_package

* front end with the slicer bank load
Xfe     pad    data  ref   vb    vdd  0  frontend
Cload   data   0     {20f*cscale}

.control

* supply power
op
let p_frontend_mw = -i(vdd)*v(vdd)*1e3
print p_frontend_mw

* transimpedance, 1.25 V of optical power being 1 A of photocurrent
ac dec 50 10meg 100g
meas ac z_mid find vm(data) at=1e9
meas ac z_tia find vm(xfe.tia_out) at=1e9
let z_mid_kohm = z_mid/1e3
let z_tia_kohm = z_tia/1e3
let f3_target = z_mid/sqrt(2)
meas ac f3 when vm(data)=f3_target fall=1
let f3_ghz = f3/1e9
print z_mid_kohm z_tia_kohm f3_ghz
let z_mid_ohm = z_mid

* input-referred noise
* The noise plot sees the AC plot's vectors only by the plot name.
noise v(data) vpower dec 50 10meg 16g
setplot noise2
let noise_ua = onoise_total/ac1.z_mid_ohm*1e6
print noise_ua
.endc
.end
