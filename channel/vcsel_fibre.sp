* ------------------------------------------------------------------------------
* vcsel_fibre.sp
* VCSEL and fibre response, second order
* ------------------------------------------------------------------------------
* Optical power is carried as a voltage (1 V = 1 W). The response is a
* Butterworth low-pass at 7.215 GHz, 4.0 dB down at 8 GHz. Bench part, so it
* is not scaled by rscale or cscale.

.subckt vcsel_fibre power_in power_out vss

* series RLC, Q = 0.707
Rs  power_in  mid       31.21
Ls  mid       power_out 0.4868n
Cs  power_out vss       1p

.ends vcsel_fibre
