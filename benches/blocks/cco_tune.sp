CCO pair tuning with bias and feedback DAC

* run settings, changed by alterparam below
.param pat=1 c4=1 up=0 trim=16
.param b0={trim-2*floor(trim/2)} b1={floor(trim/2)-2*floor(trim/4)} b2={floor(trim/4)-2*floor(trim/8)}
.param b3={floor(trim/8)-2*floor(trim/16)} b4={floor(trim/16)-2*floor(trim/32)}

* supplies, the pair has its own VDDA source for its current
VA VDDA 0 {vdd}
VAP VDDAP 0 {vdd}
VD VDDD 0 {vddd}

* reference current, exactly 10 uA at the pin's operating point
* The 1 Mohm source impedance reaches VDDA through a capacitor that holds its DC
* current at zero, so a VDDA step still moves the reference.
IREF VDDA IREF 10u
RREF VDDA IREFR 1meg
CREF IREFR IREF 1u

XB IREF VBP VBPC VBN VBNC VDDA 0 bias
XP EN UP_IN DN_IN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SUMP SUMN CKP CKN VBP VBPC VBN VBNC VDDAP VDDD 0 cco_pair
XD D0 D1 D2 D3 D4 D5 D6 D7 D8 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8 SUMP SUMN VBN VBNC 0 dac

* clock loads
XFP CKP 0 VDDD 0 0 VDDD VDDD QP sky130_fd_sc_hd__dfrtp_1
XFN CKN 0 VDDD 0 0 VDDD VDDD QN sky130_fd_sc_hd__dfrtp_1

* control drivers, every source is inverted by its kit inverter
VSEN SEN 0 pwl(0 {vddd} 10n {vddd} 10.2n 0)
XIEN SEN 0 0 VDDD VDDD EN sky130_fd_sc_hd__inv_1
VSUP SUP 0 {vddd*(1-up)}
XIUP SUP 0 0 VDDD VDDD UP_IN sky130_fd_sc_hd__inv_1
VSDN SDN 0 {vddd}
XIDN SDN 0 0 VDDD VDDD DN_IN sky130_fd_sc_hd__inv_1
VST0 ST0 0 {vddd*(1-b0)}
XIT0 ST0 0 0 VDDD VDDD TRIM0 sky130_fd_sc_hd__inv_1
VST1 ST1 0 {vddd*(1-b1)}
XIT1 ST1 0 0 VDDD VDDD TRIM1 sky130_fd_sc_hd__inv_1
VST2 ST2 0 {vddd*(1-b2)}
XIT2 ST2 0 0 VDDD VDDD TRIM2 sky130_fd_sc_hd__inv_1
VST3 ST3 0 {vddd*(1-b3)}
XIT3 ST3 0 0 VDDD VDDD TRIM3 sky130_fd_sc_hd__inv_1
VST4 ST4 0 {vddd*(1-b4)}
XIT4 ST4 0 0 VDDD VDDD TRIM4 sky130_fd_sc_hd__inv_1

* DAC pattern, cells 0-4 and 5-8 swap sides every 20 ns when pat=1, else cells 0-4 sit on SUMP
* c4=0 moves cell 4 to SUMN in the static pattern
VSD0 SD0 0 pulse(0 {vddd*pat} 20n 200p 200p 19.8n 40n)
XID0 SD0 0 0 VDDD VDDD D0 sky130_fd_sc_hd__inv_1
VSDB0 SDB0 0 pulse({vddd} {vddd*(1-pat)} 20n 200p 200p 19.8n 40n)
XIDB0 SDB0 0 0 VDDD VDDD DB0 sky130_fd_sc_hd__inv_1
VSD1 SD1 0 pulse(0 {vddd*pat} 20n 200p 200p 19.8n 40n)
XID1 SD1 0 0 VDDD VDDD D1 sky130_fd_sc_hd__inv_1
VSDB1 SDB1 0 pulse({vddd} {vddd*(1-pat)} 20n 200p 200p 19.8n 40n)
XIDB1 SDB1 0 0 VDDD VDDD DB1 sky130_fd_sc_hd__inv_1
VSD2 SD2 0 pulse(0 {vddd*pat} 20n 200p 200p 19.8n 40n)
XID2 SD2 0 0 VDDD VDDD D2 sky130_fd_sc_hd__inv_1
VSDB2 SDB2 0 pulse({vddd} {vddd*(1-pat)} 20n 200p 200p 19.8n 40n)
XIDB2 SDB2 0 0 VDDD VDDD DB2 sky130_fd_sc_hd__inv_1
VSD3 SD3 0 pulse(0 {vddd*pat} 20n 200p 200p 19.8n 40n)
XID3 SD3 0 0 VDDD VDDD D3 sky130_fd_sc_hd__inv_1
VSDB3 SDB3 0 pulse({vddd} {vddd*(1-pat)} 20n 200p 200p 19.8n 40n)
XIDB3 SDB3 0 0 VDDD VDDD DB3 sky130_fd_sc_hd__inv_1
VSD4 SD4 0 pulse({vddd*(1-c4)} {vddd*(pat+(1-pat)*(1-c4))} 20n 200p 200p 19.8n 40n)
XID4 SD4 0 0 VDDD VDDD D4 sky130_fd_sc_hd__inv_1
VSDB4 SDB4 0 pulse({vddd*c4} {vddd*(1-pat)*c4} 20n 200p 200p 19.8n 40n)
XIDB4 SDB4 0 0 VDDD VDDD DB4 sky130_fd_sc_hd__inv_1
VSD5 SD5 0 pulse({vddd} {vddd*(1-pat)} 20n 200p 200p 19.8n 40n)
XID5 SD5 0 0 VDDD VDDD D5 sky130_fd_sc_hd__inv_1
VSDB5 SDB5 0 pulse(0 {vddd*pat} 20n 200p 200p 19.8n 40n)
XIDB5 SDB5 0 0 VDDD VDDD DB5 sky130_fd_sc_hd__inv_1
VSD6 SD6 0 pulse({vddd} {vddd*(1-pat)} 20n 200p 200p 19.8n 40n)
XID6 SD6 0 0 VDDD VDDD D6 sky130_fd_sc_hd__inv_1
VSDB6 SDB6 0 pulse(0 {vddd*pat} 20n 200p 200p 19.8n 40n)
XIDB6 SDB6 0 0 VDDD VDDD DB6 sky130_fd_sc_hd__inv_1
VSD7 SD7 0 pulse({vddd} {vddd*(1-pat)} 20n 200p 200p 19.8n 40n)
XID7 SD7 0 0 VDDD VDDD D7 sky130_fd_sc_hd__inv_1
VSDB7 SDB7 0 pulse(0 {vddd*pat} 20n 200p 200p 19.8n 40n)
XIDB7 SDB7 0 0 VDDD VDDD DB7 sky130_fd_sc_hd__inv_1
VSD8 SD8 0 pulse({vddd} {vddd*(1-pat)} 20n 200p 200p 19.8n 40n)
XID8 SD8 0 0 VDDD VDDD D8 sky130_fd_sc_hd__inv_1
VSDB8 SDB8 0 pulse(0 {vddd*pat} 20n 200p 200p 19.8n 40n)
XIDB8 SDB8 0 0 VDDD VDDD DB8 sky130_fd_sc_hd__inv_1

.tran 50p 330n

.control
* Runs: alternating mid code, static mid code (cells 0-4 on SUMP), cell 4 moved to SUMN,
* UP_IN high, trim 17 and trim 0. Each measures 8 periods from 60 ns, 50 ns after EN, so that a ring at 40 MHz still ends in the run.
save v(ckp) v(ckn) v(sump) v(sumn) i(vap)

* run alt
run
meas tran p1 when v(ckp)=0.9 rise=1 td=60n
meas tran p2 when v(ckp)=0.9 rise=9 td=60n
meas tran n1 when v(ckn)=0.9 rise=1 td=60n
meas tran n2 when v(ckn)=0.9 rise=9 td=60n
let fp_alt = 8/(p2-p1)/1e6
let fn_alt = 8/(n2-n1)/1e6
set s_fp_alt = $&fp_alt
set s_fn_alt = $&fn_alt
meas tran vsp avg v(sump) from=60n to=330n
meas tran vsn avg v(sumn) from=60n to=330n
meas tran ia avg i(vap) from=60n to=330n
let vsump_v = vsp
let vsumn_v = vsn
let i_vdda_ua = -ia*1e6
let fp_mhz = fp_alt
let fn_mhz = fn_alt
let dfpn_alt_khz = (fp_alt - fn_alt)*1e3
echo "fp_mhz = $&fp_mhz"
echo "fn_mhz = $&fn_mhz"
echo "dfpn_alt_khz = $&dfpn_alt_khz"
echo "vsump_v = $&vsump_v"
echo "vsumn_v = $&vsumn_v"
echo "i_vdda_ua = $&i_vdda_ua"

* run mid
alterparam pat=0
alterparam c4=1
alterparam up=0
alterparam trim=16
reset
run
meas tran p1 when v(ckp)=0.9 rise=1 td=60n
meas tran p2 when v(ckp)=0.9 rise=9 td=60n
meas tran n1 when v(ckn)=0.9 rise=1 td=60n
meas tran n2 when v(ckn)=0.9 rise=9 td=60n
let fp_mid = 8/(p2-p1)/1e6
let fn_mid = 8/(n2-n1)/1e6
set s_fp_mid = $&fp_mid
set s_fn_mid = $&fn_mid

* run move
alterparam pat=0
alterparam c4=0
alterparam up=0
alterparam trim=16
reset
run
meas tran p1 when v(ckp)=0.9 rise=1 td=60n
meas tran p2 when v(ckp)=0.9 rise=9 td=60n
meas tran n1 when v(ckn)=0.9 rise=1 td=60n
meas tran n2 when v(ckn)=0.9 rise=9 td=60n
let fp_move = 8/(p2-p1)/1e6
let fn_move = 8/(n2-n1)/1e6
set s_fp_move = $&fp_move
set s_fn_move = $&fn_move

* run up
alterparam pat=0
alterparam c4=1
alterparam up=1
alterparam trim=16
reset
run
meas tran p1 when v(ckp)=0.9 rise=1 td=60n
meas tran p2 when v(ckp)=0.9 rise=9 td=60n
meas tran n1 when v(ckn)=0.9 rise=1 td=60n
meas tran n2 when v(ckn)=0.9 rise=9 td=60n
let fp_up = 8/(p2-p1)/1e6
let fn_up = 8/(n2-n1)/1e6
set s_fp_up = $&fp_up
set s_fn_up = $&fn_up

* run lsb
alterparam pat=0
alterparam c4=1
alterparam up=0
alterparam trim=17
reset
run
meas tran p1 when v(ckp)=0.9 rise=1 td=60n
meas tran p2 when v(ckp)=0.9 rise=9 td=60n
meas tran n1 when v(ckn)=0.9 rise=1 td=60n
meas tran n2 when v(ckn)=0.9 rise=9 td=60n
let fp_lsb = 8/(p2-p1)/1e6
let fn_lsb = 8/(n2-n1)/1e6
set s_fp_lsb = $&fp_lsb
set s_fn_lsb = $&fn_lsb

* run msb
alterparam pat=0
alterparam c4=1
alterparam up=0
alterparam trim=0
reset
run
meas tran p1 when v(ckp)=0.9 rise=1 td=60n
meas tran p2 when v(ckp)=0.9 rise=9 td=60n
meas tran n1 when v(ckn)=0.9 rise=1 td=60n
meas tran n2 when v(ckn)=0.9 rise=9 td=60n
let fp_msb = 8/(p2-p1)/1e6
let fn_msb = 8/(n2-n1)/1e6
set s_fp_msb = $&fp_msb
set s_fn_msb = $&fn_msb

let fp_mid = $s_fp_mid
let fn_mid = $s_fn_mid
let fp_move = $s_fp_move
let fn_move = $s_fn_move
let fp_up = $s_fp_up
let fn_up = $s_fn_up
let fp_lsb = $s_fp_lsb
let fn_lsb = $s_fn_lsb
let fp_msb = $s_fp_msb
let fn_msb = $s_fn_msb

let k1_mhz = fp_move - fp_mid
let kdi_mhz = (fp_up - fn_up) - (fp_mid - fn_mid)
let kdi_raw_mhz = fp_up - fn_up
let trim_lsb_khz = ((fp_lsb - fn_lsb) - (fp_mid - fn_mid))*1e3
let trim_msb_khz = ((fp_mid - fn_mid) - (fp_msb - fn_msb))*1e3
let dfpn_mid_khz = (fp_mid - fn_mid)*1e3
echo "k1_mhz = $&k1_mhz"
echo "kdi_mhz = $&kdi_mhz"
echo "kdi_raw_mhz = $&kdi_raw_mhz"
echo "trim_lsb_khz = $&trim_lsb_khz"
echo "trim_msb_khz = $&trim_msb_khz"
echo "dfpn_mid_khz = $&dfpn_mid_khz"
.endc
.end
