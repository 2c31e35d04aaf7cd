* ------------------------------------------------------------------------------
* cal_switch.sp
* Transmission-gate select of data or reference
* ------------------------------------------------------------------------------

.subckt cal_switch data ref cal_en cal_enb out vdd vss

* data gate, on while cal_en is low
* 16 fins give 340 Ohm at tt (490 Ohm at ss) in series with the four data-side
* couplings, which settle a data step at the slicers within 40 ps.
Nnd  out cal_enb data vss nmos_slvt nfin=16 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(16), 1)}
Npd  out cal_en  data vdd pmos_slvt nfin=16 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(16), 1)}

* reference gate, on while cal_en is high
* Equal to the data gate, so the slicer kicks see the same impedance in
* calibration as in operation.
Nnr  out cal_en  ref  vss nmos_slvt nfin=16 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(16), 1)}
Npr  out cal_enb ref  vdd pmos_slvt nfin=16 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(16), 1)}

* wire load
Cw1  out vss {cwire}

.ends cal_switch
