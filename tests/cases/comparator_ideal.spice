* comparator_ideal.spice
* ------------------------------------------------------------------------------
* comparator_ideal    Behavioural comparator with a set offset and delay
* ------------------------------------------------------------------------------

* The offset is referred to the inputs as the cell sees them after the swap,
* so the swapped state trips at minus the offset. A crossed of 0 ignores the
* swap, an invert of 1 reverses q and a stuck of 1 holds q high. The rise and
* fall delays run from the rising edge of ck to q. While ck is high a current
* of kick (kick_swapped with the swap high) flows into the pin that the last
* decision found higher and out of the other, so the source's own resistance
* leaves a shift at the pins.
.subckt comparator inp inn swap ck q vdd vss offset=0 rise=1n fall=1n invert=0 crossed=1 stuck=0 kick=0 kick_swapped=0

bdecide want vss v = ((((v(swap) > v(vdd) / 2) && ({crossed} > 0.5)) ? v(inn) - v(inp) : v(inp) - v(inn)) > {offset}) != ({invert} > 0.5) ? v(vdd) : 0

* flip-flop on the rising edge of ck
asense  [want ck] [dwant dck] sense
aflop   dwant dck NULL NULL dq dqb flop
adrive  [dq] [qflop] drive
.model sense adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay={rise - 2p} fall_delay={fall - 2p})
.model drive dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=10p t_fall=10p)

bq      qraw vss v = ({stuck} > 0.5) ? v(vdd) : v(qflop)

* kick of the last decision at the pins
bkick   inn inp i = (v(ck) > v(vdd) / 2 ? 1 : 0) * ((v(swap) > v(vdd) / 2) ? {kick_swapped} : {kick}) *
+                   (((v(qflop) > v(vdd) / 2) != ((v(swap) > v(vdd) / 2) && ({crossed} > 0.5))) ? 1 : -1)
rq      qraw q 100
.ends comparator
