* Effective gate-oxide capacitance per area of sg13_lv_nmos at this corner, for the book's input
* capacitance eq. (6.13), C_input = 2/3 W_n L_n C_OX (book §6.5): a long, wide device (10 um x 10 um,
* overlap and fringe below 1 %) in strong inversion (gate at the corner's VDD, drain, source and
* bulk at 0); C_OX = Cgg / (W L) from the model's operating point, so poly depletion and the
* inversion-layer capacitance of the kit's PSP model are included as the circuit sees them.
{{models}}
.option noinit
VG g 0 {{vdd}}
VD d 0 0
XM d g 0 0 sg13_lv_nmos w=10u l=10u ng=1
.control
op
let cox_f_per_m2 = @n.xm.nsg13_lv_nmos[cgg] / (10e-6 * 10e-6)
print cox_f_per_m2
.endc
.end
