* DC transfer of one differential current-mode cell, for its noise margin (book §2.2.1-2.2.2 for
* npn13G2 CML, §2.4.3 for MOS SCL; NM_H, NM_L at the slope -1 points, eq. 2.11-2.12).
* Rendered by src/fit/dc_nm.cpp. The inputs are driven by E sources around the common mode cm:
*   differential  (kp = kn = 0.5): v(in_p) = cm + vd/2, v(in_n) = cm - vd/2, vi = vd
*   single-ended  (kp = 1, kn = 0): v(in_p) = cm + vd,  v(in_n) = cm (the reference), vi = vd
* so that vi is always the sweep variable vd, measured from the reference.
* Steps in one session: (1) tail bias for the wanted supply current Iss with the inputs balanced
* at a first guess of the common mode; (2) output levels with the input switched both ways, whose
* mid point is the common mode (and the single-ended reference) an identical driving gate gives;
* (3) the bias again at that common mode (the tail's Vds/Vce moved with it) and the levels again
* for the final mid-swing; (4) the transfer sweep, its slope and the slope -1 points.
* .option warn=1 makes the kit's VBIC models report leaving their ratings (vce_max, vbe_max); the
* runner turns such a line into a failure of the deck.
{{models}}
.include {{netlist}}
.option warn=1
{{supplies}}
VBIAS {{bias_node}} 0 {{bias_lo_v}}
VCM cm 0 {{vcm_v}}
VD vd 0 0
EP {{in_p}} 0 vol='v(cm) + {{kp}}*v(vd)'
EN {{in_n}} 0 vol='v(cm) - {{kn}}*v(vd)'
X1 {{ports}} {{subckt}} {{params}}
.control
dc VBIAS {{bias_lo_v}} {{bias_hi_v}} {{bias_step_v}}
let isup = -i({{supply_source}})
meas dc vbias0 when isup={{iss_a}} cross=1
alter VBIAS dc = $&vbias0
dc VD -{{range_v}} {{range_v}} {{step_v}}
meas dc lvl0_hi find v({{out_inv}}) at=-{{range_v}}
meas dc lvl0_lo find v({{out_inv}}) at={{range_v}}
let vmid0 = (lvl0_hi + lvl0_lo) / 2
alter VCM dc = $&vmid0
dc VBIAS {{bias_lo_v}} {{bias_hi_v}} {{bias_step_v}}
let isup = -i({{supply_source}})
meas dc vbias when isup={{iss_a}} cross=1
alter VBIAS dc = $&vbias
dc VD -{{range_v}} {{range_v}} {{step_v}}
meas dc lvl_hi find v({{out_inv}}) at=-{{range_v}}
meas dc lvl_lo find v({{out_inv}}) at={{range_v}}
let vmid = (lvl_hi + lvl_lo) / 2
set vmid_s = $&vmid
print vmid
alter VCM dc = $&vmid
dc VD -{{range_v}} {{range_v}} {{step_v}}
let isup = -i({{supply_source}})
meas dc iss find isup at=0
let vo = {{vo_expr}}
let g = deriv(vo)
meas dc vil when g=-1 cross=1
meas dc vih when g=-1 cross=last
meas dc voh_min find vo at=$&vil
meas dc vol_max find vo at=$&vih
meas dc voh find vo at=-{{range_v}}
meas dc vol find vo at={{range_v}}
meas dc slope0 find g at=0
quit
.endc
.end
