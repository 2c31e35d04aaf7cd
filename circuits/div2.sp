* ------------------------------------------------------------------------------
* div2.sp
* Latch-pair divide-by-two with quadrature outputs
* ------------------------------------------------------------------------------

.subckt div2 clk clkb rst i ib q qb vdd vss

* reset complement
Nr1n  rstn rst  vss  vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Nr1p  rstn rst  vdd  vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}

* in-phase latch, transparent while clk is high
* The NOR forces a low under reset. Its series PMOS pair has three fins each, so
* a rises about as fast as the two-fin pull-down falls. Keepers are clocked and
* hold only, so one fin is enough.
Na1n  b    clk  xa   vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Na1p  b    clkb xa   vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Na2n  a    xa   vss  vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Na3n  a    rst  vss  vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Na2p  a    xa   pa   vdd pmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}
Na3p  pa   rst  vdd  vdd pmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}
Na4n  xa   clkb kan  vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Na5n  kan  a    vss  vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Na4p  xa   clk  kap  vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Na5p  kap  a    vdd  vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}

* loop inversion
Nl1n  an   a    vss  vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Nl1p  an   a    vdd  vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}

* quadrature latch, transparent while clk is low
* The NAND forces b high under reset, with its series NMOS pair at three fins.
Nb1n  an   clkb xb   vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Nb1p  an   clk  xb   vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Nb2n  b    xb   nb   vss nmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}
Nb3n  nb   rstn vss  vss nmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}
Nb2p  b    xb   vdd  vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Nb3p  b    rstn vdd  vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Nb4n  xb   clk  kbn  vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Nb5n  kbn  b    vss  vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Nb4p  xb   clkb kbp  vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Nb5p  kbp  b    vdd  vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}

* output buffers
* Three fins drive the next divider and the demux clock pins. q is taken from
* b, not from xb, because xb toggles with the clock under reset.
Ni1n  ib   a    vss  vss nmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}
Ni1p  ib   a    vdd  vdd pmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}
Ni2n  i    xa   vss  vss nmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}
Ni2p  i    xa   vdd  vdd pmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}
Nq1n  qb   b    vss  vss nmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}
Nq1p  qb   b    vdd  vdd pmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}
Nq2n  bq   b    vss  vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Nq2p  bq   b    vdd  vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Nq3n  q    bq   vss  vss nmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}
Nq3p  q    bq   vdd  vdd pmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(3), 1)}

* wire load
Cw1  rstn vss {cwire}
Cw2  xa   vss {cwire}
Cw3  a    vss {cwire}
Cw4  pa   vss {cwire}
Cw5  kan  vss {cwire}
Cw6  kap  vss {cwire}
Cw7  an   vss {cwire}
Cw8  xb   vss {cwire}
Cw9  b    vss {cwire}
Cw10 nb   vss {cwire}
Cw11 kbn  vss {cwire}
Cw12 kbp  vss {cwire}
Cw13 i    vss {cwire}
Cw14 ib   vss {cwire}
Cw15 q    vss {cwire}
Cw16 qb   vss {cwire}
Cw17 bq   vss {cwire}

.ends div2
