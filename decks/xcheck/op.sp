* ebcml xcheck op: cell {{cell}}, DC operating point with the inputs held at {{state}}.
* What it measures, for the independent check of leakage_power (per state), cell_leakage_power and
* the Iss and Vswing each cell's comment states:
*   - the supply power: the supply's voltage times the current it delivers;
*   - the tail current: the tail devices' own drain (collector) current, summed over the tails
*     (C++ divides by their number); read at the devices, so that current the supply feeds
*     elsewhere (emitter followers, follower tails) does not count as Iss;
*   - the differential level of the first output (one state holds +-Vswing/2: eq. 2.43); a latch's
*     or flip-flop's output shows its stored value, which C++ verifies.
* Why a DC solution: a current-mode cell's power is static (its tails conduct whatever it does); the
* operating point gives it without a transient, independent of the library's transient-averaged
* leakage deck. A stored value is a bistable, and a .nodeset does not survive ngspice's fall-back to
* gmin stepping (npn13G2's self-heating sends Newton to a NaN at ss: the .op then lands on the
* balanced, metastable point). So the operating point is reached by continuation: controlled
* sources steer each storing pair to the wanted value (pulling the side that must be low by up to
* Iss), where the cell has one solution only, and a DC sweep takes the steering down to zero, each
* point starting from the one before; the last point, steering 0, is the cell's own operating
* point on the wanted branch. A combinational cell has no steering: every point is its .op.
{{models}}
.include {{netlist}}
{{bias}}
{{dut}}
{{held}}
VXSTEER xsteer 0 0
{{steering}}
.control
save all {{tail_saves}}
dc VXSTEER 1 0 -0.1
let xo_last = length(v(xsteer)) - 1
let xo_psup_v = -{{vsup}} * i(VSUP)
let xo_itail_v = {{tail_current}}
let xo_vout_v = v({{out_p}}) - v({{out_n}})
let xo_psup = xo_psup_v[xo_last]
let xo_itail = xo_itail_v[xo_last]
let xo_vout = xo_vout_v[xo_last]
let xo_steer = v(xsteer)[xo_last]
print xo_psup xo_itail xo_vout xo_steer
.endc
.end
