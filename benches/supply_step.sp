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

* input gain: 4 ns UP_IN pulses in the four samples from 125 ns
vdn dn_src 0 {vddd}
vup up_src 0 pwl(0 {vddd}
+ 135n {vddd} 135.2n 0 139n 0 139.2n {vddd}
+ 155n {vddd} 155.2n 0 159n 0 159.2n {vddd}
+ 175n {vddd} 175.2n 0 179n 0 179.2n {vddd}
+ 195n {vddd} 195.2n 0 199n 0 199.2n {vddd})

xf vdda vddd vbench en_src up_src dn_src pa_src pb_src tb0 tb1 tb2 tb3 tb4 cco_fixture

.option klu
.tran 50p 330n
.save v(xf.ckp) v(xf.ckn) v(xf.up_in)
.control
set wr_singlescale
set wr_vecnames
run
let ckp = v(xf.ckp)
let ckn = v(xf.ckn)
let upin = v(xf.up_in)
wrdata waves.txt ckp ckn upin
.endc
.end
