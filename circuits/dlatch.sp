* ------------------------------------------------------------------------------
* dlatch.sp
* Static D latch, transparent while clk is high
* ------------------------------------------------------------------------------

.subckt dlatch d db clk q qb vdd vss

* local clock complement, 2 fins for four clocked gates
Nckn clkn clk  vss vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Nckp clkn clk  vdd vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}

* input stages, on while clk is high
* 3 fins set the setup time, which is the loop's last step.
Nip1 ip1  clkn vdd vdd pmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}
Nip2 nb   d    ip1 vdd pmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}
Nin2 nb   d    in1 vss nmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}
Nin1 in1  clk  vss vss nmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}
Nip3 ip2  clkn vdd vdd pmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}
Nip4 n    db   ip2 vdd pmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}
Nin4 n    db   in2 vss nmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}
Nin3 in2  clk  vss vss nmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}

* keepers, on while clk is low, 1 fin because they never fight the input
Nkp1 kp1  clk  vdd vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Nkp2 nb   n    kp1 vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Nkn2 nb   n    kn1 vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Nkn1 kn1  clkn vss vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Nkp3 kp2  clk  vdd vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Nkp4 n    nb   kp2 vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Nkn4 n    nb   kn2 vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Nkn3 kn2  clkn vss vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}

* output buffers
* They carry the other phase's select and the demux inputs, so the storage
* nodes see one gate each. 2 fins suffice because output delay moves both ends
* of the data window alike.
Nqn  q    nb   vss vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Nqp  q    nb   vdd vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Nqbn qb   n    vss vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Nqbp qb   n    vdd vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}

* wire load
Cw1  clkn vss {cwire}
Cw2  ip1  vss {cwire}
Cw3  in1  vss {cwire}
Cw4  ip2  vss {cwire}
Cw5  in2  vss {cwire}
Cw6  kp1  vss {cwire}
Cw7  kn1  vss {cwire}
Cw8  kp2  vss {cwire}
Cw9  kn2  vss {cwire}
Cw10 n    vss {cwire}
Cw11 nb   vss {cwire}
Cw12 q    vss {cwire}
Cw13 qb   vss {cwire}

.ends dlatch
