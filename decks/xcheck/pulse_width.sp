* xcheck: min_pulse_width of {{cell}}'s clock {{clock}}, {{pulse}} pulse ({{kind}}), clock transition {{tck}} s
* (20-80 %; every edge of the pulse a linear full ramp of {{ramp}} s), {{cl}} F on every side of every output.
{{history}}
* The pulse under test: its first edge centred at {{tp}} s, its second at {{tp}} s + xw, xw = {{ramp}} s +
* xk x {{unit_s}} s (xk a whole number, so that every probe's width prints exactly; xk = 0, the ramps just
* meeting, is simulated {{floor_pad}} s wider, where a flat top of zero length would give the source two
* equal times). The width is xw, between the pulse's 50 % points.
{{models}}
.include {{netlist}}
.param xk=0
.param xw={ {{ramp}} + max(xk*{{unit_s}}, {{floor_pad}}) }
{{bias}}
{{dut}}
{{sources}}
{{loads}}
.control
* Criterion (the 10 % one of the constraints): the output reaches 0.9 of its new level by {{tend}} s (u = 0
* its old level, 1 its new one, both from the reference run at xk = {{k_pass}}, a pulse a settle time wider
* than its ramps) and crosses 50 % no later than the reference delay plus 10 % of it after the edge that
* moves it (the {{mover}} edge). xk = 0 is probed first: where it passes, it is the value. Then a bisection
* to one unit; more than {{max_probes}} transients is an error.
save v({{q_p}}) v({{q_n}})
alterparam xk = {{k_pass}}
reset
set ebc_tran = ( "{{tmax}}" "{{tstop}}" 0 "{{tmax}}" )
{{tran_bound}}
tran $ebc_tran
let xp_vq = v({{q_p}}) - v({{q_n}})
meas tran xp_q_old find xp_vq at={{tbefore}}
meas tran xp_q_new find xp_vq at={{tend}}
let xp_q_half = 0.5 * (xp_q_old + xp_q_new)
* (no crossing to look for where the output did not switch: the caller reports that run)
let xp_ref_delay = 0
if abs(xp_q_new - xp_q_old) gt {{min_step}}
  meas tran xp_t_half when xp_vq=$&xp_q_half td={{tbefore}} cross=1
  let xp_ref_delay = xp_t_half - ({{tp}} + {{mover_second}} * ({{ramp}} + {{k_pass}} * {{unit_s}}))
end
set xs_qo = "$&xp_q_old"
set xs_qn = "$&xp_q_new"
set xs_ref = "$&xp_ref_delay"
let xp_switched = abs(xp_q_new - xp_q_old) gt {{min_step}}
set xs_switched = "$&xp_switched"
print xp_q_old xp_q_new xp_ref_delay
destroy all
* lo: the widest failing width so far (-1: none yet), hi: the narrowest passing one.
set xs_lo = -1
set xs_hi = {{k_pass}}
set xs_nt = 1
set xs_m = 0
let xp_w = ({{k_pass}} + 1) * $xs_switched
while xp_w gt 1
  alterparam xk = $xs_m
  reset
  set ebc_tran = ( "{{tmax}}" "{{tstop}}" 0 "{{tmax}}" )
  {{tran_bound}}
  tran $ebc_tran
  let xp_u = (v({{q_p}}) - v({{q_n}}) - ($xs_qo)) / (($xs_qn) - ($xs_qo))
  let xp_width = {{ramp}} + ($xs_m) * {{unit_s}}
  let xp_t_lim = {{tp}} + {{mover_second}} * xp_width + ($xs_ref) + 0.1 * abs($xs_ref)
  meas tran xp_u_end find xp_u at={{tend}}
  meas tran xp_u_lim find xp_u at=$&xp_t_lim
  if (xp_u_end ge 0.9) and (xp_u_lim ge 0.5)
    set xs_hi = "$xs_m"
  else
    set xs_lo = "$xs_m"
  end
  destroy all
  let xp_nv = $xs_nt + 1
  set xs_nt = "$&xp_nv"
  let xp_w = ($xs_hi) - ($xs_lo)
  let xp_m = floor((($xs_lo) + ($xs_hi)) / 2)
  set xs_m = "$&xp_m"
  if xp_w gt 1
    if xp_nv ge {{max_probes}}
      echo "Error: min_pulse_width of {{cell}}: {{max_probes}} transients and the bracket is still $xs_lo..$xs_hi units of {{unit_s}} s"
      let xp_w = 0
    end
  end
end
let xp_k_lo = $xs_lo
let xp_k_hi = $xs_hi
let xp_transients = $xs_nt
print xp_k_lo xp_k_hi xp_transients
quit
.endc
.end
