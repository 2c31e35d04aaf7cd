* ------------------------------------------------------------------------------
* cherry_hooper.sp
* AC-coupled inverter Cherry-Hooper gain stage
* ------------------------------------------------------------------------------

.subckt cherry_hooper in out vb vdd vss

* input coupling and bias
Cc   in    gate  {1p*cscale}
Rb   vb    gate  {100k*rscale}

* transconductance inverter
N1n  mid   gate  vss  vss  nmos_slvt  nfin=104  l=20n  delvtrand={mismatch*agauss(0, 15m/sqrt(104), 1)}
N1p  mid   gate  vdd  vdd  pmos_slvt  nfin=104  l=20n  delvtrand={mismatch*agauss(0, 15m/sqrt(104), 1)}

* transimpedance inverter
N2n  out   mid   vss  vss  nmos_slvt  nfin=104  l=20n  delvtrand={mismatch*agauss(0, 15m/sqrt(104), 1)}
N2p  out   mid   vdd  vdd  pmos_slvt  nfin=104  l=20n  delvtrand={mismatch*agauss(0, 15m/sqrt(104), 1)}
Rf   mid   out   {350*rscale}
* Both inverters match the TIA's, so a gate biased at the replica TIA output
* sits at their switching point and the stage needs no bias loop.

* wire load
Cw1  gate  vss   {cwire}
Cw2  mid   vss   {cwire}
Cw3  out   vss   {cwire}

.ends cherry_hooper
