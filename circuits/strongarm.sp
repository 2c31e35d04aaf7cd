* ------------------------------------------------------------------------------
* strongarm.sp
* StrongARM latch comparator, outputs precharged high
* ------------------------------------------------------------------------------

.subckt strongarm inp inn clk outp outn vdd vss

* clocked tail, sized for a 30 ps decision at ss
Ntail tail clk  vss  vss nmos_slvt nfin=16 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(16), 1)}

* nmos input pair, 24 fins per side for about 5 mV of offset sigma
Ninp  xp   inp  tail vss nmos_slvt nfin=24 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(24), 1)}
Ninn  xn   inn  tail vss nmos_slvt nfin=24 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(24), 1)}

* regenerative pairs, wide enough that their offset stays below the inputs'
Nlnp  outp outn xp   vss nmos_slvt nfin=8  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(8), 1)}
Nlnn  outn outp xn   vss nmos_slvt nfin=8  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(8), 1)}
Nlpp  outp outn vdd  vdd pmos_slvt nfin=6  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(6), 1)}
Nlpn  outn outp vdd  vdd pmos_slvt nfin=6  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(6), 1)}

* precharge, each node reset within the low half period
Nrop  outp clk  vdd  vdd pmos_slvt nfin=2  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Nron  outn clk  vdd  vdd pmos_slvt nfin=2  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Nrxp  xp   clk  vdd  vdd pmos_slvt nfin=2  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Nrxn  xn   clk  vdd  vdd pmos_slvt nfin=2  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}

* pmos input path for a low common mode
* Below about 0.25 V the nmos pair is in weak inversion and cannot resolve
* within half a period, while the lowest trim codes put both inputs near
* 0.17 V. The pmos pair charges ya or yb, which then pull xp or xn down.
* Its inputs match the nmos pair so that neither path sets the offset alone.
Nckp  clkb clk  vdd  vdd pmos_slvt nfin=4  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(4), 1)}
Nckn  clkb clk  vss  vss nmos_slvt nfin=4  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(4), 1)}
Nptl  ptl  clkb vdd  vdd pmos_slvt nfin=16 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(16), 1)}
Npin  ya   inn  ptl  vdd pmos_slvt nfin=24 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(24), 1)}
Npip  yb   inp  ptl  vdd pmos_slvt nfin=24 l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(24), 1)}
Nrya  ya   clkb vss  vss nmos_slvt nfin=2  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Nryb  yb   clkb vss  vss nmos_slvt nfin=2  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(2), 1)}
Nxya  xp   ya   vss  vss nmos_slvt nfin=4  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(4), 1)}
Nxyb  xn   yb   vss  vss nmos_slvt nfin=4  l=20n delvtrand={mismatch*agauss(0, 15m/sqrt(4), 1)}

* kickback neutralization
* Each input sees the drain swing of the opposite side through an equal
* capacitor, so a neighbour slicer's early decision no longer kicks the
* shared inp node unevenly. The values balance E+ against a strongly driven
* E- at code 127 and at code 0.
Cnp   xn   inp  {0.5f*cscale}
Cnn   xp   inn  {0.5f*cscale}
Cyp   ya   inp  {0.3f*cscale}
Cyn   yb   inn  {0.3f*cscale}

* wire load
Cw1 outp vss {cwire}
Cw2 outn vss {cwire}
Cw3 xp   vss {cwire}
Cw4 xn   vss {cwire}
Cw5 tail vss {cwire}
Cw6 clkb vss {cwire}
Cw7 ptl  vss {cwire}
Cw8 ya   vss {cwire}
Cw9 yb   vss {cwire}

.ends strongarm
