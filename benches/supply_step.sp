supply step: CCO pair at the reset trim code, 100 mV steps on VDDA and on VDDD
.include benches/common/step_fixture.spice

* up at tt and ss_cold, down at ff_hot
.param vstep = {vdd < 1.9 ? 0.1 : -0.1}
.param stepa = 1
.param stepd = 0

vdda vdda 0 pwl(0 {vdd} 125n {vdd} 126n {vdd + stepa * vstep})
vddd vddd 0 pwl(0 {vddd} 125n {vddd} 126n {vddd + stepd * vstep})
vbench vbench 0 {vddd}

* enable, mid-code DAC pattern, trim code 10000, sources inverted as the fixture's drivers
* invert them
ven en_src 0 pwl(0 {vddd} 5n {vddd} 5.2n 0)
vpa pa_src 0 pulse({vddd} 0 5n 200p 200p 19.8n 40n)
vpb pb_src 0 pulse(0 {vddd} 5n 200p 200p 19.8n 40n)
vtrim0 tb0 0 {vddd}
vtrim1 tb1 0 {vddd}
vtrim2 tb2 0 {vddd}
vtrim3 tb3 0 {vddd}
vtrim4 tb4 0 0

* START 10 ns into each 20 ns sample, STOP with it (tin = 0) but 8 ns later in the two
* samples from 65 and 85 ns, which give the input gain
vstart start_src 0 pulse({vddd} 0 15n 200p 200p 4n 20n)
vstop stop_src 0 pwl(
+ 0 {vddd} 15.0n {vddd} 15.2n 0 19.2n 0 19.4n {vddd} 35.0n {vddd} 35.2n 0 39.2n 0
+ 39.4n {vddd} 55.0n {vddd} 55.2n 0 59.2n 0 59.4n {vddd} 83.0n {vddd} 83.2n 0 87.2n 0
+ 87.4n {vddd} 103.0n {vddd} 103.2n 0 107.2n 0 107.4n {vddd} 115.0n {vddd} 115.2n 0 119.2n 0
+ 119.4n {vddd} 135.0n {vddd} 135.2n 0 139.2n 0 139.4n {vddd} 155.0n {vddd} 155.2n 0 159.2n 0
+ 159.4n {vddd} 175.0n {vddd} 175.2n 0 179.2n 0 179.4n {vddd} 195.0n {vddd} 195.2n 0 199.2n 0
+ 199.4n {vddd} 215.0n {vddd} 215.2n 0 219.2n 0 219.4n {vddd} 235.0n {vddd} 235.2n 0 239.2n 0
+ 239.4n {vddd} 255.0n {vddd} 255.2n 0 259.2n 0 259.4n {vddd})

xf vdda vddd vbench en_src start_src stop_src pa_src pb_src tb0 tb1 tb2 tb3 tb4
+ step_fixture

* The deck runs three times on the same mismatch sample: the step on VDDA, the step on
* VDDD, and no step. Each shift is a difference against the run without the step in the
* same window, because fP - fN wanders by up to 15 kHz (20 ps) between windows of one run
* as the rings drift against the DAC pattern, and it wanders the same way in every run.
.option klu
* The shift is read 40 to 120 ns after the step, and the run goes on for 25 ns more so
* that a ring below 50 MHz still gives an edge after the window.
.tran 50p 270n
.save v(vdda) v(vddd) v(xf.up_in) v(xf.dn_in) v(xf.sump) v(xf.sumn)
+ v(xf.vbp) v(xf.vbpc) v(xf.vbn) v(xf.vbnc) v(xf.xcco.vbcs) v(xf.xcco.vbcc) v(xf.xcco.vtrim)
+ v(xf.xcco.xrp_n1) v(xf.xcco.xrp_n2) v(xf.xcco.xrp_n3) v(xf.xcco.xrp_n4) v(xf.xcco.xrp_n5) v(xf.xcco.xrp_n6) v(xf.xcco.xrp_n7) v(xf.xcco.xrp_n8) v(xf.xcco.xrp_n9)
+ v(xf.xcco.xrn_n1) v(xf.xcco.xrn_n2) v(xf.xcco.xrn_n3) v(xf.xcco.xrn_n4) v(xf.xcco.xrn_n5) v(xf.xcco.xrn_n6) v(xf.xcco.xrn_n7) v(xf.xcco.xrn_n8) v(xf.xcco.xrn_n9)
.control
set wr_singlescale
set wr_vecnames
* case 1 steps VDDA, case 2 steps VDDD, case 3 has no step
foreach case 1 2 3
  run
  let vdda = v(vdda)
  let vddd = v(vddd)
  let upin = v(xf.up_in)
  let dnin = v(xf.dn_in)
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
  wrdata case{$case}.txt vdda vddd upin dnin sump sumn vbp vbpc vbn vbnc vbcs vbcc vtrim p1 p2 p3 p4 p5 p6 p7 p8 p9 n1 n2 n3 n4 n5 n6 n7 n8 n9
  if $case = 1
    alterparam stepa = 0
    alterparam stepd = 1
  else
    alterparam stepd = 0
  end
  reset
end
.endc
.end
