* ------------------------------------------------------------------------------
* slicer_bank.sp
* Four trimmed slicers with SR latches
* ------------------------------------------------------------------------------
* Keep the instance order. Mismatch is drawn in the order ngspice expands
* instances, and a deck that places this bank first repeats the lane's slicer
* offsets.

.subckt slicer_bank data ref cal_en cal_enb ck ckb
+ ep0 ep1 ep2 ep3 ep4 ep5 ep6 em0 em1 em2 em3 em4 em5 em6
+ op0 op1 op2 op3 op4 op5 op6 om0 om1 om2 om3 om4 om5 om6
+ ep_q ep_qb em_q em_qb op_q op_qb om_q om_qb vdd vss

* data-side coupling
Xcal  data ref cal_en cal_enb drive vdd vss cal_switch
Cs    drive inp {0.5p*cscale}
Rs    inp   mid {200k*rscale}

* threshold ladder
* The outer resistors set hi - lo to 0.512 vdd, so one code step is
* vdd / 250.
Rtop  vdd   hi  {357.5*rscale}
Rhi   hi    mid {375*rscale}
Rlo   mid   lo  {375*rscale}
Rbot  lo    vss {357.5*rscale}

* trim DACs
Xdep  ep0 ep1 ep2 ep3 ep4 ep5 ep6 hi lo tap_ep vdd vss trim_dac
Xdem  em0 em1 em2 em3 em4 em5 em6 hi lo tap_em vdd vss trim_dac
Xdop  op0 op1 op2 op3 op4 op5 op6 hi lo tap_op vdd vss trim_dac
Xdom  om0 om1 om2 om3 om4 om5 om6 hi lo tap_om vdd vss trim_dac

* reference-side coupling
Csep  ref   inn_ep {0.5p*cscale}
Csem  ref   inn_em {0.5p*cscale}
Csop  ref   inn_op {0.5p*cscale}
Csom  ref   inn_om {0.5p*cscale}
Rsep  tap_ep inn_ep {200k*rscale}
Rsem  tap_em inn_em {200k*rscale}
Rsop  tap_op inn_op {200k*rscale}
Rsom  tap_om inn_om {200k*rscale}

* slicers
Xsep  inp inn_ep ck  sp_ep sn_ep vdd vss strongarm
Xsem  inp inn_em ck  sp_em sn_em vdd vss strongarm
Xsop  inp inn_op ckb sp_op sn_op vdd vss strongarm
Xsom  inp inn_om ckb sp_om sn_om vdd vss strongarm

* decision latches
Xlep  sp_ep sn_ep ep_q ep_qb vdd vss sr_latch
Xlem  sp_em sn_em em_q em_qb vdd vss sr_latch
Xlop  sp_op sn_op op_q op_qb vdd vss sr_latch
Xlom  sp_om sn_om om_q om_qb vdd vss sr_latch

* wire load
Cw1   drive  vss {cwire}
Cw2   inp    vss {cwire}
Cw3   mid    vss {cwire}
Cw4   hi     vss {cwire}
Cw5   lo     vss {cwire}
Cw6   tap_ep vss {cwire}
Cw7   tap_em vss {cwire}
Cw8   tap_op vss {cwire}
Cw9   tap_om vss {cwire}
Cw10  inn_ep vss {cwire}
Cw11  inn_em vss {cwire}
Cw12  inn_op vss {cwire}
Cw13  inn_om vss {cwire}
Cw14  sp_ep  vss {cwire}
Cw15  sn_ep  vss {cwire}
Cw16  sp_em  vss {cwire}
Cw17  sn_em  vss {cwire}
Cw18  sp_op  vss {cwire}
Cw19  sn_op  vss {cwire}
Cw20  sp_om  vss {cwire}
Cw21  sn_om  vss {cwire}

.ends slicer_bank
