* ebcml xcheck arc_edge: cell {{cell}}, one {{edge}} edge of {{related}}, output {{output}}, others held at {{state}}.
* What it measures, for the independent check of a combinational arc (or a latch's transparent D->Q
* with its enable held at 1) against the library under check:
*   - the output's differential level before the edge (the DC operating point) and at the end of the
*     window; their signs say whether the output's logic value rose, fell or stayed (the run decides
*     the sense, not the library);
*   - the delay between the input's and the output's differential zero crossings (Liberty's 50 %);
*   - the output transition between 20 % and 80 % of the swing this run measured (settled levels);
*   - the supply energy over the window and the supply power at its start and end, so that C++ can
*     take off the static power (the old level's until the output crosses, the new level's after);
*   - how far the output still moves over the last quarter of the window (it must have settled).
* Why one transient per edge, from DC: the npn13G2 cells self-heat (kit rth x cth ~ 5 ns): an edge
* that follows the opposite one carries that edge's thermal memory, so each edge starts from the DC
* operating point of the level before it. The window is the ramp plus the settle time the caller
* gives (long enough for the slowest R_D x load); the input ramp is linear over the full swing and
* lasts tin / 0.6, so that its 20-80 % time is the Liberty input transition tin. Each output side
* carries the load index (C on X_P and on X_N).
{{models}}
.include {{netlist}}
{{bias}}
{{dut}}
{{held}}
* the related pin: each side one linear ramp from t_a to t_b
VXA_P {{in_p}} 0 pwl(0 {{in_p0}} {{t_a}} {{in_p0}} {{t_b}} {{in_p1}})
VXA_N {{in_n}} 0 pwl(0 {{in_n0}} {{t_a}} {{in_n0}} {{t_b}} {{in_n1}})
{{loads}}
.control
set ebc_tran = ( "{{tstep}}" "{{tstop}}" 0 "{{tmax}}" )
{{tran_bound}}
tran $ebc_tran
let xa_vin = v({{in_p}}) - v({{in_n}})
let xa_vout = v({{out_p}}) - v({{out_n}})
let xa_psup = -{{vsup}} * i(VSUP)
* levels: before the edge (t_a, still the operating point) and at the end of the window
meas tran xa_lvl_a find xa_vout at={{t_a}}
meas tran xa_lvl_e find xa_vout at={{t_end}}
meas tran xa_creep pp xa_vout from={{t_quarter}} to={{t_end}}
* supply: energy over the window, power at its two ends
meas tran xa_e_win integ xa_psup from={{t_a}} to={{t_end}}
meas tran xa_p_a find xa_psup at={{t_a}}
meas tran xa_p_e find xa_psup at={{t_end}}
meas tran xa_t_in when xa_vin=0 cross=1
* the output's crossings only where it switched (a .meas that finds none would fail the deck)
let xa_moved = (xa_lvl_a lt 0) ne (xa_lvl_e lt 0)
if xa_moved
  let xa_v20 = xa_lvl_a + 0.2 * (xa_lvl_e - xa_lvl_a)
  let xa_v80 = xa_lvl_a + 0.8 * (xa_lvl_e - xa_lvl_a)
  meas tran xa_t_out when xa_vout=0 td={{t_a}} cross=1
  meas tran xa_t_20 when xa_vout=$&xa_v20 td={{t_a}} cross=1
  meas tran xa_t_80 when xa_vout=$&xa_v80 td={{t_a}} cross=1
end
.endc
.end
