* xcheck: clock-to-output of {{cell}} ({{kind}}), output {{output}} to its new level. The history is
* the one the library's rising_edge tables describe:
{{history}}
* The edge under test ramps linearly over {{ramp}} s (20-80 %: {{tck}} s), centred at {{tedge}} s.
* Every side of every output carries {{cl}} F. Read: the output's level before the edge (tb) and after
* it (tend), each against its own value a quarter settle time earlier (settled within 1 % of the swing);
* the clock's and the output's differential zero crossings after tb; the 20 % and 80 % points of the
* swing; the supply energy over [tb, tw] and the static power at both ends of that window.
{{models}}
.include {{netlist}}
{{bias}}
{{dut}}
{{sources}}
{{loads}}
.control
save v(ck_p) v(ck_n) v({{q_p}}) v({{q_n}}) i(vsup)
set ebc_tran = ( "{{tmax}}" "{{tstop}}" 0 "{{tmax}}" )
{{tran_bound}}
tran $ebc_tran
let xk_vck = v(ck_p) - v(ck_n)
let xk_vq = v({{q_p}}) - v({{q_n}})
let xk_pwr = -{{vsup}} * i(vsup)
meas tran xk_old find xk_vq at={{tb}}
meas tran xk_old_early find xk_vq at={{tb_early}}
meas tran xk_new find xk_vq at={{tend}}
meas tran xk_new_early find xk_vq at={{tend_early}}
meas tran xk_pwr_before find xk_pwr at={{tb}}
meas tran xk_pwr_after find xk_pwr at={{tw}}
meas tran xk_supply_j integ xk_pwr from={{tb}} to={{tw}}
let xk_step = xk_new - xk_old
let xk_switched = abs(xk_step) gt {{min_step}}
let xk_t_ck = 0
let xk_t_q = 0
let xk_t20 = 0
let xk_t80 = 0
if xk_switched
  let xk_v20 = xk_old + 0.2 * xk_step
  let xk_v80 = xk_old + 0.8 * xk_step
  meas tran xk_ck_zero when xk_vck=0 td={{tb}} cross=1
  meas tran xk_q_zero when xk_vq=0 td={{tb}} cross=1
  meas tran xk_q20 when xk_vq=$&xk_v20 td={{tb}} cross=1
  meas tran xk_q80 when xk_vq=$&xk_v80 td={{tb}} cross=1
  let xk_t_ck = xk_ck_zero
  let xk_t_q = xk_q_zero
  let xk_t20 = xk_q20
  let xk_t80 = xk_q80
end
print xk_old xk_old_early xk_new xk_new_early xk_pwr_before xk_pwr_after xk_supply_j
print xk_switched xk_t_ck xk_t_q xk_t20 xk_t80
quit
.endc
.end
