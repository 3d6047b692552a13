* Keep-alive bias split on the npn13G2 CML latch (Kakani-Dai-Jaeger §4, Fig. 4): the tail (clock
* pair) carries itail and a source of ika draws from the data pair's common emitters (node NS of
* cells/cml_latch_*.sp), so the data transistors stay on whatever the clock; total current
* itail + ika. This deck (1) solves the tail bias VBN for itail with the keep-alive source in place,
* (2) runs the latch through transparent (CK = 1, D = 1), hold (CK falls) and hold with D against
* the stored value, and reads the differential output level in each (the held level is where the
* keep-alive current, steered by D, eats into the swing). Rendered by src/fit/keep_alive.cpp.
{{models}}
.include {{netlist}}
{{params}}
.param ika={{ika_a}}
.option noinit rshunt=1e12
{{supplies}}
{{inputs}}
{{instance}}
IKA xdut.ns 0 {ika}
.control
save all @q.xdut.xqt.qnpn13g2[ic]
dc VBN {{vbn_lo}} {{vbn_hi}} 0.2m
let itail = @q.xdut.xqt.qnpn13g2[ic]
meas dc vbn_ka when itail={{itail_a}} cross=1
alter VBN dc = $&vbn_ka
set ebc_tran = ( "1p" "{{t_stop}}" )
{{tran_bound}}
tran $ebc_tran
let vq = v({{out_p}}) - v({{out_n}})
meas tran v_transparent find vq at={{t_transparent}}
meas tran v_hold find vq at={{t_hold}}
meas tran v_hold_against find vq at={{t_against}}
let isup = -i(VSUP)
meas tran i_total find isup at={{t_against}}
quit
.endc
.end
