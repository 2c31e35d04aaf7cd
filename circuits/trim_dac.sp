* ------------------------------------------------------------------------------
* trim_dac.sp
* Seven-bit binary-weighted resistor trim DAC
* ------------------------------------------------------------------------------

.subckt trim_dac code0 code1 code2 code3 code4 code5 code6 hi lo out vdd vss

* leg drivers
* A set bit pulls its leg to lo, so the output falls as the code rises and the
* threshold vdd/2 - out rises. The drivers' rails are hi and lo, so an on device
* always has the same gate drive. Fins follow the leg weight, so every leg
* conductance is an exact power of two in either state.
Nph0  d0   code0 hi   vdd pmos_slvt nfin=1  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Nnl0  d0   code0 lo   vss nmos_slvt nfin=1  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Nph1  d1   code1 hi   vdd pmos_slvt nfin=2  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Nnl1  d1   code1 lo   vss nmos_slvt nfin=2  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Nph2  d2   code2 hi   vdd pmos_slvt nfin=4  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(4), 1)}
Nnl2  d2   code2 lo   vss nmos_slvt nfin=4  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(4), 1)}
Nph3  d3   code3 hi   vdd pmos_slvt nfin=8  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(8), 1)}
Nnl3  d3   code3 lo   vss nmos_slvt nfin=8  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(8), 1)}
Nph4  d4   code4 hi   vdd pmos_slvt nfin=16 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(16), 1)}
Nnl4  d4   code4 lo   vss nmos_slvt nfin=16 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(16), 1)}
Nph5  d5   code5 hi   vdd pmos_slvt nfin=32 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(32), 1)}
Nnl5  d5   code5 lo   vss nmos_slvt nfin=32 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(32), 1)}
Nph6  d6   code6 hi   vdd pmos_slvt nfin=64 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(64), 1)}
Nnl6  d6   code6 lo   vss nmos_slvt nfin=64 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(64), 1)}

* termination, an LSB leg held at hi
Npt   dt   vss   hi   vdd pmos_slvt nfin=1  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}

* legs
* A 6.4 MOhm LSB puts the output at 50 kOhm, and one DAC at mid-range loads
* the ladder with 200 kOhm.
Rl0  d0   out  {6.4meg*rscale}
Rl1  d1   out  {3.2meg*rscale}
Rl2  d2   out  {1.6meg*rscale}
Rl3  d3   out  {800k*rscale}
Rl4  d4   out  {400k*rscale}
Rl5  d5   out  {200k*rscale}
Rl6  d6   out  {100k*rscale}
Rlt  dt   out  {6.4meg*rscale}

* wire load
Cw1  out  vss  {cwire}
Cw2  dt   vss  {cwire}
Cw3  d0   vss  {cwire}
Cw4  d1   vss  {cwire}
Cw5  d2   vss  {cwire}
Cw6  d3   vss  {cwire}
Cw7  d4   vss  {cwire}
Cw8  d5   vss  {cwire}
Cw9  d6   vss  {cwire}

.ends trim_dac
