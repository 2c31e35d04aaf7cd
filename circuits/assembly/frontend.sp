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
Xtia_rep  rep_in   vb       vdd  vss           tia            fins={fins}  rf={rf_tia}
Xamp_rep  vb       rep_out  vb   vdd  vss      cherry_hooper  fins={fins}  rf={rf_ch}  load_fins={15*fins}
Xfilter   rep_out  ref      vss                ref_filter

.ends frontend
