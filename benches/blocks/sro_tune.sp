SRO tuning bench: centre, UP held and DN held frequencies

* supplies
VA VDDA 0 {vdd}
VD VDDD 0 {vddd}
* the SRO's own supplies, for its current
VSA VDDA_SRO 0 {vdd}
VSD VDDD_SRO 0 {vddd}

* bias leg, stands in for cells/bias.spice
IBP VBP 0 2u
XBPS BPS VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBPC VBP VBPC BPS VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
IBPC VBPC 0 2u
XBPD VBPC VBPC VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
IBN VDDA VBN 2u
XBNS BNS VBN 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBNC VBN VBNC BNS 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
IBNC VDDA VBNC 2u
XBND VBNC VBNC 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* EN at 20 ns, UP from 130 ns to 240 ns, DN from 240 ns on
VENS ENS 0 pwl(0 {vddd} 20n {vddd} 20.2n 0)
VUPS UPS 0 pwl(0 {vddd} 130n {vddd} 130.2n 0 240n 0 240.2n {vddd})
VDNS DNS 0 pwl(0 {vddd} 240n {vddd} 240.2n 0)
XIEN ENS 0 0 VDDD VDDD EN sky130_fd_sc_hd__inv_1
XIUP UPS 0 0 VDDD VDDD UP sky130_fd_sc_hd__inv_1
XIDN DNS 0 0 VDDD VDDD DN sky130_fd_sc_hd__inv_1

XSRO EN UP DN PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 VBP VBPC VBN VBNC VDDA_SRO VDDD_SRO 0 sro

* quantizer first-rank loads, clock parked
XL0 0 PH0 VDDD 0 0 VDDD VDDD Q0 sky130_fd_sc_hd__dfrtp_1
XL1 0 PH1 VDDD 0 0 VDDD VDDD Q1 sky130_fd_sc_hd__dfrtp_1
XL2 0 PH2 VDDD 0 0 VDDD VDDD Q2 sky130_fd_sc_hd__dfrtp_1
XL3 0 PH3 VDDD 0 0 VDDD VDDD Q3 sky130_fd_sc_hd__dfrtp_1
XL4 0 PH4 VDDD 0 0 VDDD VDDD Q4 sky130_fd_sc_hd__dfrtp_1
XL5 0 PH5 VDDD 0 0 VDDD VDDD Q5 sky130_fd_sc_hd__dfrtp_1
XL6 0 PH6 VDDD 0 0 VDDD VDDD Q6 sky130_fd_sc_hd__dfrtp_1
XL7 0 PH7 VDDD 0 0 VDDD VDDD Q7 sky130_fd_sc_hd__dfrtp_1
XL8 0 PH8 VDDD 0 0 VDDD VDDD Q8 sky130_fd_sc_hd__dfrtp_1
* wire estimates
CW0 PH0 0 3f
CW1 PH1 0 3f
CW2 PH2 0 3f
CW3 PH3 0 3f
CW4 PH4 0 3f
CW5 PH5 0 3f
CW6 PH6 0 3f
CW7 PH7 0 3f
CW8 PH8 0 3f

.tran 0.1n 380n
.control
save v(vddd) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(xsro.top) v(xsro.dump) i(vsa) i(vsd)
run
let half = v(vddd)[0]/2
* held word, PH0 as bit 0 (101010101 is 341)
let word = 1*(v(ph0) gt half) + 2*(v(ph1) gt half) + 4*(v(ph2) gt half) + 8*(v(ph3) gt half) + 16*(v(ph4) gt half) + 32*(v(ph5) gt half) + 64*(v(ph6) gt half) + 128*(v(ph7) gt half) + 256*(v(ph8) gt half)
meas tran held_word find word at=19n
meas tran t_first when v(ph0)=0.9 fall=1
meas tran c1 when v(ph0)=0.9 rise=1 td=60n
meas tran c2 when v(ph0)=0.9 rise=5 td=60n
meas tran u1 when v(ph0)=0.9 rise=1 td=160n
meas tran u2 when v(ph0)=0.9 rise=5 td=160n
meas tran d1 when v(ph0)=0.9 rise=1 td=270n
meas tran d2 when v(ph0)=0.9 rise=3 td=270n
let f_mid_mhz = 4/(c2-c1)/1e6
let f_up_mhz = 4/(u2-u1)/1e6
let f_dn_mhz = 2/(d2-d1)/1e6
let df2_mhz = (f_up_mhz - f_dn_mhz)/2
meas tran i_mid avg i(vsa) from=60n to=130n
meas tran i_mid_d avg i(vsd) from=60n to=130n
meas tran i_up avg i(vsa) from=160n to=240n
meas tran v_top avg v(xsro.top) from=60n to=130n
meas tran v_top_up avg v(xsro.top) from=160n to=240n
meas tran v_top_dn avg v(xsro.top) from=300n to=380n
meas tran v_dump avg v(xsro.dump) from=60n to=130n
let start_ns = (t_first - 20.1n)*1e9
let i_sro_ua = -i_mid*1e6
let i_sro_up_ua = -i_up*1e6
let i_sro_vddd_ua = -i_mid_d*1e6
print held_word f_mid_mhz f_up_mhz f_dn_mhz df2_mhz i_sro_ua i_sro_up_ua i_sro_vddd_ua v_top v_top_up v_top_dn v_dump start_ns
.endc
.end
