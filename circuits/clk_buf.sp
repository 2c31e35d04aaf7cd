* ------------------------------------------------------------------------------
* clk_buf.sp
* Complementary 8 GHz clock buffer with phase hold
* ------------------------------------------------------------------------------

.subckt clk_buf ck ckb outp outn vdd vss

* true chain
* Four fins load the 100 Ohm source lightly. Sixteen fins drive about 60 fins of
* slicer, latch and divider clock pins at a fan-out near two, for fast edges.
Np1n  pn   ck   vss  vss nmos_slvt nfin=4  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(4), 1)}
Np1p  pn   ck   vdd  vdd pmos_slvt nfin=4  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(4), 1)}
Np2n  outp pn   vss  vss nmos_slvt nfin=16 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(16), 1)}
Np2p  outp pn   vdd  vdd pmos_slvt nfin=16 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(16), 1)}

* complement chain
Nn1n  nn   ckb  vss  vss nmos_slvt nfin=4  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(4), 1)}
Nn1p  nn   ckb  vdd  vdd pmos_slvt nfin=4  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(4), 1)}
Nn2n  outn nn   vss  vss nmos_slvt nfin=16 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(16), 1)}
Nn2p  outn nn   vdd  vdd pmos_slvt nfin=16 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(16), 1)}

* cross-coupled phase hold
* Half the strength of the first stage, so the pair pulls a skewed edge into line
* without slowing the chain.
Nx1n  nn   pn   vss  vss nmos_slvt nfin=2  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Nx1p  nn   pn   vdd  vdd pmos_slvt nfin=2  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Nx2n  pn   nn   vss  vss nmos_slvt nfin=2  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Nx2p  pn   nn   vdd  vdd pmos_slvt nfin=2  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}

* wire load
Cw1 pn   vss {cwire}
Cw2 nn   vss {cwire}
Cw3 outp vss {cwire}
Cw4 outn vss {cwire}

.ends clk_buf
