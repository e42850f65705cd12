SRO phase spacing: PH edge times on the macro's own bias and quantizer load

* supplies
VA VDDA 0 {vdd}
VD VDDD 0 {vddd}

* reference current, exactly 10 uA at the pin's operating point
* The 1 Mohm source impedance reaches VDDA through a capacitor that holds its DC
* current at zero, so a VDDA step still moves the reference.
IREF VDDA IREF 10u
RIREF VDDA IREFR 1meg
CIREF IREFR IREF 1u
XBIAS IREF VBP VBPC VBN VBNC VDDA 0 bias

* EN at 20 ns, CLK at 50 MHz, DN held from 300 ns
VENS ENS 0 pwl(0 {vddd} 20n {vddd} 20.2n 0)
VCLKS CLKS 0 pulse({vddd} 0 5n 0.2n 0.2n 9.8n 20n)
VDNS DNS 0 pwl(0 {vddd} 300n {vddd} 300.2n 0)
XIEN ENS 0 0 VDDD VDDD EN sky130_fd_sc_hd__inv_1
XICLK CLKS 0 0 VDDD VDDD CLK sky130_fd_sc_hd__inv_1
XIDN DNS 0 0 VDDD VDDD DN sky130_fd_sc_hd__inv_1
VUP UP 0 0

XSRO EN UP DN PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 VBP VBPC VBN VBNC VDDA VDDD 0 sro

* the quantizer is the load, with RUN tied to EN
XQ CLK EN PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 D0 D1 D2 D3 D4 D5 D6 D7 D8
+ DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8 VDDD 0 quantizer
CW0 PH0 0 3f
CW1 PH1 0 3f
CW2 PH2 0 3f
CW3 PH3 0 3f
CW4 PH4 0 3f
CW5 PH5 0 3f
CW6 PH6 0 3f
CW7 PH7 0 3f
CW8 PH8 0 3f

.tran 0.05n 420n
.control
save v(vddd) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(xsro.top) v(vbp)
run
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8)
let half = v(vddd)[0]/2
meas tran c1 when v(ph0)=$&half rise=1 td=150n
meas tran c2 when v(ph0)=$&half rise=9 td=150n
meas tran d1 when v(ph0)=$&half rise=1 td=330n
meas tran d2 when v(ph0)=$&half rise=3 td=330n
let f_mid_mhz = 8/(c2-c1)/1e6
let f_dn_mhz = 2/(d2-d1)/1e6
meas tran v_top avg v(xsro.top) from=150n to=290n
print f_mid_mhz f_dn_mhz v_top
.endc
.end
