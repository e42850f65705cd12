input range: input PFD and its clear at both ends of the START and STOP window
.include cells/tdc.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vddd}

* CLK rises at 5 ns + k 20 ns; EN early, so RUN is high from the third edge
* samples 3 and 4: START at CLK + 10 ns, STOP at CLK + 2 ns (-8 ns)
* samples 5 and 6: START at CLK + 11 ns, STOP at CLK + 19 ns (+8 ns)
* The PFD's reset delay widens both pulses alike, so the net UP - DN width is judged.
vclk clk_src 0 pulse({vddd} 0 5n 200p 200p 9.8n 20n)
ven en_src 0 pwl(0 {vddd} 7n {vddd} 7.2n 0)
vstart start_src 0 pwl(0 {vddd}
+ 75n {vddd} 75.2n 0 79n 0 79.2n {vddd}
+ 95n {vddd} 95.2n 0 99n 0 99.2n {vddd}
+ 116n {vddd} 116.2n 0 120n 0 120.2n {vddd}
+ 136n {vddd} 136.2n 0 140n 0 140.2n {vddd})
vstop stop_src 0 pwl(0 {vddd}
+ 67n {vddd} 67.2n 0 71n 0 71.2n {vddd}
+ 87n {vddd} 87.2n 0 91n 0 91.2n {vddd}
+ 124n {vddd} 124.2n 0 128n 0 128.2n {vddd}
+ 144n {vddd} 144.2n 0 148n 0 148.2n {vddd})
xdclk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__inv_1
xden en_src 0 0 vbench vbench en sky130_fd_sc_hd__inv_1
xdstart start_src 0 0 vbench vbench start sky130_fd_sc_hd__inv_1
xdstop stop_src 0 0 vbench vbench stop sky130_fd_sc_hd__inv_1

* reference current, exactly 10 uA at the pin's operating point
* The 1 Mohm source impedance reaches VDDA through a capacitor that holds its DC
* current at zero, so a VDDA step still moves the reference.
iref vdda iref 10u
riref vdda irefr 1meg
ciref irefr iref 1u
xbias iref vbp vbpc vbn vbnc vdda 0 bias
xctl clk en 0 0 0 0 run clr_in clr2 ovl vddd 0 control
xpfd start stop clr_in up_in dn_in vddd 0 pfd
xcco run up_in dn_in 0 0 0 0 vddd sump sumn ckp ckn vbp vbpc vbn vbnc vdda vddd 0 cco_pair
cw_upin up_in 0 8f
cw_dnin dn_in 0 8f

.option klu
.tran 20p 160n
.save v(vddd) v(up_in) v(dn_in)
.control
run
meas tran vd avg v(vddd) from=1n to=2n
let half = vd / 2
meas tran wup3 trig v(up_in) val=$&half rise=1 from=66n targ v(up_in) val=$&half fall=1 from=66n
meas tran wdn3 trig v(dn_in) val=$&half rise=1 from=66n targ v(dn_in) val=$&half fall=1 from=66n
let e3 = abs(wup3 - wdn3 - (-8n))
meas tran wup4 trig v(up_in) val=$&half rise=1 from=86n targ v(up_in) val=$&half fall=1 from=86n
meas tran wdn4 trig v(dn_in) val=$&half rise=1 from=86n targ v(dn_in) val=$&half fall=1 from=86n
let e4 = abs(wup4 - wdn4 - (-8n))
meas tran wup5 trig v(up_in) val=$&half rise=1 from=106n targ v(up_in) val=$&half fall=1 from=106n
meas tran wdn5 trig v(dn_in) val=$&half rise=1 from=106n targ v(dn_in) val=$&half fall=1 from=106n
let e5 = abs(wup5 - wdn5 - (8n))
meas tran wup6 trig v(up_in) val=$&half rise=1 from=126n targ v(up_in) val=$&half fall=1 from=126n
meas tran wdn6 trig v(dn_in) val=$&half rise=1 from=126n targ v(dn_in) val=$&half fall=1 from=126n
let e6 = abs(wup6 - wdn6 - (8n))
let worst = e3
if e4 > worst
  let worst = e4
end
if e5 > worst
  let worst = e5
end
if e6 > worst
  let worst = e6
end
let range_error_ps = worst * 1e12
print range_error_ps
.endc
.end
