* ------------------------------------------------------------------------------
* decision.sp
* Speculative select and D latches of both phases
* ------------------------------------------------------------------------------

.subckt decision ep_q ep_qb em_q em_qb op_q op_qb om_q om_qb ck ckb e eb o ob vdd vss

* The slicer latches' qb outputs are ports only, so that the bank wires one to
* one. Each mux takes the true outputs and makes its own complement.

* even phase, select from the odd latch
Xmux_even  ep_q em_q o  ob  even_d even_db vdd vss spec_mux
Xlatch_even even_d even_db ck e eb vdd vss dlatch

* odd phase, select from the even latch
Xmux_odd   op_q om_q e  eb  odd_d  odd_db  vdd vss spec_mux
Xlatch_odd odd_d  odd_db  ckb o ob vdd vss dlatch

.ends decision
