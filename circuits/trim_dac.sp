* ------------------------------------------------------------------------------
* trim_dac.sp
* Seven-bit binary-weighted resistor trim DAC
* ------------------------------------------------------------------------------

.subckt trim_dac code0 code1 code2 code3 code4 code5 code6 hi lo out vdd vss

* code inverters
Nci0  cb0  code0 vdd  vdd pmos_slvt nfin=1  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Ncj0  cb0  code0 vss  vss nmos_slvt nfin=1  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Nci1  cb1  code1 vdd  vdd pmos_slvt nfin=1  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Ncj1  cb1  code1 vss  vss nmos_slvt nfin=1  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Nci2  cb2  code2 vdd  vdd pmos_slvt nfin=1  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Ncj2  cb2  code2 vss  vss nmos_slvt nfin=1  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Nci3  cb3  code3 vdd  vdd pmos_slvt nfin=1  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Ncj3  cb3  code3 vss  vss nmos_slvt nfin=1  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Nci4  cb4  code4 vdd  vdd pmos_slvt nfin=1  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Ncj4  cb4  code4 vss  vss nmos_slvt nfin=1  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Nci5  cb5  code5 vdd  vdd pmos_slvt nfin=1  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Ncj5  cb5  code5 vss  vss nmos_slvt nfin=1  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Nci6  cb6  code6 vdd  vdd pmos_slvt nfin=1  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Ncj6  cb6  code6 vss  vss nmos_slvt nfin=1  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}

* leg drivers
* Each leg is driven by an inverter whose rails are hi and lo, so an on device
* always has the same gate drive. Fins follow the leg weight, so every leg
* conductance is an exact power of two in either state.
Nph0  d0   cb0   hi   vdd pmos_slvt nfin=1  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Nnl0  d0   cb0   lo   vss nmos_slvt nfin=1  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}
Nph1  d1   cb1   hi   vdd pmos_slvt nfin=2  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Nnl1  d1   cb1   lo   vss nmos_slvt nfin=2  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Nph2  d2   cb2   hi   vdd pmos_slvt nfin=4  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(4), 1)}
Nnl2  d2   cb2   lo   vss nmos_slvt nfin=4  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(4), 1)}
Nph3  d3   cb3   hi   vdd pmos_slvt nfin=8  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(8), 1)}
Nnl3  d3   cb3   lo   vss nmos_slvt nfin=8  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(8), 1)}
Nph4  d4   cb4   hi   vdd pmos_slvt nfin=16 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(16), 1)}
Nnl4  d4   cb4   lo   vss nmos_slvt nfin=16 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(16), 1)}
Nph5  d5   cb5   hi   vdd pmos_slvt nfin=32 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(32), 1)}
Nnl5  d5   cb5   lo   vss nmos_slvt nfin=32 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(32), 1)}
Nph6  d6   cb6   hi   vdd pmos_slvt nfin=64 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(64), 1)}
Nnl6  d6   cb6   lo   vss nmos_slvt nfin=64 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(64), 1)}

* termination, an LSB leg held at lo
Nnt   dt   vdd   lo   vss nmos_slvt nfin=1  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(1), 1)}

* legs
* A 6.4 MOhm LSB puts the output at 50 kOhm, so the DAC load on the ladder
* moves the span by about 1 % at most.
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
Cw10 cb0  vss  {cwire}
Cw11 cb1  vss  {cwire}
Cw12 cb2  vss  {cwire}
Cw13 cb3  vss  {cwire}
Cw14 cb4  vss  {cwire}
Cw15 cb5  vss  {cwire}
Cw16 cb6  vss  {cwire}

.ends trim_dac
