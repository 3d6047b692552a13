* DC transfer of one sized cell of cells/ for its noise margin (book §2.2.1-2.2.2 for the npn13G2
* CML latch held transparent, §2.4.3 for MOS SCL; NM_H, NM_L at the slope -1 points, eq. 2.11-2.12).
* Rendered by src/fit/cell_dc_nm.cpp. The DUT, its supplies, bias and held inputs come from
* src/cells/testbench.cpp at the sized point (.param line); the input under test is driven around
* the common mode of its cells.yaml levels (for a sized cell the mid-swing of its own output, the
* reference of eq. 2.20):
*   differential: v(P) = cm + vd/2, v(N) = cm - vd/2, vi = vd
*   single-ended: v(P) = cm + vd,   v(N) = cm (the reference), vi = vd
* vo is the output that falls when P rises (minus the other output, or minus its own mid-swing).
* V_OH, V_OL (and the single-ended mid-swing) are read at the input's logic levels, vi = -+level_v
* (Vswing/2 differential, Vswing/4 single-ended): the output an identical driving gate gives. The
* sweep runs wider (range_v) so that both slope -1 points are inside it.
* After the sweep: the same vo by a small-signal ac analysis at vd = 0 (a second, independent gain
* measurement), and {{extra_name}} at vd = 0.
* .option warn=1 makes the kit's VBIC models report leaving their ratings; the runner turns such a
* line into a failure of the deck.
{{models}}
.include {{netlist}}
{{params}}
.option warn=1
{{supplies}}
VD vd 0 dc 0 ac 1
{{inputs}}
{{instance}}
.control
dc VD -{{range_v}} {{range_v}} {{step_v}}
meas dc lvl_hi find v({{out_inv}}) at=-{{level_v}}
meas dc lvl_lo find v({{out_inv}}) at={{level_v}}
let vmid = (lvl_hi + lvl_lo) / 2
set vmid_s = $&vmid
print vmid
let isup = -i(VSUP)
meas dc iss find isup at=0
let extra = {{extra_expr}}
meas dc {{extra_name}} find extra at=0
let vo = {{vo_expr}}
let g = deriv(vo)
meas dc vil when g=-1 cross=1
meas dc vih when g=-1 cross=last
meas dc voh_min find vo at=$&vil
meas dc vol_max find vo at=$&vih
meas dc voh find vo at=-{{level_v}}
meas dc vol find vo at={{level_v}}
meas dc slope0 find g at=0
ac lin 1 1k 1k
let av_ac = mag({{vo_ac}})
print av_ac
quit
.endc
.end
