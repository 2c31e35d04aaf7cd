* ------------------------------------------------------------------------------
* cal_switch.sp
* Transmission-gate select of data or reference
* ------------------------------------------------------------------------------

.subckt cal_switch data ref cal_en cal_enb out vdd vss

* data gate, on while cal_en is low
* Sized so its resistance stays well under the 1 kOhm driver ahead of it,
* because the pair sits in series with the slicer input capacitance.
Nnd  out cal_enb data vss nmos_slvt nfin=16 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(16), 1)}
Npd  out cal_en  data vdd pmos_slvt nfin=16 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(16), 1)}

* reference gate, on while cal_en is high
Nnr  out cal_en  ref  vss nmos_slvt nfin=4  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(4), 1)}
Npr  out cal_enb ref  vdd pmos_slvt nfin=4  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(4), 1)}

* wire load
Cw1  out vss {cwire}

.ends cal_switch
