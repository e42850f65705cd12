startup: whole converter from EN, ten samples
.include cells/tdc.spice
.include benches/common/fixture.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vddd}

* clock, START at CLK + 10 ns, STOP at tin = 0, EN between clock edges
vclk clk_src 0 pulse({vddd} 0 5n 200p 200p 9.8n 20n)
vstart start_src 0 pulse({vddd} 0 15n 200p 200p 3.8n 20n)
vstop stop_src 0 pulse({vddd} 0 15n 200p 200p 3.8n 20n)
ven en_src 0 pwl(0 {vddd} 37n {vddd} 37.2n 0)
vtrim0 tb0 0 {vddd}
vtrim1 tb1 0 {vddd}
vtrim2 tb2 0 {vddd}
vtrim3 tb3 0 {vddd}
vtrim4 tb4 0 0

xfix vdda vddd vbench clk_src en_src start_src stop_src tb0 tb1 tb2 tb3 tb4
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 ovl fixture

.option klu
* At ff_hot the default gmin and source stepping failed, and the transient
* operating point that ngspice fell back to took over 25 minutes. A gmin of
* 0.1 nS (0.2 nA at 1.98 V) lets dynamic gmin stepping converge at every corner.
.option gmin=1e-10
.tran 200p 150n
.save v(vddd) v(xfix.en) v(xfix.xtdc.ckp) v(xfix.xtdc.ckn) v(xfix.xtdc.ph0)
.control
run
meas tran vd avg v(vddd) from=1n to=2n
let half = vd / 2
meas tran ten when v(xfix.en)=$&half rise=1
* A ring with fewer than two edges fails its measure and keeps the end of the
* run, so the start time reads above the limit instead of voiding the run.
let tp = 150n
let tn = 150n
let ts = 150n
meas tran tp when v(xfix.xtdc.ckp)=$&half rise=2 from=$&ten
meas tran tn when v(xfix.xtdc.ckn)=$&half rise=2 from=$&ten
meas tran ts when v(xfix.xtdc.ph0)=$&half rise=2 from=$&ten
let last = tp
if tn > last
  let last = tn
end
if ts > last
  let last = ts
end
let start_ns = (last - ten) * 1e9
print start_ns
.endc
.end
