* ------------------------------------------------------------------------------
* tia.sp
* Shunt-feedback inverter transimpedance amplifier
* ------------------------------------------------------------------------------

.subckt tia in out vdd vss

* gain inverter
Nn  out  in  vss  vss  nmos_slvt  nfin=104  l=20n  delvtrand={mismatch*agauss(0, 15m/sqrt(104), 1)}
Np  out  in  vdd  vdd  pmos_slvt  nfin=104  l=20n  delvtrand={mismatch*agauss(0, 15m/sqrt(104), 1)}
* 104 fins give C_I = Cgs + Cgd(1 + A0) of 50 fF, a quarter of C_D. The width
* sweep edits both fin counts here together with R_F.

* feedback and wire load
Rf  in   out  {900*rscale}
Cw  out  vss  {cwire}

.ends tia
