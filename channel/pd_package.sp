* ------------------------------------------------------------------------------
* pd_package.sp
* Photodiode, bond wires and aggressor coupling
* ------------------------------------------------------------------------------
* The photocurrent is drawn out of the victim's photodiode node (cathode on
* the TIA side). Each aggressor pad is driven by the bench. Its current runs
* through its own bond wire into its photodiode, so the wire couples into
* the victim's by k = 0.05. The 50 Ohm photodiode series resistance of the
* aggressors damps their wire resonance.

.subckt pd_package power pad agg1 agg2 vss

* victim photodiode, 0.8 A/W
Gpd   pd     vss  power vss 0.8
Cpd   pd     vss  100f
Lv    pd     pad  0.4n

* aggressor lanes
La1   agg1   a1   0.4n
Ra1   a1     a1pd 50
Ca1   a1pd   vss  100f
La2   agg2   a2   0.4n
Ra2   a2     a2pd 50
Ca2   a2pd   vss  100f

* bond-wire and pad coupling
K1    Lv     La1  0.05
K2    Lv     La2  0.05
Cx1   agg1   pad  2f
Cx2   agg2   pad  2f

.ends pd_package
