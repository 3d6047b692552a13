* xcheck: {{check}} of {{cell}}'s {{data}} against {{clock}} ({{kind}}), data edge {{data_edge}},
* clock transition {{tck}} s, data transition {{tdat}} s (20-80 %; linear full ramps of 1/0.6 that),
* {{cl}} F on every side of every output. Stimulus (all edges but the two under test are fast, {{tfast}} s):
{{history}}
* The data edge under test is centred at {{tedge}} s + xo, xo = xk x {{unit_s}} s, the offset the
* session bisects (xk a whole number, so that every probe's offset prints exactly).
{{models}}
.include {{netlist}}
.param xk=0
.param xo={xk*{{unit_s}}}
{{bias}}
{{dut}}
{{sources}}
{{loads}}
.control
* Two criteria (library header): pass-fail and the 10 % one ({{criteria}}).
* The offsets are counted in units of {{unit_s}} s: xk = {{k_pass}} passes with the data far on the safe
* side (the reference run: levels and the reference delay), xk = {{k_fail}} fails (checked). Each probe
* narrows the pass-fail bracket or the 10 % bracket wherever it falls inside them; the pass-fail bracket
* is halved until its ends are one unit apart, then the 10 % bracket. More than {{max_probes}}
* transients is an error.
save v({{q_p}}) v({{q_n}})
set xs_nt = 0
* -- reference run: far on the passing side
alterparam xk = {{k_pass}}
reset
set ebc_tran = ( "{{tmax}}" "{{tstop}}" 0 "{{tmax}}" )
{{tran_bound}}
tran $ebc_tran
let xc_vq = v({{q_p}}) - v({{q_n}})
meas tran xc_q_before find xc_vq at={{tbefore}}
meas tran xc_q_end find xc_vq at={{tend}}
meas tran xc_q_max max xc_vq from={{tbefore}} to={{tend}}
meas tran xc_q_min min xc_vq from={{tbefore}} to={{tend}}
let xc_q_half = 0.5 * (xc_q_before + xc_q_end)
let xc_ref_delay = 0
* (no crossing to look for where the output did not switch: the caller reports that run)
let xc_switched = abs(xc_q_end - xc_q_before) gt {{min_step}}
if ({{latch_hold}} eq 0) and xc_switched
  meas tran xc_t_half when xc_vq=$&xc_q_half td={{tbefore}} cross=1
  let xc_ref_delay = xc_t_half - ({{t_trigger}} + {{trigger_moves}} * {{k_pass}} * {{unit_s}})
end
set xs_qb = "$&xc_q_before"
set xs_qe = "$&xc_q_end"
set xs_qmax = "$&xc_q_max"
set xs_qmin = "$&xc_q_min"
set xs_ref = "$&xc_ref_delay"
print xc_q_before xc_q_end xc_ref_delay
destroy all
set xs_nt = 1
* -- far on the failing side
alterparam xk = {{k_fail}}
reset
set ebc_tran = ( "{{tmax}}" "{{tstop}}" 0 "{{tmax}}" )
{{tran_bound}}
tran $ebc_tran
let xc_vq = v({{q_p}}) - v({{q_n}})
meas tran xc_q_fail find xc_vq at={{tend}}
set xs_qf = "$&xc_q_fail"
print xc_q_fail
destroy all
set xs_nt = 2
* Output scale: u = 0 at the old level, 1 at the new one. A latch's hold has no new level of its own: u = 0
* is the held level (reference run), 1 the level the failing run flips it to; its 10 % limit is the
* reference run's own disturbance towards the flipped level plus 0.1.
if {{latch_hold}} eq 1
  let xc_u0 = $xs_qe
  let xc_u1 = $xs_qf
else
  let xc_u0 = $xs_qb
  let xc_u1 = $xs_qe
end
let xc_du = xc_u1 - xc_u0
* (no bisection where there is nothing to normalise by: the caller reports those runs)
let xc_valid = abs(xc_du) gt {{min_step}}
let xc_dist_hi = (($xs_qmax) - xc_u0) / (xc_du + (1 - xc_valid))
let xc_dist_lo = (($xs_qmin) - xc_u0) / (xc_du + (1 - xc_valid))
let xc_dist = xc_dist_hi
if xc_dist_lo gt xc_dist
  let xc_dist = xc_dist_lo
end
let xc_u_fail = (($xs_qf) - xc_u0) / (xc_du + (1 - xc_valid))
set xs_u0 = "$&xc_u0"
set xs_du = "$&xc_du"
set xs_dist = "$&xc_dist"
set xs_valid = "$&xc_valid"
print xc_u_fail xc_dist
destroy all
* -- the two bisections
set xs_pf_lo = {{k_fail}}
set xs_pf_hi = {{k_pass}}
set xs_po_lo = {{k_fail}}
set xs_po_hi = {{k_pass}}
let xc_w = abs({{k_pass}} - ({{k_fail}})) * $xs_valid
while xc_w gt 1
  let xc_m = floor((($xs_pf_lo) + ($xs_pf_hi)) / 2)
  if abs(($xs_pf_hi) - ($xs_pf_lo)) le 1
    let xc_m = floor((($xs_po_lo) + ($xs_po_hi)) / 2)
  end
  set xs_m = "$&xc_m"
  alterparam xk = $xs_m
  reset
  set ebc_tran = ( "{{tmax}}" "{{tstop}}" 0 "{{tmax}}" )
  {{tran_bound}}
  tran $ebc_tran
  let xc_u = (v({{q_p}}) - v({{q_n}}) - ($xs_u0)) / ($xs_du)
  meas tran xc_u_end find xc_u at={{tend}}
  let xc_t_lim = {{t_trigger}} + {{trigger_moves}} * ($xs_m) * {{unit_s}} + ($xs_ref) + 0.1 * abs($xs_ref)
  if {{latch_hold}} eq 1
    meas tran xc_u_peak max xc_u from={{tbefore}} to={{tend}}
    let xc_pf = xc_u_end le 0.1
    let xc_po = xc_pf and (xc_u_peak le ($xs_dist) + 0.1)
  else
    meas tran xc_u_lim find xc_u at=$&xc_t_lim
    let xc_pf = xc_u_end ge 0.9
    let xc_po = xc_pf and (xc_u_lim ge 0.5)
  end
  let xc_in_pf = ((($xs_m) - ($xs_pf_lo)) * (($xs_pf_hi) - ($xs_m))) gt 0
  let xc_in_po = ((($xs_m) - ($xs_po_lo)) * (($xs_po_hi) - ($xs_m))) gt 0
  if xc_in_pf
    if xc_pf
      set xs_pf_hi = "$xs_m"
    else
      set xs_pf_lo = "$xs_m"
    end
  end
  if xc_in_po
    if xc_po
      set xs_po_hi = "$xs_m"
    else
      set xs_po_lo = "$xs_m"
    end
  end
  destroy all
  let xc_nv = $xs_nt + 1
  set xs_nt = "$&xc_nv"
  let xc_w = abs(($xs_pf_hi) - ($xs_pf_lo)) + abs(($xs_po_hi) - ($xs_po_lo)) - 1
  if xc_w gt 1
    if xc_nv ge {{max_probes}}
      echo "Error: {{check}} of {{cell}}: {{max_probes}} transients and the brackets are still $xs_pf_lo..$xs_pf_hi and $xs_po_lo..$xs_po_hi units of {{unit_s}} s"
      let xc_w = 0
    end
  end
end
let xc_pf_lo = $xs_pf_lo
let xc_pf_hi = $xs_pf_hi
let xc_po_lo = $xs_po_lo
let xc_po_hi = $xs_po_hi
let xc_transients = $xs_nt
print xc_pf_lo xc_pf_hi xc_po_lo xc_po_hi xc_transients
quit
.endc
.end
