supply step: CCO pair at the reset trim code, 100 mV step on VDDA
.include benches/common/cco_fixture.spice

* up at tt and ss_cold, down at ff_hot
.param vstep = {vdd < 1.9 ? 0.1 : -0.1}

vdda vdda 0 pwl(0 {vdd} 125n {vdd} 126n {vdd + vstep})
vddd vddd 0 {vddd}
vbench vbench 0 {vddd}

* enable, mid-code DAC pattern, trim code 10000
* Cell 8 follows cells 0-3, so the pattern repeats every two samples and each four-sample
* window holds whole patterns. The shift is a difference of two runs on one pattern.
ven en_src 0 pwl(0 {vddd} 5n {vddd} 5.2n 0)
vpa pa_src 0 pulse({vddd} 0 5n 200p 200p 19.8n 40n)
vpb pb_src 0 pulse(0 {vddd} 5n 200p 200p 19.8n 40n)
vpc pc_src 0 pulse({vddd} 0 5n 200p 200p 19.8n 40n)
vtrim0 tb0 0 {vddd}
vtrim1 tb1 0 {vddd}
vtrim2 tb2 0 {vddd}
vtrim3 tb3 0 {vddd}
vtrim4 tb4 0 0

* input gain: 8 ns UP_IN pulses in two samples
vdn dn_src 0 {vddd}
vup up_src 0 pwl(0 {vddd}
+ 65n {vddd} 65.2n 0 73n 0 73.2n {vddd}
+ 85n {vddd} 85.2n 0 93n 0 93.2n {vddd})

xf vdda vddd vbench en_src up_src dn_src pa_src pb_src pc_src tb0 tb1 tb2 tb3 tb4 cco_fixture

* The deck runs twice on the same mismatch sample, with the step and then without it, and
* the shift is the difference of the two runs in the same window. fP - fN wanders by up to
* 15 kHz (20 ps) between windows of one run as the rings drift against the DAC pattern,
* and it wanders the same way in both runs.
.option klu
.tran 50p 350n
.save v(vdda) v(xf.up_in) v(xf.sump) v(xf.sumn)
+ v(xf.vbp) v(xf.vbpc) v(xf.vbn) v(xf.vbnc) v(xf.xcco.vbcs) v(xf.xcco.vbcc) v(xf.xcco.vtrim)
+ v(xf.xcco.xrp_n1) v(xf.xcco.xrp_n2) v(xf.xcco.xrp_n3) v(xf.xcco.xrp_n4) v(xf.xcco.xrp_n5) v(xf.xcco.xrp_n6) v(xf.xcco.xrp_n7) v(xf.xcco.xrp_n8) v(xf.xcco.xrp_n9)
+ v(xf.xcco.xrn_n1) v(xf.xcco.xrn_n2) v(xf.xcco.xrn_n3) v(xf.xcco.xrn_n4) v(xf.xcco.xrn_n5) v(xf.xcco.xrn_n6) v(xf.xcco.xrn_n7) v(xf.xcco.xrn_n8) v(xf.xcco.xrn_n9)
.control
set wr_singlescale
set wr_vecnames
* with the step, then again on the same sample without it
foreach out waves.txt flat.txt
  run
  let vdda = v(vdda)
  let upin = v(xf.up_in)
  let sump = v(xf.sump)
  let sumn = v(xf.sumn)
  let vbp = v(xf.vbp)
  let vbpc = v(xf.vbpc)
  let vbn = v(xf.vbn)
  let vbnc = v(xf.vbnc)
  let vbcs = v(xf.xcco.vbcs)
  let vbcc = v(xf.xcco.vbcc)
  let vtrim = v(xf.xcco.vtrim)
  let p1 = v(xf.xcco.xrp_n1)
  let p2 = v(xf.xcco.xrp_n2)
  let p3 = v(xf.xcco.xrp_n3)
  let p4 = v(xf.xcco.xrp_n4)
  let p5 = v(xf.xcco.xrp_n5)
  let p6 = v(xf.xcco.xrp_n6)
  let p7 = v(xf.xcco.xrp_n7)
  let p8 = v(xf.xcco.xrp_n8)
  let p9 = v(xf.xcco.xrp_n9)
  let n1 = v(xf.xcco.xrn_n1)
  let n2 = v(xf.xcco.xrn_n2)
  let n3 = v(xf.xcco.xrn_n3)
  let n4 = v(xf.xcco.xrn_n4)
  let n5 = v(xf.xcco.xrn_n5)
  let n6 = v(xf.xcco.xrn_n6)
  let n7 = v(xf.xcco.xrn_n7)
  let n8 = v(xf.xcco.xrn_n8)
  let n9 = v(xf.xcco.xrn_n9)
  wrdata $out vdda upin sump sumn vbp vbpc vbn vbnc vbcs vbcc vtrim p1 p2 p3 p4 p5 p6 p7 p8 p9 n1 n2 n3 n4 n5 n6 n7 n8 n9
  alterparam vstep = 0
  reset
end
.endc
.end
