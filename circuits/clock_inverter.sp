* ------------------------------------------------------------------------------
* clock_inverter.sp
* Four-fin inverter for clock buffering
* ------------------------------------------------------------------------------

.subckt clock_inverter a y vdd vss

* four fins, placed in parallel where a net needs more drive
Nn  y    a    vss  vss nmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(4), 1)}
Np  y    a    vdd  vdd pmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(4), 1)}

* wire load
Cw1 y    vss {cwire}

.ends clock_inverter
