* ------------------------------------------------------------------------------
* ref_filter.sp
* RC low-pass of the replica output
* ------------------------------------------------------------------------------

.subckt ref_filter in out vss

* 8 MHz corner
Rf  in   out  {20k*rscale}
Cf  out  vss  {1p*cscale}
Cw  out  vss  {cwire}

.ends ref_filter
