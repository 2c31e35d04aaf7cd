* ------------------------------------------------------------------------------
* nand2.sp
* Two-input NAND gate
* ------------------------------------------------------------------------------

.subckt nand2 a b y vdd vss

* two-fin series pull-down against one-fin parallel pull-ups
Nna  y    a    nab  vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Nnb  nab  b    vss  vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Npa  y    a    vdd  vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Npb  y    b    vdd  vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}

* wire load
Cw1 y    vss {cwire}
Cw2 nab  vss {cwire}

.ends nand2
