* ------------------------------------------------------------------------------
* clocking.sp
* Lane clock buffers, dividers and divider reset
* ------------------------------------------------------------------------------

.subckt clocking ck_in ckb_in div_rst ck ckb c4i c4ib c4q c4qb c2i c2ib c2q c2qb
+ clk_2g clk_2gb vdd vss

* ------------------------------------------------------------------------------
* Clock buffers
* ------------------------------------------------------------------------------
* The synchroniser has its own buffer, so its flip-flops do not unbalance the
* slicer clocks.

Xslicer_buf ck_in ckb_in ck      ckb      vdd vss clk_buf
Xsync_buf   ck_in ckb_in sync_ck sync_ckb vdd vss clk_buf

* ------------------------------------------------------------------------------
* Dividers
* ------------------------------------------------------------------------------

Xdiv_4g ck  ckb  reset_4g c4i c4ib c4q c4qb vdd vss div2
Xdiv_2g c4i c4ib reset_2g c2i c2ib c2q c2qb vdd vss div2

* logic clock and demux output clock
* clk_2gb clocks the eight demux output flip-flops, so it takes four inverters
* in parallel.
Xclk_2gb_1 c2i     clk_2gb vdd vss clock_inverter
Xclk_2gb_2 c2i     clk_2gb vdd vss clock_inverter
Xclk_2gb_3 c2i     clk_2gb vdd vss clock_inverter
Xclk_2gb_4 c2i     clk_2gb vdd vss clock_inverter
Xclk_2g_1  clk_2gb clk_2g  vdd vss clock_inverter
Xclk_2g_2  clk_2gb clk_2g  vdd vss clock_inverter

* ------------------------------------------------------------------------------
* Divider reset
* ------------------------------------------------------------------------------

* request synchroniser
Xsync_1 div_rst   sync_ck request_1 request_1b vdd vss dff
Xsync_2 request_1 sync_ck request   request_b  vdd vss dff

* hold start
* A request is taken only on the ck rising edge on which c2i and c2q are both
* high. c2i falls just after that edge, and each divider is held half a cycle
* or a cycle later, once it has reached the state its reset forces, so no
* pulse is cut short.
Xphase  c2i     c2q     phase_b vdd vss nand2
Xarm    start_b phase_b armed   vdd vss nand2
Xnext   request armed   next_b  vdd vss nand2
Xstart  next_b  sync_ck  start_b start  vdd vss dff
Xhold   start   sync_ckb hold    hold_b vdd vss dff

* hold count
Xcount_1 hold    sync_ck count_1 count_1b vdd vss dff
Xcount_2 count_1 sync_ck count_2 count_2b vdd vss dff
Xcount_3 count_2 sync_ck count_3 count_3b vdd vss dff
Xcount_4 count_3 sync_ck count_4 count_4b vdd vss dff
Xcount_5 count_4 sync_ck count_5 count_5b vdd vss dff

* divider resets
* The 2 GHz divider is held from the falling edge after the start and released
* while c4i is still frozen low. The 4 GHz divider is held for four ck cycles
* and released in a ck high phase, so its first c4i pulse is full width and c2i
* restarts in its former phase.
Xreset_2g hold_b  count_4 reset_2g vdd vss nor2
Xreset_4g count_1b count_5 reset_4g vdd vss nor2

.ends clocking
