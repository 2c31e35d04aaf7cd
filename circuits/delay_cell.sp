* ------------------------------------------------------------------------------
* delay_cell.sp
* Two minimum inverters delaying a clock phase
* ------------------------------------------------------------------------------

.subckt delay_cell a y vdd vss

* single fins, for the most delay per device
Nn1  mid  a    vss  vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Np1  mid  a    vdd  vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Nn2  y    mid  vss  vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Np2  y    mid  vdd  vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}

* wire load
Cw1 mid  vss {cwire}
Cw2 y    vss {cwire}

.ends delay_cell
