* ------------------------------------------------------------------------------
* demux.sp
* Two 1:4 demultiplexers from 8 Gb/s to 2 GHz words
* ------------------------------------------------------------------------------

.subckt demux e eb o ob c4i c4ib c4q c4qb c2i c2q c2qb clk_2gb
+ d0 d1 d2 d3 d4 d5 d6 d7 vdd vss

* eb and ob are not used.

* ------------------------------------------------------------------------------
* 4 GHz stage
* ------------------------------------------------------------------------------
* An even bit is sampled on the ck falling edge after its decision and an odd
* bit on the next ck rising edge. The divider outputs switch about 10 to 20 ps
* after ck, so each phase is delayed further to sample about 25 ps after the ck
* edge, the middle of the data window.

Xdelay_i  c4i  c4i_late  vdd vss delay_cell
Xdelay_ib c4ib c4ib_late vdd vss delay_cell
Xdelay_q  c4q  c4q_late  vdd vss delay_cell
Xdelay_qb c4qb c4qb_late vdd vss delay_cell

Xeven_a e c4q_late  even_a even_ab vdd vss dff
Xeven_b e c4qb_late even_b even_bb vdd vss dff
Xodd_a  o c4i_late  odd_a  odd_ab  vdd vss dff
Xodd_b  o c4ib_late odd_b  odd_bb  vdd vss dff

* ------------------------------------------------------------------------------
* 2 GHz stage
* ------------------------------------------------------------------------------
* The 2 GHz edges sit near the middle of the odd-bit windows, so every even bit
* is sampled off-centre.

Xword_0 even_b c2qb word_0 word_0b vdd vss dff
Xword_1 odd_a  c2qb word_1 word_1b vdd vss dff
Xword_2 even_a c2i  word_2 word_2b vdd vss dff
Xword_3 odd_b  c2i  word_3 word_3b vdd vss dff
Xword_4 even_b c2q  word_4 word_4b vdd vss dff
Xword_5 odd_a  c2q  word_5 word_5b vdd vss dff

* ------------------------------------------------------------------------------
* Output register on the falling edge of clk_2g
* ------------------------------------------------------------------------------
* The last pair goes straight from the 4 GHz stage.

Xout_0 word_0 clk_2gb d0 d0b vdd vss dff
Xout_1 word_1 clk_2gb d1 d1b vdd vss dff
Xout_2 word_2 clk_2gb d2 d2b vdd vss dff
Xout_3 word_3 clk_2gb d3 d3b vdd vss dff
Xout_4 word_4 clk_2gb d4 d4b vdd vss dff
Xout_5 word_5 clk_2gb d5 d5b vdd vss dff
Xout_6 even_a clk_2gb d6 d6b vdd vss dff
Xout_7 odd_b  clk_2gb d7 d7b vdd vss dff

.ends demux
