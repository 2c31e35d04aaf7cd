* ------------------------------------------------------------------------------
* cherry_hooper.sp
* AC-coupled inverter Cherry-Hooper gain stage
* ------------------------------------------------------------------------------

.subckt cherry_hooper in out vb vdd vss fins=104 rf=380 load_fins=1560

* input coupling and bias
Cc   in    couple  {1p*cscale}
Rb   vb    couple  {100k*rscale}

* gate resistor, one 52 kOhm unit per fin
Rg   couple  gate  {52k*rscale}  m={fins}
* Rg works into the gate capacitance of N1n and N1p. A resistor against a
* transistor's capacitance moves its pole by about 10 % between ss and ff,
* where a resistor against a capacitor would move it by a factor of 1.8.

* transconductance inverter
N1n  mid   gate  vss  vss  nmos_slvt  nfin={fins}  l=20n  delvtrand={mismatch*agauss(0, 15m/sqrt(fins), 1)}
N1p  mid   gate  vdd  vdd  pmos_slvt  nfin={fins}  l=20n  delvtrand={mismatch*agauss(0, 15m/sqrt(fins), 1)}

* transimpedance inverter
N2n  out   mid   vss  vss  nmos_slvt  nfin={fins}  l=20n  delvtrand={mismatch*agauss(0, 15m/sqrt(fins), 1)}
N2p  out   mid   vdd  vdd  pmos_slvt  nfin={fins}  l=20n  delvtrand={mismatch*agauss(0, 15m/sqrt(fins), 1)}
Rf   mid   out   {rf*rscale}
* Both inverters match the TIA's, so a gate biased at the replica TIA output
* sits at their switching point and the stage needs no bias loop.

* output band limit, 15 fins per fin of the stage
Ncn  vss   out   vss  vss  nmos_slvt  nfin={load_fins}  l=20n  delvtrand={mismatch*agauss(0, 15m/sqrt(load_fins), 1)}
Ncp  vdd   out   vdd  vdd  pmos_slvt  nfin={load_fins}  l=20n  delvtrand={mismatch*agauss(0, 15m/sqrt(load_fins), 1)}
* Gate capacitors of both types, about 180 fF at tt, so that their sum stays
* flat over the output swing. They grow by a fifth at ff and shrink by a
* sixth at ss, which offsets part of the faster gm at ff.

* wire load
Cw1  couple  vss  {cwire}
Cw2  gate    vss  {cwire}
Cw3  mid     vss  {cwire}
Cw4  out     vss  {cwire}

.ends cherry_hooper
