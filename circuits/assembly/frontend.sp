* ------------------------------------------------------------------------------
* frontend.sp
* Receive front end with its replica chain
* ------------------------------------------------------------------------------

.subckt frontend pad data ref vb vdd vss

* main chain
Xpad      pad      vdd      vss                pad_esd
Xtia      pad      tia_out  vdd  vss           tia
Xamp      tia_out  data     vb   vdd  vss      cherry_hooper

* replica chain, no input
Xpad_rep  rep_in   vdd      vss                pad_esd
Xtia_rep  rep_in   vb       vdd  vss           tia
Xamp_rep  vb       rep_out  vb   vdd  vss      cherry_hooper
Xfilter   rep_out  ref      vss                ref_filter

.ends frontend
