* Static clock threshold of latch {{cell}} (transparent while {{clock}} = 1): the data {{data}} held at
* 1, the output {{output}} started in the opposite (held) state by .nodeset, and the clock's
* differential voltage v({{ck_p}}) - v({{ck_n}}) swept from closed ({{vx_from}} V) to open
* ({{vx_to}} V). The DC sweep continues from each solution, so the output stays on the held branch
* until the hold pair gives way: the clock voltage of the output's zero crossing is the latch's
* switching threshold. At 0 V the clock pair is balanced; a threshold below 0 V means the latch
* switches before its clock's 50 % point (why a slow clock gives a clock-to-Q below zero).
{{models}}
.include {{netlist}}
{{supplies}}
{{statics}}
XDUT {{ports}} {{subckt}}
VX ebc_x 0 0
ECK_P {{ck_p}} 0 vol='{{ck_p_mid}} + {{ck_p_gain}} * v(ebc_x)'
ECK_N {{ck_n}} 0 vol='{{ck_n_mid}} - {{ck_n_gain}} * v(ebc_x)'
VD_P {{d_p}} 0 {{d_p_v1}}
VD_N {{d_n}} 0 {{d_n_v1}}
{{references}}
.nodeset {{nodeset}}
.control
dc VX {{vx_from}} {{vx_to}} {{vx_step}}
let ebc_vq = v({{q_p}}) - v({{q_n}})
let ebc_vq0 = ebc_vq[0]
let ebc_vq1 = ebc_vq[length(ebc_vq) - 1]
print ebc_vq0 ebc_vq1
meas dc ebc_vth when ebc_vq=0 cross=1
.endc
.end
