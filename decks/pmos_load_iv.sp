* Load curve of a cell's sg13_lv_pmos load (book §2.4.1: the load in triode, gate VCC - 1.2 V as the
* testbench's VBP sets it, source and bulk at VCC): its current versus the drop v across it, read
* at {{points}} drops 0 ... {{v_max}} V. The triode resistance grows with the drop, so the load is
* not the linear R_C of the bipolar DC model (nm/bipolar_dc.h). Rendered by src/nm/pmos_load.cpp.
{{models}}
.param w_p={{w_p}} l_p={{l_p}} ng_p={{ng_p}}
.option noinit
* Drain held at 0 V, source and bulk at the drop, gate 1.2 V below the source.
VDROP s 0 0
VD d 0 0
EG g x s 0 1
VOFF x 0 -1.2
XP d g s s sg13_lv_pmos w={w_p} l={l_p} ng={ng_p}
.control
dc VDROP 0 {{v_max}} {{v_step}}
let i_load = i(VD)
{{meas}}
quit
.endc
.end
