* xcheck: min_pulse_width (high) of latch {{cell}}'s clock {{clock}} as the library header defines it: the
* phase width of a two-phase chain of {{stages}} like latches. Stage k's {{data}} is stage k-1's output
* (stage 1's an ideal source that turns from the old to the new value at {{tdata}} s); odd stages take the
* clock phase a, even ones its complement (the pair swapped); one more like latch loads the last stage, so
* that every stage drives a {{data}} pin. Phase a is 0 (odd stages closed, even ones transparent) until
* its first rising edge centred at {{t1}} s, then a square wave of half period xh: edges centred at
* {{t1}} s + j xh, each a linear full ramp of {{ramp}} s (clock transition {{tck}} s, 20-80 %). Stage k opens
* at {{t1}} s + (k-1) xh. Every output starts at the old value (.ic). xh = {{ramp}} s + xk x {{unit_s}} s,
* xk a whole number ({{floor_pad}} s wider at xk = 0, the ramps just meeting).
{{models}}
.include {{netlist}}
.param xk=0
.param xh={ {{ramp}} + max(xk*{{unit_s}}, {{floor_pad}}) }
{{bias}}
{{sources}}
{{chain}}
.ic {{initial}}
.control
* Reference: xk = {{k_pass}} (a phase a settle time longer than its ramps): stage k's clock-to-output
* ref_k = its output's crossing of the middle of its own old and new levels (searched from the crossing
* of the stage before), less its opening edge's centre. No phase to search (xl_single = 1: the single
* latch's pulse is the value) when a stage crosses before its own opening ramp has begun (the chain
* races on slow edges), or 10 % of a ref_k is below the library's stated constraint accuracy
* ({{accuracy_s}} s). A probe passes when every stage's output is past the middle of its levels by
* ref_k + 10 % after its own opening edge, and the last one reaches 0.9 of its new level half a settle
* time after its closing edge. The narrowest phase (xk = 0) is probed first; then a bisection to one
* unit; more than {{max_probes}} transients is an error.
* (The stage counter is xlk: ngspice ends a $& name at an underscore.)
save {{saved}}
alterparam xk = {{k_pass}}
reset
let xl_h = {{ramp}} + {{k_pass}} * {{unit_s}}
let xl_tread = {{t1}} + {{stages}} * xl_h + 0.5 * {{settle}}
let xl_tstop = xl_tread + 2e-12
set ebc_tran = ( "{{tmax}}" "$&xl_tstop" 0 "{{tmax}}" )
{{tran_bound}}
tran $ebc_tran
let xl_old = vector({{stages}})
let xl_new = vector({{stages}})
let xl_ref = vector({{stages}})
let xl_single = 0
let xl_dead = 0
let xl_tprev = {{tdata}}
let xlk = 1
while xlk le {{stages}}
  let xl_v = v(s{$&xlk}_p) - v(s{$&xlk}_n)
  meas tran xl_a find xl_v at={{tbefore}}
  meas tran xl_b find xl_v at=$&xl_tread
  let xl_mid = 0.5 * (xl_a + xl_b)
  let xl_topen = {{t1}} + (xlk - 1) * xl_h
  * (a stage that did not switch has no crossing: the caller reports it)
  let xl_tx = xl_topen
  if abs(xl_b - xl_a) gt {{min_step}}
    meas tran xl_tx when xl_v=$&xl_mid td=$&xl_tprev cross=1
  else
    if xl_dead eq 0
      let xl_dead = xlk
    end
  end
  if xl_tx lt (xl_topen - 0.5 * {{ramp}})
    let xl_single = 1
  end
  if 0.1 * abs(xl_tx - xl_topen) lt {{accuracy_s}}
    let xl_single = 1
  end
  let xl_old[xlk - 1] = xl_a
  let xl_new[xlk - 1] = xl_b
  let xl_ref[xlk - 1] = xl_tx - xl_topen
  let xl_tprev = xl_tx
  let xlk = xlk + 1
end
set xs_old = ( $&xl_old )
set xs_new = ( $&xl_new )
set xs_ref = ( $&xl_ref )
set xs_single = "$&xl_single"
set xs_dead = "$&xl_dead"
let xl_ref_last = xl_ref[{{stages}} - 1]
print xl_single xl_ref_last xl_dead
destroy all
set xs_lo = -1
set xs_hi = {{k_pass}}
set xs_nt = 1
set xs_m = 0
let xl_w = ({{k_pass}} + 1) * (1 - $xs_single) * ($xs_dead eq 0)
while xl_w gt 1
  alterparam xk = $xs_m
  reset
  let xl_h = {{ramp}} + ($xs_m) * {{unit_s}}
  if ($xs_m) eq 0
    let xl_h = {{ramp}} + {{floor_pad}}
  end
  let xl_tread = {{t1}} + {{stages}} * xl_h + 0.5 * {{settle}}
  let xl_tstop = xl_tread + 2e-12
  set ebc_tran = ( "{{tmax}}" "$&xl_tstop" 0 "{{tmax}}" )
  {{tran_bound}}
  tran $ebc_tran
  let xlk = {{stages}}
  let xl_v = v(s{$&xlk}_p) - v(s{$&xlk}_n)
  meas tran xl_e find xl_v at=$&xl_tread
  let xl_ok = ((xl_e - $xs_old[$&xlk]) / ($xs_new[$&xlk] - $xs_old[$&xlk])) ge 0.9
  let xlk = 1
  while xlk le {{stages}}
    let xl_v = v(s{$&xlk}_p) - v(s{$&xlk}_n)
    let xl_tlim = {{t1}} + (xlk - 1) * xl_h + $xs_ref[$&xlk] + 0.1 * abs($xs_ref[$&xlk])
    meas tran xl_at find xl_v at=$&xl_tlim
    let xl_u = (xl_at - $xs_old[$&xlk]) / ($xs_new[$&xlk] - $xs_old[$&xlk])
    let xl_ok = xl_ok and (xl_u ge 0.5)
    let xlk = xlk + 1
  end
  if xl_ok
    set xs_hi = "$xs_m"
  else
    set xs_lo = "$xs_m"
  end
  destroy all
  let xl_nv = $xs_nt + 1
  set xs_nt = "$&xl_nv"
  let xl_w = ($xs_hi) - ($xs_lo)
  let xl_m = floor((($xs_lo) + ($xs_hi)) / 2)
  set xs_m = "$&xl_m"
  if xl_w gt 1
    if xl_nv ge {{max_probes}}
      echo "Error: min_pulse_width of {{cell}} (latch chain): {{max_probes}} transients and the bracket is still $xs_lo..$xs_hi units of {{unit_s}} s"
      let xl_w = 0
    end
  end
end
let xl_k_lo = $xs_lo
let xl_k_hi = $xs_hi
let xl_transients = $xs_nt
let xl_single_out = $xs_single
print xl_k_lo xl_k_hi xl_transients xl_single_out
quit
.endc
.end
