r3_divider_reset divider reset requests at eight offsets over one clk_2g period
* ------------------------------------------------------------------------------
* r3_divider_reset.sp
* Divider reset restart phase and clk_2g pulse widths
* ------------------------------------------------------------------------------

.include circuits/assembly/clocking.sp

.param mismatch=1

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

Vdd vdd 0 {vdd}

* complementary 8 GHz clocks, ck_in rising at 107.5 ps + k 125 ps
Vck  ck_src  0 pulse(0 {vdd} 100p 15p 15p 47.5p 125p)
Vckb ckb_src 0 pulse({vdd} 0 100p 15p 15p 47.5p 125p)
Rck  ck_src  ck_in  100
Rckb ckb_src ckb_in 100

* Requests every 3.065 ns, high for 2 ns, so each lands 65 ps later in the
* clk_2g period than the one before and eight of them cover the period. The
* hold count of one request clears about 1 ns after it falls, before the next
* request passes the synchroniser.
Vrst rst_src 0 pulse(0 {vdd} 1n 15p 15p 1.985n 3.065n)
Rrst rst_src div_rst 100

* ------------------------------------------------------------------------------
* Block and loads
* ------------------------------------------------------------------------------

Xclocking ck_in ckb_in div_rst ck ckb c4i c4ib c4q c4qb c2i c2ib c2q c2qb
+ clk_2g clk_2gb vdd 0 clocking

* slicer and D latch clock inputs, and the logic clock input
Cck  ck     0 {4f*cscale}
Cckb ckb    0 {4f*cscale}
Cclk clk_2g 0 {2f*cscale}

* demux clock inputs, one flip-flop clock pin being about 0.6 fF
Cc4i   c4i     0 {1.2f*cscale}
Cc4ib  c4ib    0 {1.2f*cscale}
Cc4q   c4q     0 {1.2f*cscale}
Cc4qb  c4qb    0 {1.2f*cscale}
Cc2i   c2i     0 {1.2f*cscale}
Cc2q   c2q     0 {1.2f*cscale}
Cc2qb  c2qb    0 {1.2f*cscale}
Cclkb  clk_2gb 0 {4.8f*cscale}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* A 2 ps step moves the edges measured here by 0.3 ps at most against a 1 ps
* step, in about 60 % of the run time.
.tran 2p 25.5n

.control
run
let half = v(vdd)[0]/2
meas tran first_ck when v(ck)=$&half rise=1

* walk the clk_2g edges around each request
let high_all = 1
let low_all = 1
let equal = 1
let request = 0
while request lt 8
  let request_time = 1n + request*3.065n
  let start = request_time - 0.6n
  let stop = request_time + 2.4n
  meas tran offset_edge when v(clk_2g)=$&half rise=1 td=$&start
  let offset = request_time - offset_edge
  if offset ge 0.5n
    let offset = offset - 0.5n
  end

  let rise_at = offset_edge
  let high_min = 1
  let low_min = 1
  let pause = 0
  let restart = 0
  while rise_at lt stop
    meas tran fall_at when v(clk_2g)=$&half fall=1 td=$&rise_at
    meas tran next_rise when v(clk_2g)=$&half rise=1 td=$&fall_at

    * A failed meas keeps its old value, so a clk_2g that stops would hold
    * the walk in place for good. Leave it, and let the error void the run.
    if next_rise le rise_at
      break
    end

    let high = fall_at - rise_at
    let low = next_rise - fall_at
    if high lt high_min
      let high_min = high
    end
    if low lt low_min
      let low_min = low
    end
    if low gt pause
      let pause = low
      let restart = next_rise
    end
    let rise_at = next_rise
  end

  * restart phase to the ck rising edge before it, and which ck cycle of four
  let before = restart - 125p
  meas tran ck_edge when v(ck)=$&half rise=1 td=$&before
  let phase = restart - ck_edge
  let cycle = floor((ck_edge - first_ck)/125p + 0.5)
  let slot = cycle - 4*floor(cycle/4)
  if request eq 0
    let phase_first = phase
    let slot_first = slot
  end
  if abs(phase - phase_first) gt 1p
    let equal = 0
  end
  if slot ne slot_first
    let equal = 0
  end
  if high_min lt high_all
    let high_all = high_min
  end
  if low_min lt low_all
    let low_all = low_min
  end

  let offset_ps = offset*1e12
  let phase_ps = phase*1e12
  let high_ps = high_min*1e12
  let low_ps = low_min*1e12
  let pause_ps = pause*1e12
  echo "offset_ps_$&request = $&offset_ps"
  echo "restart_ps_$&request = $&phase_ps"
  echo "restart_cycle_$&request = $&slot"
  echo "high_min_ps_$&request = $&high_ps"
  echo "low_min_ps_$&request = $&low_ps"
  echo "pause_ps_$&request = $&pause_ps"
  let request = request + 1
end

let high_all_ps = high_all*1e12
let low_all_ps = low_all*1e12
echo "restart_equal = $&equal"
echo "high_min_ps = $&high_all_ps"
echo "low_min_ps = $&low_all_ps"
.endc
.end
