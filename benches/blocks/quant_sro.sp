Quantizer with the SRO: held word, preset and free-running codes at the centre frequency

* supplies
VA VDDA 0 {vdd}
VD VDDD 0 {vddd}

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

* CLK rises at 10 ns + k 20 ns, EN (as RUN) 0.7 ns after the 50 ns edge, UP and DN low
VCKS CKS 0 pulse({vddd} 0 10n 200p 200p 9.8n 20n)
VENS ENS 0 pwl(0 {vddd} 50.6n {vddd} 50.8n 0)
XICK CKS 0 0 VDDD VDDD CLK sky130_fd_sc_hd__inv_1
XIEN ENS 0 0 VDDD VDDD EN sky130_fd_sc_hd__inv_1
XIUP VDDD 0 0 VDDD VDDD UP sky130_fd_sc_hd__inv_1
XIDN VDDD 0 0 VDDD VDDD DN sky130_fd_sc_hd__inv_1

XSRO EN UP DN PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 VBP VBPC VBN VBNC VDDA VDDD 0 sro
XQ CLK EN PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 D0 D1 D2 D3 D4 D5 D6 D7 D8 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8 VDDD 0 quantizer

* loads: PH wire, DAC switch gates, wire estimates
CPH0 PH0 0 3f
CD0 D0 0 12f
CDB0 DB0 0 10f
CPH1 PH1 0 3f
CD1 D1 0 12f
CDB1 DB1 0 10f
CPH2 PH2 0 3f
CD2 D2 0 12f
CDB2 DB2 0 10f
CPH3 PH3 0 3f
CD3 D3 0 12f
CDB3 DB3 0 10f
CPH4 PH4 0 3f
CD4 D4 0 12f
CDB4 DB4 0 10f
CPH5 PH5 0 3f
CD5 D5 0 12f
CDB5 DB5 0 10f
CPH6 PH6 0 3f
CD6 D6 0 12f
CDB6 DB6 0 10f
CPH7 PH7 0 3f
CD7 D7 0 12f
CDB7 DB7 0 10f
CPH8 PH8 0 3f
CD8 D8 0 12f
CDB8 DB8 0 10f

.tran 0.1n 255n
.control
save v(vddd) v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8)
run
let half = v(vddd)[0]/2
let ones = (v(d0) gt half) + (v(d1) gt half) + (v(d2) gt half) + (v(d3) gt half) + (v(d4) gt half) + (v(d5) gt half) + (v(d6) gt half) + (v(d7) gt half) + (v(d8) gt half)
meas tran preset_ones find ones at=45n
meas tran first_ones find ones at=65n
meas tran ones0 find ones at=74n
meas tran ones1 find ones at=94n
meas tran ones2 find ones at=114n
meas tran ones3 find ones at=134n
meas tran ones4 find ones at=154n
meas tran ones5 find ones at=174n
meas tran ones6 find ones at=194n
meas tran ones7 find ones at=214n
meas tran ones8 find ones at=234n
let ones_mean = (ones1 + ones2 + ones3 + ones4 + ones5 + ones6 + ones7 + ones8)/8
let ones_low = 0
let ones_high = 0
if ones1 < 4
  let ones_low = ones_low + 1
end
if ones1 > 5
  let ones_high = ones_high + 1
end
if ones2 < 4
  let ones_low = ones_low + 1
end
if ones2 > 5
  let ones_high = ones_high + 1
end
if ones3 < 4
  let ones_low = ones_low + 1
end
if ones3 > 5
  let ones_high = ones_high + 1
end
if ones4 < 4
  let ones_low = ones_low + 1
end
if ones4 > 5
  let ones_high = ones_high + 1
end
if ones5 < 4
  let ones_low = ones_low + 1
end
if ones5 > 5
  let ones_high = ones_high + 1
end
if ones6 < 4
  let ones_low = ones_low + 1
end
if ones6 > 5
  let ones_high = ones_high + 1
end
if ones7 < 4
  let ones_low = ones_low + 1
end
if ones7 > 5
  let ones_high = ones_high + 1
end
if ones8 < 4
  let ones_low = ones_low + 1
end
if ones8 > 5
  let ones_high = ones_high + 1
end
print preset_ones first_ones ones_mean ones_low ones_high
.endc
.end
