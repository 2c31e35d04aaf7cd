* ------------------------------------------------------------------------------
* tia.sp
* Shunt-feedback inverter transimpedance amplifier
* ------------------------------------------------------------------------------

.subckt tia in out vdd vss fins=104 rf=800

* gain inverter
Nn  out  in  vss  vss  nmos_slvt  nfin={fins}  l=20n  delvtrand={mismatch*agauss(0, 15m/sqrt(fins), 1)}
Np  out  in  vdd  vdd  pmos_slvt  nfin={fins}  l=20n  delvtrand={mismatch*agauss(0, 15m/sqrt(fins), 1)}
* 104 fins give C_I = Cgs + Cgd(1 + A0) of 50 fF, a quarter of C_D. The width
* sweep of the link-energy model sets fins and rf on the instance.

* feedback and wire load
Rf  in   out  {rf*rscale}
Cw  out  vss  {cwire}

.ends tia
