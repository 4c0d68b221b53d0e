* ------------------------------------------------------------------------------
* sequencer_core.spice  Sequencer stimulus and bridges, no RTL model
* ------------------------------------------------------------------------------

* Integration time in clock cycles. A bench overrides it with its own .param
* placed after this include, because the last definition of a name wins.
.param tint = 20

* ------------------------------------------------------------------------------
* Digital supply, clock and reset
* ------------------------------------------------------------------------------

vseq_dig    vdd_dig      0  pwl(0 0 5u {vdd})

* Bench clock: 1 MHz, 2 ns edges, 1 kohm into the kit clock buffer. Its rising
* edges fall half a period after the release of rst_n at 8 us to avoid a race.
vseq_clk    seq_clk_src  0  pulse(0 {vdd} 0.5u 2n 2n {0.5u - 2n} 1u)
rseq_clk    seq_clk_src  seq_clk_pin  1k
xseq_clkbuf seq_clk_pin 0 0 vdd_dig vdd_dig seq_clk_buf sky130_fd_sc_hd__clkbuf_1

vseq_rst_n  seq_rst_n_a  0  pwl(0 0 8u 0 {8u + 2n} {vdd})

* tint bits, bit k = floor(tint/2^k) mod 2
vseq_tint0  seq_tint0  0  {vdd*(floor(tint/2^0) - 2*floor(tint/2^1))}
vseq_tint1  seq_tint1  0  {vdd*(floor(tint/2^1) - 2*floor(tint/2^2))}
vseq_tint2  seq_tint2  0  {vdd*(floor(tint/2^2) - 2*floor(tint/2^3))}
vseq_tint3  seq_tint3  0  {vdd*(floor(tint/2^3) - 2*floor(tint/2^4))}
vseq_tint4  seq_tint4  0  {vdd*(floor(tint/2^4) - 2*floor(tint/2^5))}
vseq_tint5  seq_tint5  0  {vdd*(floor(tint/2^5) - 2*floor(tint/2^6))}
vseq_tint6  seq_tint6  0  {vdd*(floor(tint/2^6) - 2*floor(tint/2^7))}
vseq_tint7  seq_tint7  0  {vdd*(floor(tint/2^7) - 2*floor(tint/2^8))}

* ------------------------------------------------------------------------------
* Bridges and co-simulation
* ------------------------------------------------------------------------------

aseq_in  [seq_clk_buf seq_rst_n_a seq_tint7 seq_tint6 seq_tint5 seq_tint4
+         seq_tint3 seq_tint2 seq_tint1 seq_tint0]
+        [seq_d_clk seq_d_rst_n seq_d_tint7 seq_d_tint6 seq_d_tint5 seq_d_tint4
+         seq_d_tint3 seq_d_tint2 seq_d_tint1 seq_d_tint0]  seq_adc

* Icarus orders the ports as declared (inputs, then outputs) and a vector
* MSB first, so tint[7] and addr[4] come first in their groups.
aseq_rtl [seq_d_clk seq_d_rst_n seq_d_tint7 seq_d_tint6 seq_d_tint5 seq_d_tint4
+         seq_d_tint3 seq_d_tint2 seq_d_tint1 seq_d_tint0]
+        [seq_d_rst seq_d_shr seq_d_shs seq_d_sel seq_d_fast
+         seq_d_addr4 seq_d_addr3 seq_d_addr2 seq_d_addr1 seq_d_addr0]  seq_rtl

aseq_out [seq_d_rst seq_d_shr seq_d_shs seq_d_sel seq_d_fast
+         seq_d_addr4 seq_d_addr3 seq_d_addr2 seq_d_addr1 seq_d_addr0]
+        [seq_rst seq_shr seq_shs seq_sel seq_fast
+         seq_addr4 seq_addr3 seq_addr2 seq_addr1 seq_addr0]  seq_dac

.model seq_adc adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model seq_dac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
