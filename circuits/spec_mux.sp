* ------------------------------------------------------------------------------
* spec_mux.sp
* Speculative 2:1 decision select
* ------------------------------------------------------------------------------

.subckt spec_mux plus minus sel selb out outb vdd vss

* plus branch, on while sel is high
* The select settles half a period ahead, so its devices sit at the rails and
* the late data devices sit next to outb. Stacks of 3 fins keep the load on
* each SR latch output at 6 fins.
Npp1 pp   selb vdd  vdd pmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}
Npp2 outb plus pp   vdd pmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}
Nnp2 outb plus pn   vss nmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}
Nnp1 pn   sel  vss  vss nmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}

* minus branch, on while sel is low
Npm1 mp   sel   vdd vdd pmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}
Npm2 outb minus mp  vdd pmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}
Nnm2 outb minus mn  vss nmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}
Nnm1 mn   selb  vss vss nmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}

* true output, 2 fins for the latch's d input alone
Nno  out  outb vss  vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Npo  out  outb vdd  vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}

* wire load
Cw1 outb vss {cwire}
Cw2 out  vss {cwire}
Cw3 pp   vss {cwire}
Cw4 pn   vss {cwire}
Cw5 mp   vss {cwire}
Cw6 mn   vss {cwire}

.ends spec_mux
