* ------------------------------------------------------------------------------
* slicer_bank.sp
* Four slicers trimmed on the data side, with SR latches
* ------------------------------------------------------------------------------
* Keep the instance order. Mismatch is drawn in the order ngspice expands
* instances, and a deck that places this bank first repeats the lane's slicer
* offsets.

.subckt slicer_bank data ref cal_en cal_enb ck ckb
+ ep0 ep1 ep2 ep3 ep4 ep5 ep6 em0 em1 em2 em3 em4 em5 em6
+ op0 op1 op2 op3 op4 op5 op6 om0 om1 om2 om3 om4 om5 om6
+ ep_q ep_qb em_q em_qb op_q op_qb om_q om_qb vdd vss

* calibration select and its matched reference path
* Every slicer kicks both inputs alike at its clock edges. The kicks land on
* drive through the data gate and on refd through an always-on copy of the
* same gate, each behind a Cherry-Hooper output, so the two sides move
* together. Without the copy the data side moved by about 25 mVpp and the
* reference side by 1 mVpp, which gave a 14 mV offset.
Xcal  data  ref  cal_en cal_enb drive vdd vss cal_switch
Xdum  ref   ref  vss    vdd     refd  vdd vss cal_switch

* threshold ladder
* hi - lo is 0.4884 vdd with the four DACs at mid-range, which load hi to lo
* with 50 kOhm. The data step reaches the slicer 1.1 % smaller (Cs against
* the slicer input), so the step referred to the data is about vdd/258 near
* code 64.
Rtop  vdd   hi  {387*rscale}
Rhi   hi    mid {375*rscale}
Rlo   mid   lo  {375*rscale}
Rbot  lo    vss {387*rscale}

* trim DACs
Xdep  ep0 ep1 ep2 ep3 ep4 ep5 ep6 hi lo tap_ep vdd vss trim_dac
Xdem  em0 em1 em2 em3 em4 em5 em6 hi lo tap_em vdd vss trim_dac
Xdop  op0 op1 op2 op3 op4 op5 op6 hi lo tap_op vdd vss trim_dac
Xdom  om0 om1 om2 om3 om4 om5 om6 hi lo tap_om vdd vss trim_dac

* data-side coupling, biased at vdd/2 - T by each DAC
Cdep  drive  inp_ep {0.5p*cscale}
Cdem  drive  inp_em {0.5p*cscale}
Cdop  drive  inp_op {0.5p*cscale}
Cdom  drive  inp_om {0.5p*cscale}
Rdep  tap_ep inp_ep {200k*rscale}
Rdem  tap_em inp_em {200k*rscale}
Rdop  tap_op inp_op {200k*rscale}
Rdom  tap_om inp_om {200k*rscale}

* reference-side coupling, biased at the mid tap
Crep  refd   inn_ep {0.5p*cscale}
Crem  refd   inn_em {0.5p*cscale}
Crop  refd   inn_op {0.5p*cscale}
Crom  refd   inn_om {0.5p*cscale}
Rrep  mid    inn_ep {200k*rscale}
Rrem  mid    inn_em {200k*rscale}
Rrop  mid    inn_op {200k*rscale}
Rrom  mid    inn_om {200k*rscale}

* slicers
Xsep  inp_ep inn_ep ck  sp_ep sn_ep vdd vss strongarm
Xsem  inp_em inn_em ck  sp_em sn_em vdd vss strongarm
Xsop  inp_op inn_op ckb sp_op sn_op vdd vss strongarm
Xsom  inp_om inn_om ckb sp_om sn_om vdd vss strongarm

* decision latches
Xlep  sp_ep sn_ep ep_q ep_qb vdd vss sr_latch
Xlem  sp_em sn_em em_q em_qb vdd vss sr_latch
Xlop  sp_op sn_op op_q op_qb vdd vss sr_latch
Xlom  sp_om sn_om om_q om_qb vdd vss sr_latch

* wire load
Cw1   drive  vss {cwire}
Cw26  refd   vss {cwire}
Cw2   mid    vss {cwire}
Cw3   hi     vss {cwire}
Cw4   lo     vss {cwire}
Cw5   tap_ep vss {cwire}
Cw6   tap_em vss {cwire}
Cw7   tap_op vss {cwire}
Cw8   tap_om vss {cwire}
Cw9   inp_ep vss {cwire}
Cw10  inp_em vss {cwire}
Cw11  inp_op vss {cwire}
Cw12  inp_om vss {cwire}
Cw13  inn_ep vss {cwire}
Cw14  inn_em vss {cwire}
Cw15  inn_op vss {cwire}
Cw16  inn_om vss {cwire}
Cw17  sp_ep  vss {cwire}
Cw18  sn_ep  vss {cwire}
Cw19  sp_em  vss {cwire}
Cw20  sn_em  vss {cwire}
Cw21  sp_op  vss {cwire}
Cw22  sn_op  vss {cwire}
Cw23  sp_om  vss {cwire}
Cw24  sn_om  vss {cwire}

.ends slicer_bank
