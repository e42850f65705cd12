Control bench: EN between CLK edges, CLR_IN width, forced UP2 and DN2 slips

* supplies
VD VDDD 0 {vddd}
* The kit-cell blocks here draw on VDDD alone. VDDA is tied to the corner supply
* so that the crossed corners, which set both, run this deck.
VA VDDA 0 {vdd}

* stimulus through kit inverters, 200 ps edges
* CLK rises at 10 ns + k 20 ns. EN rises at 45 ns, between edges.
VCKS CKS 0 pulse({vddd} 0 10n 200p 200p 9.8n 20n)
VENS ENS 0 pwl(0 {vddd} 45n {vddd} 45.2n 0)
* UP2 rises 0.3 ns after the CKP edge at 101 ns and is still high at the next one (116 ns), a slip.
* It falls at 131 ns, as the inner PFD would after CLR2.
VUPS UPS 0 pwl(0 {vddd} 101.3n {vddd} 101.5n 0 131n 0 131.2n {vddd})
VCPS CPS 0 pwl(0 {vddd} 101n {vddd} 101.2n 0 108n 0 108.2n {vddd} 116n {vddd} 116.2n 0 123n 0 123.2n {vddd})
* the same on DN2 and CKN, from 161 ns
VDNS DNS 0 pwl(0 {vddd} 161.3n {vddd} 161.5n 0 191n 0 191.2n {vddd})
VCNS CNS 0 pwl(0 {vddd} 161n {vddd} 161.2n 0 168n 0 168.2n {vddd} 176n {vddd} 176.2n 0 183n 0 183.2n {vddd})
XICK CKS 0 0 VDDD VDDD CLK sky130_fd_sc_hd__inv_1
XIEN ENS 0 0 VDDD VDDD EN sky130_fd_sc_hd__inv_1
XIUP UPS 0 0 VDDD VDDD UP2 sky130_fd_sc_hd__inv_1
XICP CPS 0 0 VDDD VDDD CKP sky130_fd_sc_hd__inv_1
XIDN DNS 0 0 VDDD VDDD DN2 sky130_fd_sc_hd__inv_1
XICN CNS 0 0 VDDD VDDD CKN sky130_fd_sc_hd__inv_1
* a lone START at 85 ns sets the input PFD, and the clear pulse at the 90 ns edge must reset it
VSTS STS 0 pwl(0 {vddd} 85n {vddd} 85.2n 0 95n 0 95.2n {vddd})
XIST STS 0 0 VDDD VDDD START sky130_fd_sc_hd__inv_1
XISP VDDD 0 0 VDDD VDDD STOP sky130_fd_sc_hd__inv_1

XCTL CLK EN UP2 DN2 CKP CKN RUN CLR_IN CLR2 OVL VDDD 0 control

* loads: the input PFD, the rings' enables and the quantizer preset, OVL flop, wire estimates
XPFD_IN START STOP CLR_IN UP_IN DN_IN VDDD 0 pfd
CUP_IN UP_IN 0 8f
CDN_IN DN_IN 0 8f
XOVL_LOAD CLK OVL VDDD 0 0 VDDD VDDD OVL_Q sky130_fd_sc_hd__dfrtp_1
CRUN RUN 0 30f
CCLR CLR_IN 0 5f
CCLR2 CLR2 0 5f

.tran 10p 220n
.control
save v(vddd) v(clk) v(en) v(run) v(clr_in) v(clr2) v(ovl) v(up_in)
run
let half = v(vddd)[0]/2
meas tran run_start when v(run)=$&half rise=1
meas tran run_delay trig v(clk) val=$&half td=69n rise=1 targ v(run) val=$&half rise=1
meas tran clr_held min v(clr_in) from=40n to=69n
meas tran clr_start trig v(clk) val=$&half td=89n rise=1 targ v(clr_in) val=$&half td=89n rise=1
meas tran clr_end trig v(clk) val=$&half td=89n rise=1 targ v(clr_in) val=$&half td=89n fall=1
meas tran clr_width trig v(clr_in) val=$&half td=89n rise=1 targ v(clr_in) val=$&half td=89n fall=1
meas tran up_in_set find v(up_in) at=89n
meas tran clr_to_up_in trig v(clk) val=$&half td=89n rise=1 targ v(up_in) val=$&half td=89n fall=1
meas tran up_in_after max v(up_in) from=93n to=100n
meas tran up_slip_stop when v(run)=$&half fall=1 td=100n
meas tran up_slip_restart when v(run)=$&half rise=1 td=100n
meas tran up_ovl_rise when v(ovl)=$&half rise=1 td=100n
meas tran up_ovl_fall when v(ovl)=$&half fall=1 td=100n
meas tran dn_slip_stop when v(run)=$&half fall=1 td=160n
meas tran dn_slip_restart when v(run)=$&half rise=1 td=160n
meas tran dn_ovl_rise when v(ovl)=$&half rise=1 td=160n
meas tran dn_ovl_fall when v(ovl)=$&half fall=1 td=160n
let run_start_ns = run_start*1e9
let run_delay_ps = run_delay*1e12
let clr_in_held_v = clr_held
let clr_in_start_ps = clr_start*1e12
let clr_in_end_ns = clr_end*1e9
let clr_in_width_ns = clr_width*1e9
let up_in_set_v = up_in_set
let clr_to_up_in_ps = clr_to_up_in*1e12
let up_in_after_clr_v = up_in_after
let up_run_low_from_ns = up_slip_stop*1e9
let up_run_low_ns = (up_slip_restart - up_slip_stop)*1e9
let up_ovl_from_ns = up_ovl_rise*1e9
let up_ovl_ns = (up_ovl_fall - up_ovl_rise)*1e9
let dn_run_low_from_ns = dn_slip_stop*1e9
let dn_run_low_ns = (dn_slip_restart - dn_slip_stop)*1e9
let dn_ovl_from_ns = dn_ovl_rise*1e9
let dn_ovl_ns = (dn_ovl_fall - dn_ovl_rise)*1e9
print run_start_ns run_delay_ps clr_in_held_v clr_in_start_ps clr_in_end_ns clr_in_width_ns up_in_set_v clr_to_up_in_ps up_in_after_clr_v up_run_low_from_ns up_run_low_ns up_ovl_from_ns up_ovl_ns dn_run_low_from_ns dn_run_low_ns dn_ovl_from_ns dn_ovl_ns
.endc
.end
