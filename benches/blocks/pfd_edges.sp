PFD bench: A leads B by 3 ns, B leads A by 3 ns, then CLR

* supplies
VD VDDD 0 {vddd}
* The kit-cell blocks here draw on VDDD alone. VDDA is tied to the corner supply
* so that the crossed corners, which set both, run this deck.
VA VDDA 0 {vdd}

* stimulus through kit inverters, 200 ps edges
* A rises at 5 ns and 35 ns; B rises at 8 ns and 32 ns; both again at 62 ns and 65 ns under CLR
VAS AS 0 pwl(0 {vddd} 5n {vddd} 5.2n 0 15n 0 15.2n {vddd} 35n {vddd} 35.2n 0 45n 0 45.2n {vddd} 62n {vddd} 62.2n 0 72n 0 72.2n {vddd})
VBS BS 0 pwl(0 {vddd} 8n {vddd} 8.2n 0 18n 0 18.2n {vddd} 32n {vddd} 32.2n 0 42n 0 42.2n {vddd} 65n {vddd} 65.2n 0 75n 0 75.2n {vddd})
VCS CS 0 pwl(0 0 1n 0 1.2n {vddd} 55n {vddd} 55.2n 0 80n 0 80.2n {vddd})
XIA AS 0 0 VDDD VDDD A sky130_fd_sc_hd__inv_1
XIB BS 0 0 VDDD VDDD B sky130_fd_sc_hd__inv_1
XIC CS 0 0 VDDD VDDD CLR sky130_fd_sc_hd__inv_1

XPFD A B CLR UP DN VDDD 0 pfd

* loads: steering switch gates and wire estimates
CUP UP 0 5f
CDN DN 0 5f

.tran 10p 90n
.control
save v(a) v(b) v(up) v(dn) v(clr)
run
meas tran up_width trig v(up) val=0.9 rise=1 targ v(up) val=0.9 fall=1
meas tran dn_reset_width trig v(dn) val=0.9 rise=1 targ v(dn) val=0.9 fall=1
meas tran a_to_up trig v(a) val=0.9 rise=1 targ v(up) val=0.9 rise=1
meas tran dn_width trig v(dn) val=0.9 rise=2 targ v(dn) val=0.9 fall=2
meas tran up_reset_width trig v(up) val=0.9 rise=2 targ v(up) val=0.9 fall=2
meas tran up_max_clr max v(up) from=56n to=79n
meas tran dn_max_clr max v(dn) from=56n to=79n
let up_width_ns = up_width*1e9
let dn_width_ns = dn_width*1e9
let reset_ps = dn_reset_width*1e12
let reset2_ps = up_reset_width*1e12
let clk_to_up_ps = a_to_up*1e12
let clr_leak_v = max(up_max_clr, dn_max_clr)
print up_width_ns dn_width_ns reset_ps reset2_ps clk_to_up_ps clr_leak_v
.endc
.end
