edges: dropped and stray STOP, EN between START and STOP
.include cells/tdc.spice
.include benches/common/fixture.spice
.include benches/common/edges_stimulus.spice

vbench vbench 0 {vddd}
vtrim0 tb0 0 {vddd}
vtrim1 tb1 0 {vddd}
vtrim2 tb2 0 {vddd}
vtrim3 tb3 0 {vddd}
vtrim4 tb4 0 0

xfix vdda vddd vbench clk_src en_src start_src stop_src tb0 tb1 tb2 tb3 tb4
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 ovl fixture

.option klu
* operating point as in the startup deck
.option gmin=1e-10
.tran 200p 1.605u
.save v(xfix.clk) v(xfix.xtdc.run) v(ovl) v(xfix.xtdc.up2) v(xfix.xtdc.dn2) v(xfix.xtdc.ph0) v(xfix.xtdc.ph1) v(xfix.xtdc.ph2)
+ v(xfix.xtdc.ph3) v(xfix.xtdc.ph4) v(xfix.xtdc.ph5) v(xfix.xtdc.ph6) v(xfix.xtdc.ph7)
+ v(xfix.xtdc.ph8) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8)
.control
set wr_singlescale
set wr_vecnames
run
let clk = v(xfix.clk)
let run = v(xfix.xtdc.run)
let ovl = v(ovl)
let up2 = v(xfix.xtdc.up2)
let dn2 = v(xfix.xtdc.dn2)
let ph0 = v(xfix.xtdc.ph0)
let ph1 = v(xfix.xtdc.ph1)
let ph2 = v(xfix.xtdc.ph2)
let ph3 = v(xfix.xtdc.ph3)
let ph4 = v(xfix.xtdc.ph4)
let ph5 = v(xfix.xtdc.ph5)
let ph6 = v(xfix.xtdc.ph6)
let ph7 = v(xfix.xtdc.ph7)
let ph8 = v(xfix.xtdc.ph8)
let d0 = v(d0)
let d1 = v(d1)
let d2 = v(d2)
let d3 = v(d3)
let d4 = v(d4)
let d5 = v(d5)
let d6 = v(d6)
let d7 = v(d7)
let d8 = v(d8)
wrdata waves.txt clk run ovl up2 dn2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 d0 d1 d2 d3 d4 d5 d6 d7 d8
.endc
.end
