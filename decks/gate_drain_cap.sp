* Gate-drain capacitance of an SCL latch's hold transistor (sg13_lv_nmos at the cell's W_n, L_n, ng_n)
* for the latch model (src/char/latch_c2q_model.h): the cross-coupled hold pair's gate and drain sit
* on opposite outputs, so its C_gd carries twice the output's swing where eq. (6.11)/(6.12) count it
* once (book §6.5, with eq. 6.14). Taken where the output crosses: gate and drain at the middle of
* the output levels ({{v_mid}} V), the device carrying half the tail current ({{i_half}} A) from its
* source. C_gd = the model's gate-drain overlap (cgdol) plus its intrinsic part (cgd) at that point.
{{models}}
.option noinit
VG g 0 {{v_mid}}
VD d 0 {{v_mid}}
IS s 0 {{i_half}}
XM d g s 0 sg13_lv_nmos w={{w_n}} l={{l_n}} ng={{ng_n}}
.control
op
let cgd_f = @n.xm.nsg13_lv_nmos[cgdol] + @n.xm.nsg13_lv_nmos[cgd]
print cgd_f
.endc
.end
