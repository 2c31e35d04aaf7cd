* ------------------------------------------------------------------------------
* pad_esd.sp
* Receive pad capacitance with FinFET clamps
* ------------------------------------------------------------------------------

.subckt pad_esd pad vdd vss

* gate-off clamps
Nesdn  pad  vss  vss  vss  nmos_lvt  nfin=192  l=20n  delvtrand={mismatch*agauss(0, 15m/sqrt(192), 1)}
Nesdp  pad  vdd  vdd  vdd  pmos_lvt  nfin=192  l=20n  delvtrand={mismatch*agauss(0, 15m/sqrt(192), 1)}
* LVT rather than SLVT keeps clamp leakage small beside the photocurrent.

* pad plate and wire load
Cpad   pad  vss  {95.5f*cscale}
Cw     pad  vss  {cwire}
* The plate is trimmed so that plate, clamps and wire load total 100 fF at tt.

.ends pad_esd
