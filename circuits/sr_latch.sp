* ------------------------------------------------------------------------------
* sr_latch.sp
* NAND set-reset latch, active-low inputs
* ------------------------------------------------------------------------------

.subckt sr_latch s r q qb vdd vss

* q = nand(s, qb)
* The nmos input devices sit at the bottom of each stack, so they load the
* slicer outputs alike in either latch state. 3 fins drive the mux input.
Nps  q  s   vdd vdd pmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}
Npq  q  qb  vdd vdd pmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}
Nnq  q  qb  sn  vss nmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}
Nns  sn s   vss vss nmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}

* qb = nand(r, q)
Npr  qb r   vdd vdd pmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}
Npb  qb q   vdd vdd pmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}
Nnb  qb q   rn  vss nmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}
Nnr  rn r   vss vss nmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}

* wire load
Cw1 q  vss {cwire}
Cw2 qb vss {cwire}
Cw3 sn vss {cwire}
Cw4 rn vss {cwire}

.ends sr_latch
