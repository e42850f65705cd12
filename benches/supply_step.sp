supply step: CCO pair at the reset trim code, 100 mV step on VDDA
.include benches/common/cco_fixture.spice

* up at tt and ss_cold, down at ff_hot
.param vstep = {vdd < 1.9 ? 0.1 : -0.1}

vdda vdda 0 pwl(0 {vdd} 205n {vdd} 206n {vdd + vstep})
vddd vddd 0 {vddd}
vbench vbench 0 {vddd}

* enable, mid-code DAC pattern, trim code 10000
ven en_src 0 pwl(0 {vddd} 5n {vddd} 5.2n 0)
vpa pa_src 0 pulse({vddd} 0 5n 200p 200p 19.8n 40n)
vpb pb_src 0 pulse(0 {vddd} 5n 200p 200p 19.8n 40n)
vtrim0 tb0 0 {vddd}
vtrim1 tb1 0 {vddd}
vtrim2 tb2 0 {vddd}
vtrim3 tb3 0 {vddd}
vtrim4 tb4 0 0

* input gain: 8 ns UP_IN pulses in the four samples from 125 ns
vdn dn_src 0 {vddd}
vup up_src 0 pwl(0 {vddd}
+ 135n {vddd} 135.2n 0 143n 0 143.2n {vddd}
+ 155n {vddd} 155.2n 0 163n 0 163.2n {vddd}
+ 175n {vddd} 175.2n 0 183n 0 183.2n {vddd}
+ 195n {vddd} 195.2n 0 203n 0 203.2n {vddd})

xf vdda vddd vbench en_src up_src dn_src pa_src pb_src tb0 tb1 tb2 tb3 tb4 cco_fixture

* The offset is read 40 to 120 ns after the step and again 320 to 400 ns after it.
.option klu
.tran 50p 630n
.save v(vdda) v(xf.up_in) v(xf.sump) v(xf.sumn)
+ v(xf.vbp) v(xf.vbpc) v(xf.vbn) v(xf.vbnc) v(xf.xcco.vbcs) v(xf.xcco.vbcc) v(xf.xcco.vtrim)
+ v(xf.xcco.xrp.n1) v(xf.xcco.xrp.n2) v(xf.xcco.xrp.n3) v(xf.xcco.xrp.n4) v(xf.xcco.xrp.n5) v(xf.xcco.xrp.n6) v(xf.xcco.xrp.n7) v(xf.xcco.xrp.n8) v(xf.xcco.xrp.n9)
+ v(xf.xcco.xrn.n1) v(xf.xcco.xrn.n2) v(xf.xcco.xrn.n3) v(xf.xcco.xrn.n4) v(xf.xcco.xrn.n5) v(xf.xcco.xrn.n6) v(xf.xcco.xrn.n7) v(xf.xcco.xrn.n8) v(xf.xcco.xrn.n9)
.control
set wr_singlescale
set wr_vecnames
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
let p1 = v(xf.xcco.xrp.n1)
let p2 = v(xf.xcco.xrp.n2)
let p3 = v(xf.xcco.xrp.n3)
let p4 = v(xf.xcco.xrp.n4)
let p5 = v(xf.xcco.xrp.n5)
let p6 = v(xf.xcco.xrp.n6)
let p7 = v(xf.xcco.xrp.n7)
let p8 = v(xf.xcco.xrp.n8)
let p9 = v(xf.xcco.xrp.n9)
let n1 = v(xf.xcco.xrn.n1)
let n2 = v(xf.xcco.xrn.n2)
let n3 = v(xf.xcco.xrn.n3)
let n4 = v(xf.xcco.xrn.n4)
let n5 = v(xf.xcco.xrn.n5)
let n6 = v(xf.xcco.xrn.n6)
let n7 = v(xf.xcco.xrn.n7)
let n8 = v(xf.xcco.xrn.n8)
let n9 = v(xf.xcco.xrn.n9)
wrdata waves.txt vdda upin sump sumn vbp vbpc vbn vbnc vbcs vbcc vtrim p1 p2 p3 p4 p5 p6 p7 p8 p9 n1 n2 n3 n4 n5 n6 n7 n8 n9
.endc
.end
