* ------------------------------------------------------------------------------
* dff.sp
* Static master-slave flip-flop, rising edge
* ------------------------------------------------------------------------------

.subckt dff d clk q qb vdd vss

* clock complement, two fins for both transmission gates
Nckn  clkn clk  vss  vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Nckp  clkn clk  vdd  vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}

* master, transparent while clk is low
Nm1n  d    clkn m    vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Nm1p  d    clk  m    vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Nm2n  mb   m    vss  vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Nm2p  mb   m    vdd  vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}

* slave, transparent while clk is high
Ns1n  mb   clk  s    vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Ns1p  mb   clkn s    vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Ns2n  q    s    vss  vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Ns2p  q    s    vdd  vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}

* keepers
* Single-fin LVT keepers are left unclocked and are overdriven through the
* two-fin SLVT transmission gates on each write. Neither storage node leaves
* the cell, so a following latch never adds its own keeper to the fight.
Nk1n  m    mb   vss  vss nmos_lvt  nfin=1 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Nk1p  m    mb   vdd  vdd pmos_lvt  nfin=1 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Nk2n  s    q    vss  vss nmos_lvt  nfin=1 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Nk2p  s    q    vdd  vdd pmos_lvt  nfin=1 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}

* complement output
Nqbn  qb   q    vss  vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Nqbp  qb   q    vdd  vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}

* wire load
Cw1  clkn vss {cwire}
Cw2  m    vss {cwire}
Cw3  mb   vss {cwire}
Cw4  s    vss {cwire}
Cw5  q    vss {cwire}
Cw6  qb   vss {cwire}

.ends dff
