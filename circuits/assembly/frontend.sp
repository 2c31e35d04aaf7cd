* ------------------------------------------------------------------------------
* frontend.sp
* Receive front end with its replica chain
* ------------------------------------------------------------------------------

.subckt frontend pad data ref vb vdd vss fins=104 rf_tia=800 rf_ch=380

* main chain
Xpad      pad      vdd      vss                pad_esd
Xtia      pad      tia_out  vdd  vss           tia            fins={fins}  rf={rf_tia}
Xamp      tia_out  data     vb   vdd  vss      cherry_hooper  fins={fins}  rf={rf_ch}  load_fins={15*fins}

* replica chain, no input
Xpad_rep  rep_in   vdd      vss                pad_esd
Cdummy    rep_in   vss      {126f*cscale}
Xtia_rep  rep_in   vb       vdd  vss           tia            fins={fins}  rf={rf_tia}
Xamp_rep  vb       ref      vb   vdd  vss      cherry_hooper  fins={fins}  rf={rf_ch}  load_fins={15*fins}
* The dummy stands in for the photodiode as the pad sees it, and the replica
* drives the reference sides unfiltered, so both chains carry supply ripple
* to the slicer pair alike. Through its bond wire and with the aggressor pads
* the photodiode looks like 112 fF near 7 GHz, where one chain alone passes
* the most supply. The dummy is set above that because it takes the on-chip
* capacitor spread and the photodiode does not, which leaves equal remainders
* at ss and ff.

.ends frontend
