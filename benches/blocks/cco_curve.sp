CCO pair tuning curve against its unit current

* supplies
VA VDDA 0 {vdd}
VD VDDD 0 {vddd}

* bias lines from bench diodes of the pair's own NMOS unit; every current of the pair
* follows the unit current iunit in nA (each ring gets 28 units at zero input, trim 16)
.param iunit=2u
IBN VDDA VBN {iunit}
XMBN VBN VBN 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
IBC VDDA VBNC 2u
XMBC VBNC VBNC 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
RBP VDDA VBP 1meg
RBPC VDDA VBPC 1meg

XP EN UP_IN DN_IN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SUMP SUMN CKP CKN VBP VBPC VBN VBNC VDDA VDDD 0 cco_pair

* controls through kit inverters: EN at 10 ns, inputs idle, trim 16
VSEN SEN 0 pwl(0 {vddd} 10n {vddd} 10.2n 0)
XIEN SEN 0 0 VDDD VDDD EN sky130_fd_sc_hd__inv_1
VSUP SUP 0 {vddd}
XIUP SUP 0 0 VDDD VDDD UP_IN sky130_fd_sc_hd__inv_1
VSDN SDN 0 {vddd}
XIDN SDN 0 0 VDDD VDDD DN_IN sky130_fd_sc_hd__inv_1
VSTL STL 0 {vddd}
XIT0 STL 0 0 VDDD VDDD TRIM0 sky130_fd_sc_hd__inv_1
XIT1 STL 0 0 VDDD VDDD TRIM1 sky130_fd_sc_hd__inv_1
XIT2 STL 0 0 VDDD VDDD TRIM2 sky130_fd_sc_hd__inv_1
XIT3 STL 0 0 VDDD VDDD TRIM3 sky130_fd_sc_hd__inv_1
VSTH STH 0 0
XIT4 STH 0 0 VDDD VDDD TRIM4 sky130_fd_sc_hd__inv_1

* clock loads
XLP CKP 0 0 VDDD VDDD LP sky130_fd_sc_hd__inv_1
XLN CKN 0 0 VDDD VDDD LN sky130_fd_sc_hd__inv_1

.option klu
.tran 50p 400n

.control
save v(ckp) v(sump)
foreach unit 900 1200 1500 1800 2100 2400
  alterparam iunit = $unit*1e-9
  reset
  run
  meas tran c1 when v(ckp)=0.8 rise=1 td=150n
  meas tran c2 when v(ckp)=0.8 rise=7 td=150n
  meas tran vs avg v(sump) from=150n to=400n
  let f = 6/(c2-c1)/1e6
  echo "f_mhz_$unit = $&f"
  echo "vsump_v_$unit = $&vs"
end
.endc
.end
