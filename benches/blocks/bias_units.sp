bias unit currents and start-up
* VDDA ramps from zero, so the tree has to start from IREF alone

VA VDDA 0 pwl(0 0 1u {vdd})
* reference current, 10 uA, ramped with VDDA
* The other benches hold their 1 Mohm source impedance at zero DC current with a
* capacitor charged at the operating point. Here that point has VDDA at zero, so
* the reference is an ideal source that ramps with the supply instead.
IREF VDDA IREF pwl(0 0 1u 10u)
XB IREF VBP VBPC VBN VBNC VDDA 0 bias

* NMOS units at several drain voltages
VN1 DN1 0 0.3
VN2 DN2 0 0.5
VN3 DN3 0 0.9
XN1S SN1 VBN 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1C DN1 VBNC SN1 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2S SN2 VBN 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2C DN2 VBNC SN2 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3S SN3 VBN 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN3C DN3 VBNC SN3 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS units at several drain voltages
VP1 DP1 0 {vdd-0.45}
VP2 DP2 0 {vdd-0.6}
VP3 DP3 0 0.9
XP1S SP1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1C DP1 VBPC SP1 VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2S SP2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2C DP2 VBPC SP2 VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3S SP3 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3C DP3 VBPC SP3 VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.tran 10n 3u
.control
run
meas tran m_in_lo_ua find i(vn1) at=3u
meas tran m_in_mid_ua find i(vn2) at=3u
meas tran m_in_ua find i(vn3) at=3u
meas tran m_ip_lo_ua find i(vp1) at=3u
meas tran m_ip_mid_ua find i(vp2) at=3u
meas tran m_ip_ua find i(vp3) at=3u
meas tran m_i_vdda_ua find i(va) at=3u
meas tran m_vbn_v find v(vbn) at=3u
meas tran m_vbnc_v find v(vbnc) at=3u
meas tran m_vbp_v find v(vbp) at=3u
meas tran m_vbpc_v find v(vbpc) at=3u
meas tran m_vsn_v find v(sn3) at=3u
meas tran m_vsp_v find v(sp3) at=3u
meas tran m_viref_v find v(iref) at=3u
let in_lo_ua = -m_in_lo_ua*1e6
let in_mid_ua = -m_in_mid_ua*1e6
let in_ua = -m_in_ua*1e6
let ip_lo_ua = m_ip_lo_ua*1e6
let ip_mid_ua = m_ip_mid_ua*1e6
let ip_ua = m_ip_ua*1e6
let i_vdda_ua = -m_i_vdda_ua*1e6
let vsp_v = v(vdda)[length(v(vdda))-1] - m_vsp_v
echo "in_lo_ua = $&in_lo_ua"
echo "in_mid_ua = $&in_mid_ua"
echo "in_ua = $&in_ua"
echo "ip_lo_ua = $&ip_lo_ua"
echo "ip_mid_ua = $&ip_mid_ua"
echo "ip_ua = $&ip_ua"
echo "i_vdda_ua = $&i_vdda_ua"
echo "vbn_v = $&m_vbn_v"
echo "vbnc_v = $&m_vbnc_v"
echo "vbp_v = $&m_vbp_v"
echo "vbpc_v = $&m_vbpc_v"
echo "vds_n_unit_v = $&m_vsn_v"
echo "vsd_p_unit_v = $&vsp_v"
echo "viref_v = $&m_viref_v"
.endc
.end
