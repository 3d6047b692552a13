* One thread per ngspice run (written for ErrorBoundCML tests, test_spice_threads.cpp): an SCL pair
* whose PSP devices (OSDI) ngspice loads in parallel when it has more than one OpenMP thread. The
* operating point starts them; the marker line then tells the test to read the running process while
* the transient after it runs (a few seconds of 0.05 ps steps).
{{models}}
VDD vdd 0 {{vdd}}
VB vb 0 0.55
XT tail vb 0 0 sg13_lv_nmos w=4u l=0.5u
XM1 outn inp tail 0 sg13_lv_nmos w=2u l=0.13u
XM2 outp inn tail 0 sg13_lv_nmos w=2u l=0.13u
XR1 vdd outn 0 rppd w=0.5e-6 l=2e-6
XR2 vdd outp 0 rppd w=0.5e-6 l=2e-6
VIP inp 0 pulse(0.85 1.15 100p 5p 5p 500p 1n)
VIN inn 0 pulse(1.15 0.85 100p 5p 5p 500p 1n)
.control
op
echo "BEGIN 0"
echo "POINT 0 marker=1"
set ebc_tran = ( "0.05p" "3n" )
{{tran_bound}}
tran $ebc_tran
quit
.endc
.end
