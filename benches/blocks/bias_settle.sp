bias lines after EN on the CCO-pair fixture
.include benches/common/cco_fixture.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vddd}

* enable at 5 ns, mid-code DAC pattern, trim code 10000, no input
ven en_src 0 pwl(0 {vddd} 5n {vddd} 5.2n 0)
vpa pa_src 0 pulse({vddd} 0 5n 200p 200p 19.8n 40n)
vpb pb_src 0 pulse(0 {vddd} 5n 200p 200p 19.8n 40n)
vpc pc_src 0 pulse({vddd} 0 5n 200p 200p 59.8n 120n)
vtrim0 tb0 0 {vddd}
vtrim1 tb1 0 {vddd}
vtrim2 tb2 0 {vddd}
vtrim3 tb3 0 {vddd}
vtrim4 tb4 0 0
vdn dn_src 0 {vddd}
vup up_src 0 {vddd}

xf vdda vddd vbench en_src up_src dn_src pa_src pb_src pc_src tb0 tb1 tb2 tb3 tb4 cco_fixture

.option klu
.tran 100p 1005n
.save v(xf.vbp) v(xf.vbpc) v(xf.vbn) v(xf.vbnc) v(xf.xcco.vbcs) v(xf.xcco.vbcc) v(xf.xcco.vtrim)

.control
* Each line is averaged over 40 ns DAC patterns and compared with its last pattern
* (965 to 1005 ns). dev1, dev5 and dev10 are the patterns from 45, 205 and 405 ns,
* and kick is the largest excursion from the last pattern after EN.
run

meas tran vbp_final_v avg v(xf.vbp) from=965n to=1005n
meas tran vbp_before find v(xf.vbp) at=4.9n
meas tran vbp_w1 avg v(xf.vbp) from=45n to=85n
meas tran vbp_w5 avg v(xf.vbp) from=205n to=245n
meas tran vbp_w10 avg v(xf.vbp) from=405n to=445n
meas tran vbp_top max v(xf.vbp) from=5n to=1005n
meas tran vbp_bottom min v(xf.vbp) from=5n to=1005n
let vbp_before_mv = (vbp_before - vbp_final_v)*1e3
echo "vbp_before_mv = $&vbp_before_mv"
let vbp_dev1_mv = (vbp_w1 - vbp_final_v)*1e3
echo "vbp_dev1_mv = $&vbp_dev1_mv"
let vbp_dev5_mv = (vbp_w5 - vbp_final_v)*1e3
echo "vbp_dev5_mv = $&vbp_dev5_mv"
let vbp_dev10_mv = (vbp_w10 - vbp_final_v)*1e3
echo "vbp_dev10_mv = $&vbp_dev10_mv"
let vbp_kick_mv = ((vbp_top - vbp_final_v) + abs(vbp_bottom - vbp_final_v) + abs((vbp_top - vbp_final_v) - abs(vbp_bottom - vbp_final_v)))*0.5e3
echo "vbp_kick_mv = $&vbp_kick_mv"

meas tran vbpc_final_v avg v(xf.vbpc) from=965n to=1005n
meas tran vbpc_before find v(xf.vbpc) at=4.9n
meas tran vbpc_w1 avg v(xf.vbpc) from=45n to=85n
meas tran vbpc_w5 avg v(xf.vbpc) from=205n to=245n
meas tran vbpc_w10 avg v(xf.vbpc) from=405n to=445n
meas tran vbpc_top max v(xf.vbpc) from=5n to=1005n
meas tran vbpc_bottom min v(xf.vbpc) from=5n to=1005n
let vbpc_before_mv = (vbpc_before - vbpc_final_v)*1e3
echo "vbpc_before_mv = $&vbpc_before_mv"
let vbpc_dev1_mv = (vbpc_w1 - vbpc_final_v)*1e3
echo "vbpc_dev1_mv = $&vbpc_dev1_mv"
let vbpc_dev5_mv = (vbpc_w5 - vbpc_final_v)*1e3
echo "vbpc_dev5_mv = $&vbpc_dev5_mv"
let vbpc_dev10_mv = (vbpc_w10 - vbpc_final_v)*1e3
echo "vbpc_dev10_mv = $&vbpc_dev10_mv"
let vbpc_kick_mv = ((vbpc_top - vbpc_final_v) + abs(vbpc_bottom - vbpc_final_v) + abs((vbpc_top - vbpc_final_v) - abs(vbpc_bottom - vbpc_final_v)))*0.5e3
echo "vbpc_kick_mv = $&vbpc_kick_mv"

meas tran vbn_final_v avg v(xf.vbn) from=965n to=1005n
meas tran vbn_before find v(xf.vbn) at=4.9n
meas tran vbn_w1 avg v(xf.vbn) from=45n to=85n
meas tran vbn_w5 avg v(xf.vbn) from=205n to=245n
meas tran vbn_w10 avg v(xf.vbn) from=405n to=445n
meas tran vbn_top max v(xf.vbn) from=5n to=1005n
meas tran vbn_bottom min v(xf.vbn) from=5n to=1005n
let vbn_before_mv = (vbn_before - vbn_final_v)*1e3
echo "vbn_before_mv = $&vbn_before_mv"
let vbn_dev1_mv = (vbn_w1 - vbn_final_v)*1e3
echo "vbn_dev1_mv = $&vbn_dev1_mv"
let vbn_dev5_mv = (vbn_w5 - vbn_final_v)*1e3
echo "vbn_dev5_mv = $&vbn_dev5_mv"
let vbn_dev10_mv = (vbn_w10 - vbn_final_v)*1e3
echo "vbn_dev10_mv = $&vbn_dev10_mv"
let vbn_kick_mv = ((vbn_top - vbn_final_v) + abs(vbn_bottom - vbn_final_v) + abs((vbn_top - vbn_final_v) - abs(vbn_bottom - vbn_final_v)))*0.5e3
echo "vbn_kick_mv = $&vbn_kick_mv"

meas tran vbnc_final_v avg v(xf.vbnc) from=965n to=1005n
meas tran vbnc_before find v(xf.vbnc) at=4.9n
meas tran vbnc_w1 avg v(xf.vbnc) from=45n to=85n
meas tran vbnc_w5 avg v(xf.vbnc) from=205n to=245n
meas tran vbnc_w10 avg v(xf.vbnc) from=405n to=445n
meas tran vbnc_top max v(xf.vbnc) from=5n to=1005n
meas tran vbnc_bottom min v(xf.vbnc) from=5n to=1005n
let vbnc_before_mv = (vbnc_before - vbnc_final_v)*1e3
echo "vbnc_before_mv = $&vbnc_before_mv"
let vbnc_dev1_mv = (vbnc_w1 - vbnc_final_v)*1e3
echo "vbnc_dev1_mv = $&vbnc_dev1_mv"
let vbnc_dev5_mv = (vbnc_w5 - vbnc_final_v)*1e3
echo "vbnc_dev5_mv = $&vbnc_dev5_mv"
let vbnc_dev10_mv = (vbnc_w10 - vbnc_final_v)*1e3
echo "vbnc_dev10_mv = $&vbnc_dev10_mv"
let vbnc_kick_mv = ((vbnc_top - vbnc_final_v) + abs(vbnc_bottom - vbnc_final_v) + abs((vbnc_top - vbnc_final_v) - abs(vbnc_bottom - vbnc_final_v)))*0.5e3
echo "vbnc_kick_mv = $&vbnc_kick_mv"

meas tran vbcs_final_v avg v(xf.xcco.vbcs) from=965n to=1005n
meas tran vbcs_before find v(xf.xcco.vbcs) at=4.9n
meas tran vbcs_w1 avg v(xf.xcco.vbcs) from=45n to=85n
meas tran vbcs_w5 avg v(xf.xcco.vbcs) from=205n to=245n
meas tran vbcs_w10 avg v(xf.xcco.vbcs) from=405n to=445n
meas tran vbcs_top max v(xf.xcco.vbcs) from=5n to=1005n
meas tran vbcs_bottom min v(xf.xcco.vbcs) from=5n to=1005n
let vbcs_before_mv = (vbcs_before - vbcs_final_v)*1e3
echo "vbcs_before_mv = $&vbcs_before_mv"
let vbcs_dev1_mv = (vbcs_w1 - vbcs_final_v)*1e3
echo "vbcs_dev1_mv = $&vbcs_dev1_mv"
let vbcs_dev5_mv = (vbcs_w5 - vbcs_final_v)*1e3
echo "vbcs_dev5_mv = $&vbcs_dev5_mv"
let vbcs_dev10_mv = (vbcs_w10 - vbcs_final_v)*1e3
echo "vbcs_dev10_mv = $&vbcs_dev10_mv"
let vbcs_kick_mv = ((vbcs_top - vbcs_final_v) + abs(vbcs_bottom - vbcs_final_v) + abs((vbcs_top - vbcs_final_v) - abs(vbcs_bottom - vbcs_final_v)))*0.5e3
echo "vbcs_kick_mv = $&vbcs_kick_mv"

meas tran vbcc_final_v avg v(xf.xcco.vbcc) from=965n to=1005n
meas tran vbcc_before find v(xf.xcco.vbcc) at=4.9n
meas tran vbcc_w1 avg v(xf.xcco.vbcc) from=45n to=85n
meas tran vbcc_w5 avg v(xf.xcco.vbcc) from=205n to=245n
meas tran vbcc_w10 avg v(xf.xcco.vbcc) from=405n to=445n
meas tran vbcc_top max v(xf.xcco.vbcc) from=5n to=1005n
meas tran vbcc_bottom min v(xf.xcco.vbcc) from=5n to=1005n
let vbcc_before_mv = (vbcc_before - vbcc_final_v)*1e3
echo "vbcc_before_mv = $&vbcc_before_mv"
let vbcc_dev1_mv = (vbcc_w1 - vbcc_final_v)*1e3
echo "vbcc_dev1_mv = $&vbcc_dev1_mv"
let vbcc_dev5_mv = (vbcc_w5 - vbcc_final_v)*1e3
echo "vbcc_dev5_mv = $&vbcc_dev5_mv"
let vbcc_dev10_mv = (vbcc_w10 - vbcc_final_v)*1e3
echo "vbcc_dev10_mv = $&vbcc_dev10_mv"
let vbcc_kick_mv = ((vbcc_top - vbcc_final_v) + abs(vbcc_bottom - vbcc_final_v) + abs((vbcc_top - vbcc_final_v) - abs(vbcc_bottom - vbcc_final_v)))*0.5e3
echo "vbcc_kick_mv = $&vbcc_kick_mv"

meas tran vtrim_final_v avg v(xf.xcco.vtrim) from=965n to=1005n
meas tran vtrim_before find v(xf.xcco.vtrim) at=4.9n
meas tran vtrim_w1 avg v(xf.xcco.vtrim) from=45n to=85n
meas tran vtrim_w5 avg v(xf.xcco.vtrim) from=205n to=245n
meas tran vtrim_w10 avg v(xf.xcco.vtrim) from=405n to=445n
meas tran vtrim_top max v(xf.xcco.vtrim) from=5n to=1005n
meas tran vtrim_bottom min v(xf.xcco.vtrim) from=5n to=1005n
let vtrim_before_mv = (vtrim_before - vtrim_final_v)*1e3
echo "vtrim_before_mv = $&vtrim_before_mv"
let vtrim_dev1_mv = (vtrim_w1 - vtrim_final_v)*1e3
echo "vtrim_dev1_mv = $&vtrim_dev1_mv"
let vtrim_dev5_mv = (vtrim_w5 - vtrim_final_v)*1e3
echo "vtrim_dev5_mv = $&vtrim_dev5_mv"
let vtrim_dev10_mv = (vtrim_w10 - vtrim_final_v)*1e3
echo "vtrim_dev10_mv = $&vtrim_dev10_mv"
let vtrim_kick_mv = ((vtrim_top - vtrim_final_v) + abs(vtrim_bottom - vtrim_final_v) + abs((vtrim_top - vtrim_final_v) - abs(vtrim_bottom - vtrim_final_v)))*0.5e3
echo "vtrim_kick_mv = $&vtrim_kick_mv"
.endc
.end
