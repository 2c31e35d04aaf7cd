* ------------------------------------------------------------------------------
* nor2.sp
* Two-input NOR gate
* ------------------------------------------------------------------------------

.subckt nor2 a b y vdd vss

* two-fin series pull-up against one-fin parallel pull-downs
Npa  pab  a    vdd  vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Npb  y    b    pab  vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Nna  y    a    vss  vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Nnb  y    b    vss  vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}

* wire load
Cw1 y    vss {cwire}
Cw2 pab  vss {cwire}

.ends nor2
