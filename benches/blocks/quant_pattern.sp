Quantizer bench: ring pattern on PH, ones against advance, preset while EN is low

* supplies
VD VDDD 0 {vddd}
* The kit-cell blocks here draw on VDDD alone. VDDA is tied to the corner supply
* so that the crossed corners, which set both, run this deck.
VA VDDA 0 {vdd}

* clock, rising edges at 10 ns + k 20 ns, and EN (as RUN) rising 0.7 ns after the 50 ns edge
VCKS CKS 0 pulse({vddd} 0 10n 200p 200p 9.8n 20n)
VENS ENS 0 pwl(0 {vddd} 50.6n {vddd} 50.8n 0)
XICK CKS 0 0 VDDD VDDD CLK sky130_fd_sc_hd__inv_1
XIEN ENS 0 0 VDDD VDDD EN sky130_fd_sc_hd__inv_1

* ring pattern, no transition within 1 ns of a CLK edge, held word 101010101 until 51 ns, then advances of 22, 18, 19, 20, 21, 23, 24, 25, 26, 27 states a sample
VPH0 PHS0 0 pwl(0 0 51.409n 0 51.609n {vddd} 58.773n {vddd} 58.973n 0 66.136n 0 66.336n {vddd} 76.500n {vddd} 76.700n 0 85.500n 0 85.700n {vddd} 96.211n {vddd} 96.411n 0 104.737n 0 104.937n {vddd} 115.050n {vddd} 115.250n 0 123.150n 0 123.350n {vddd} 133.143n {vddd} 133.343n 0 140.857n 0 141.057n {vddd} 148.571n {vddd} 148.771n 0 157.652n 0 157.852n {vddd} 164.696n {vddd} 164.896n 0 173.625n 0 173.825n {vddd} 180.375n {vddd} 180.575n 0 187.125n 0 187.325n {vddd} 195.680n {vddd} 195.880n 0 202.160n 0 202.360n {vddd} 208.640n {vddd} 208.840n 0 216.885n 0 217.085n {vddd} 223.115n {vddd} 223.315n 0 231.333n 0 231.533n {vddd} 237.333n {vddd} 237.533n 0 243.333n 0 243.533n {vddd})
VPH1 PHS1 0 pwl(0 {vddd} 52.227n {vddd} 52.427n 0 59.591n 0 59.791n {vddd} 66.955n {vddd} 67.155n 0 77.500n 0 77.700n {vddd} 86.500n {vddd} 86.700n 0 97.158n 0 97.358n {vddd} 105.684n {vddd} 105.884n 0 115.950n 0 116.150n {vddd} 124.050n {vddd} 124.250n 0 134.000n 0 134.200n {vddd} 141.714n {vddd} 141.914n 0 151.391n 0 151.591n {vddd} 158.435n {vddd} 158.635n 0 165.478n 0 165.678n {vddd} 174.375n {vddd} 174.575n 0 181.125n 0 181.325n {vddd} 187.875n {vddd} 188.075n 0 196.400n 0 196.600n {vddd} 202.880n {vddd} 203.080n 0 211.346n 0 211.546n {vddd} 217.577n {vddd} 217.777n 0 223.808n 0 224.008n {vddd} 232.000n {vddd} 232.200n 0 238.000n 0 238.200n {vddd} 244.000n {vddd} 244.200n 0)
VPH2 PHS2 0 pwl(0 0 53.045n 0 53.245n {vddd} 60.409n {vddd} 60.609n 0 67.773n 0 67.973n {vddd} 78.500n {vddd} 78.700n 0 87.500n 0 87.700n {vddd} 98.105n {vddd} 98.305n 0 106.632n 0 106.832n {vddd} 116.850n {vddd} 117.050n 0 124.950n 0 125.150n {vddd} 134.857n {vddd} 135.057n 0 142.571n 0 142.771n {vddd} 152.174n {vddd} 152.374n 0 159.217n 0 159.417n {vddd} 166.261n {vddd} 166.461n 0 175.125n 0 175.325n {vddd} 181.875n {vddd} 182.075n 0 188.625n 0 188.825n {vddd} 197.120n {vddd} 197.320n 0 203.600n 0 203.800n {vddd} 212.038n {vddd} 212.238n 0 218.269n 0 218.469n {vddd} 224.500n {vddd} 224.700n 0 232.667n 0 232.867n {vddd} 238.667n {vddd} 238.867n 0 244.667n 0 244.867n {vddd})
VPH3 PHS3 0 pwl(0 {vddd} 53.864n {vddd} 54.064n 0 61.227n 0 61.427n {vddd} 68.591n {vddd} 68.791n 0 79.500n 0 79.700n {vddd} 88.500n {vddd} 88.700n 0 99.053n 0 99.253n {vddd} 107.579n {vddd} 107.779n 0 117.750n 0 117.950n {vddd} 125.850n {vddd} 126.050n 0 135.714n 0 135.914n {vddd} 143.429n {vddd} 143.629n 0 152.957n 0 153.157n {vddd} 160.000n {vddd} 160.200n 0 167.043n 0 167.243n {vddd} 175.875n {vddd} 176.075n 0 182.625n 0 182.825n {vddd} 191.360n {vddd} 191.560n 0 197.840n 0 198.040n {vddd} 204.320n {vddd} 204.520n 0 212.731n 0 212.931n {vddd} 218.962n {vddd} 219.162n 0 225.192n 0 225.392n {vddd} 233.333n {vddd} 233.533n 0 239.333n 0 239.533n {vddd} 245.333n {vddd} 245.533n 0)
VPH4 PHS4 0 pwl(0 0 54.682n 0 54.882n {vddd} 62.045n {vddd} 62.245n 0 71.500n 0 71.700n {vddd} 80.500n {vddd} 80.700n 0 91.474n 0 91.674n {vddd} 100.000n {vddd} 100.200n 0 108.526n 0 108.726n {vddd} 118.650n {vddd} 118.850n 0 126.750n 0 126.950n {vddd} 136.571n {vddd} 136.771n 0 144.286n 0 144.486n {vddd} 153.739n {vddd} 153.939n 0 160.783n 0 160.983n {vddd} 167.826n {vddd} 168.026n 0 176.625n 0 176.825n {vddd} 183.375n {vddd} 183.575n 0 192.080n 0 192.280n {vddd} 198.560n {vddd} 198.760n 0 205.040n 0 205.240n {vddd} 213.423n {vddd} 213.623n 0 219.654n 0 219.854n {vddd} 225.885n {vddd} 226.085n 0 234.000n 0 234.200n {vddd} 240.000n {vddd} 240.200n 0 246.000n 0 246.200n {vddd})
VPH5 PHS5 0 pwl(0 {vddd} 55.500n {vddd} 55.700n 0 62.864n 0 63.064n {vddd} 72.500n {vddd} 72.700n 0 81.500n 0 81.700n {vddd} 92.421n {vddd} 92.621n 0 100.947n 0 101.147n {vddd} 111.450n {vddd} 111.650n 0 119.550n 0 119.750n {vddd} 127.650n {vddd} 127.850n 0 137.429n 0 137.629n {vddd} 145.143n {vddd} 145.343n 0 154.522n 0 154.722n {vddd} 161.565n {vddd} 161.765n 0 168.609n 0 168.809n {vddd} 177.375n {vddd} 177.575n 0 184.125n 0 184.325n {vddd} 192.800n {vddd} 193.000n 0 199.280n 0 199.480n {vddd} 205.760n {vddd} 205.960n 0 214.115n 0 214.315n {vddd} 220.346n {vddd} 220.546n 0 226.577n 0 226.777n {vddd} 234.667n {vddd} 234.867n 0 240.667n 0 240.867n {vddd} 246.667n {vddd} 246.867n 0)
VPH6 PHS6 0 pwl(0 0 56.318n 0 56.518n {vddd} 63.682n {vddd} 63.882n 0 73.500n 0 73.700n {vddd} 82.500n {vddd} 82.700n 0 93.368n 0 93.568n {vddd} 101.895n {vddd} 102.095n 0 112.350n 0 112.550n {vddd} 120.450n {vddd} 120.650n 0 128.550n 0 128.750n {vddd} 138.286n {vddd} 138.486n 0 146.000n 0 146.200n {vddd} 155.304n {vddd} 155.504n 0 162.348n 0 162.548n {vddd} 171.375n {vddd} 171.575n 0 178.125n 0 178.325n {vddd} 184.875n {vddd} 185.075n 0 193.520n 0 193.720n {vddd} 200.000n {vddd} 200.200n 0 206.480n 0 206.680n {vddd} 214.808n {vddd} 215.008n 0 221.038n 0 221.238n {vddd} 227.269n {vddd} 227.469n 0 235.333n 0 235.533n {vddd} 241.333n {vddd} 241.533n 0 247.333n 0 247.533n {vddd})
VPH7 PHS7 0 pwl(0 {vddd} 57.136n {vddd} 57.336n 0 64.500n 0 64.700n {vddd} 74.500n {vddd} 74.700n 0 83.500n 0 83.700n {vddd} 94.316n {vddd} 94.516n 0 102.842n 0 103.042n {vddd} 113.250n {vddd} 113.450n 0 121.350n 0 121.550n {vddd} 131.429n {vddd} 131.629n 0 139.143n 0 139.343n {vddd} 146.857n {vddd} 147.057n 0 156.087n 0 156.287n {vddd} 163.130n {vddd} 163.330n 0 172.125n 0 172.325n {vddd} 178.875n {vddd} 179.075n 0 185.625n 0 185.825n {vddd} 194.240n {vddd} 194.440n 0 200.720n 0 200.920n {vddd} 207.200n {vddd} 207.400n 0 215.500n 0 215.700n {vddd} 221.731n {vddd} 221.931n 0 227.962n 0 228.162n {vddd} 236.000n {vddd} 236.200n 0 242.000n 0 242.200n {vddd} 248.000n {vddd} 248.200n 0)
VPH8 PHS8 0 pwl(0 0 57.955n 0 58.155n {vddd} 65.318n {vddd} 65.518n 0 75.500n 0 75.700n {vddd} 84.500n {vddd} 84.700n 0 95.263n 0 95.463n {vddd} 103.789n {vddd} 103.989n 0 114.150n 0 114.350n {vddd} 122.250n {vddd} 122.450n 0 132.286n 0 132.486n {vddd} 140.000n {vddd} 140.200n 0 147.714n 0 147.914n {vddd} 156.870n {vddd} 157.070n 0 163.913n 0 164.113n {vddd} 172.875n {vddd} 173.075n 0 179.625n 0 179.825n {vddd} 186.375n {vddd} 186.575n 0 194.960n 0 195.160n {vddd} 201.440n {vddd} 201.640n 0 207.920n 0 208.120n {vddd} 216.192n {vddd} 216.392n 0 222.423n 0 222.623n {vddd} 228.654n {vddd} 228.854n 0 236.667n 0 236.867n {vddd} 242.667n {vddd} 242.867n 0 248.667n 0 248.867n {vddd})
XIPH0 PHS0 0 0 VDDD VDDD PH0 sky130_fd_sc_hd__inv_1
XIPH1 PHS1 0 0 VDDD VDDD PH1 sky130_fd_sc_hd__inv_1
XIPH2 PHS2 0 0 VDDD VDDD PH2 sky130_fd_sc_hd__inv_1
XIPH3 PHS3 0 0 VDDD VDDD PH3 sky130_fd_sc_hd__inv_1
XIPH4 PHS4 0 0 VDDD VDDD PH4 sky130_fd_sc_hd__inv_1
XIPH5 PHS5 0 0 VDDD VDDD PH5 sky130_fd_sc_hd__inv_1
XIPH6 PHS6 0 0 VDDD VDDD PH6 sky130_fd_sc_hd__inv_1
XIPH7 PHS7 0 0 VDDD VDDD PH7 sky130_fd_sc_hd__inv_1
XIPH8 PHS8 0 0 VDDD VDDD PH8 sky130_fd_sc_hd__inv_1

XQ CLK EN PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 D0 D1 D2 D3 D4 D5 D6 D7 D8 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8 VDDD 0 quantizer

* loads: DAC switch gates, one flop input outside the macro (clock parked), wire estimates
CD0 D0 0 10f
CDB0 DB0 0 10f
XOUT0 0 D0 VDDD 0 0 VDDD VDDD OUT0 sky130_fd_sc_hd__dfrtp_1
CD1 D1 0 10f
CDB1 DB1 0 10f
XOUT1 0 D1 VDDD 0 0 VDDD VDDD OUT1 sky130_fd_sc_hd__dfrtp_1
CD2 D2 0 10f
CDB2 DB2 0 10f
XOUT2 0 D2 VDDD 0 0 VDDD VDDD OUT2 sky130_fd_sc_hd__dfrtp_1
CD3 D3 0 10f
CDB3 DB3 0 10f
XOUT3 0 D3 VDDD 0 0 VDDD VDDD OUT3 sky130_fd_sc_hd__dfrtp_1
CD4 D4 0 10f
CDB4 DB4 0 10f
XOUT4 0 D4 VDDD 0 0 VDDD VDDD OUT4 sky130_fd_sc_hd__dfrtp_1
CD5 D5 0 10f
CDB5 DB5 0 10f
XOUT5 0 D5 VDDD 0 0 VDDD VDDD OUT5 sky130_fd_sc_hd__dfrtp_1
CD6 D6 0 10f
CDB6 DB6 0 10f
XOUT6 0 D6 VDDD 0 0 VDDD VDDD OUT6 sky130_fd_sc_hd__dfrtp_1
CD7 D7 0 10f
CDB7 DB7 0 10f
XOUT7 0 D7 VDDD 0 0 VDDD VDDD OUT7 sky130_fd_sc_hd__dfrtp_1
CD8 D8 0 10f
CDB8 DB8 0 10f
XOUT8 0 D8 VDDD 0 0 VDDD VDDD OUT8 sky130_fd_sc_hd__dfrtp_1

.tran 50p 255n
.control
save v(vddd) v(clk) v(en) v(d0) v(db0) v(d1) v(db1) v(d2) v(db2) v(d3) v(db3) v(d4) v(db4) v(d5) v(db5) v(d6) v(db6) v(d7) v(db7) v(d8) v(db8)
run
let half = v(vddd)[0]/2
let ones = (v(d0) gt half) + (v(d1) gt half) + (v(d2) gt half) + (v(d3) gt half) + (v(d4) gt half) + (v(d5) gt half) + (v(d6) gt half) + (v(d7) gt half) + (v(d8) gt half)
let ones_b = (v(db0) lt half) + (v(db1) lt half) + (v(db2) lt half) + (v(db3) lt half) + (v(db4) lt half) + (v(db5) lt half) + (v(db6) lt half) + (v(db7) lt half) + (v(db8) lt half)
meas tran preset_ones find ones at=45n
meas tran first_ones find ones at=65n
meas tran ones0 find ones at=74n
meas tran onesb0 find ones_b at=74n
meas tran ones1 find ones at=94n
meas tran onesb1 find ones_b at=94n
meas tran ones2 find ones at=114n
meas tran onesb2 find ones_b at=114n
meas tran ones3 find ones at=134n
meas tran onesb3 find ones_b at=134n
meas tran ones4 find ones at=154n
meas tran onesb4 find ones_b at=154n
meas tran ones5 find ones at=174n
meas tran onesb5 find ones_b at=174n
meas tran ones6 find ones at=194n
meas tran onesb6 find ones_b at=194n
meas tran ones7 find ones at=214n
meas tran onesb7 find ones_b at=214n
meas tran ones8 find ones at=234n
meas tran onesb8 find ones_b at=234n
meas tran ones9 find ones at=254n
meas tran onesb9 find ones_b at=254n
* total miscount over the ten samples, D and DB
let ones_errors = abs(ones0 - 4) + abs(onesb0 - 4)
let ones_errors = ones_errors + abs(ones1 - 0)
let ones_errors = ones_errors + abs(onesb1 - 0)
let ones_errors = ones_errors + abs(ones2 - 1)
let ones_errors = ones_errors + abs(onesb2 - 1)
let ones_errors = ones_errors + abs(ones3 - 2)
let ones_errors = ones_errors + abs(onesb3 - 2)
let ones_errors = ones_errors + abs(ones4 - 3)
let ones_errors = ones_errors + abs(onesb4 - 3)
let ones_errors = ones_errors + abs(ones5 - 5)
let ones_errors = ones_errors + abs(onesb5 - 5)
let ones_errors = ones_errors + abs(ones6 - 6)
let ones_errors = ones_errors + abs(onesb6 - 6)
let ones_errors = ones_errors + abs(ones7 - 7)
let ones_errors = ones_errors + abs(onesb7 - 7)
let ones_errors = ones_errors + abs(ones8 - 8)
let ones_errors = ones_errors + abs(onesb8 - 8)
let ones_errors = ones_errors + abs(ones9 - 9)
let ones_errors = ones_errors + abs(onesb9 - 9)
meas tran ckd_rise trig v(clk) val=$&half td=109.0n rise=1 targ v(d4) val=$&half td=109.0n rise=1
meas tran ckdb_fall trig v(clk) val=$&half td=109.0n rise=1 targ v(db4) val=$&half td=109.0n fall=1
meas tran ckd_fall trig v(clk) val=$&half td=69.0n rise=1 targ v(d4) val=$&half td=69.0n fall=1
meas tran ckdb_rise trig v(clk) val=$&half td=69.0n rise=1 targ v(db4) val=$&half td=69.0n rise=1
let clk_to_d_ns = 0.5*(ckd_rise + ckd_fall + abs(ckd_rise - ckd_fall))*1e9
let clk_to_db_ns = 0.5*(ckdb_rise + ckdb_fall + abs(ckdb_rise - ckdb_fall))*1e9
print preset_ones first_ones ones_errors clk_to_d_ns clk_to_db_ns
.endc
.end
