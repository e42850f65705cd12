SRO restart bench: EN low for two samples, then for one, UP and DN low

* supplies
VA VDDA 0 {vdd}
VD VDDD 0 {vddd}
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

* EN rises at 20 ns, is low from 120 to 160 ns and from 260 to 280 ns
VENS ENS 0 pwl(0 {vddd} 20n {vddd} 20.2n 0 120n 0 120.2n {vddd} 160n {vddd} 160.2n 0
+ 260n 0 260.2n {vddd} 280n {vddd} 280.2n 0)
XIEN ENS 0 0 VDDD VDDD EN sky130_fd_sc_hd__inv_1
CWEN EN 0 20f
XIUP VDDD 0 0 VDDD VDDD UP sky130_fd_sc_hd__inv_1
XIDN VDDD 0 0 VDDD VDDD DN sky130_fd_sc_hd__inv_1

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
CW0 PH0 0 3f
CW1 PH1 0 3f
CW2 PH2 0 3f
CW3 PH3 0 3f
CW4 PH4 0 3f
CW5 PH5 0 3f
CW6 PH6 0 3f
CW7 PH7 0 3f
CW8 PH8 0 3f

.tran 0.05n 380n

.control
save v(vddd) v(en) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(xsro.top) v(xsro.dump)
run
let half = v(vddd)[0]/2

* held word, PH0 as bit 0 (101010101 is 341)
let word = 1*(v(ph0) gt half) + 2*(v(ph1) gt half) + 4*(v(ph2) gt half) + 8*(v(ph3) gt half) + 16*(v(ph4) gt half) + 32*(v(ph5) gt half) + 64*(v(ph6) gt half) + 128*(v(ph7) gt half) + 256*(v(ph8) gt half)
meas tran held_word_start find word at=19n
meas tran held_word_long find word at=158n
meas tran held_word_short find word at=278n

* steady period from the first run
meas tran x_s1 when v(ph0)=$&half fall=1 td=50n
meas tran x_s2 when v(ph0)=$&half fall=3 td=50n
let period = (x_s2 - x_s1)/2

* For each start, the first PH0 fall after EN and the spacing of the next four. A ring that starts
* late or lags shows in the first figure, a slow first cycle in the second.
set starts = ( first long short )
set fall_times = ( 15n 115n 255n )
set n = 1
foreach start $starts
  let tfrom = $fall_times[$n]
  meas tran x_en when v(en)=$&half rise=1 td=$&tfrom
  meas tran x_f1 when v(ph0)=$&half fall=1 td=$&x_en
  meas tran x_f2 when v(ph0)=$&half fall=2 td=$&x_en
  meas tran x_f5 when v(ph0)=$&half fall=5 td=$&x_en
  let delay_ns = (x_f1 - x_en)*1e9
  let first_cycle = (x_f2 - x_f1)/period
  let lag_cycles = (x_f5 - x_f1)/period - 4
  echo "start_{$start}_ns = $&delay_ns"
  echo "first_cycle_{$start} = $&first_cycle"
  echo "lag_{$start}_cycles = $&lag_cycles"
  let n = $n + 1
  set n = "$&n"
end

meas tran v_top_held avg v(xsro.top) from=140n to=158n
meas tran v_top_run avg v(xsro.top) from=80n to=118n
meas tran v_dump_held avg v(xsro.dump) from=140n to=158n
meas tran v_dump_run avg v(xsro.dump) from=80n to=118n
let f_run_mhz = 1/period/1e6
echo "f_run_mhz = $&f_run_mhz"
.endc
.end
