CCO ring tuning curve from an ideal current
* The ring subcircuit is internal to cco_pair, so its file is included here.
.include cells/cco_pair.spice

.param iring=24u
VD VDDD 0 {vddd}
IR VDDD SUM pwl(0 0 5n 0 5.2n {iring})
* wire estimate and centre source cascode drain
CL SUM 0 200f
VEN EN 0 pwl(0 0 4n 0 4.2n {vddd})
XR EN SUM CK VDDD 0 cco_ring
XF CK 0 VDDD 0 0 VDDD VDDD Q sky130_fd_sc_hd__dfrtp_1
.tran 50p 350n

.control
save v(ck) v(sum)

run
meas tran c1 when v(ck)=0.9 rise=1 td=100n
meas tran c2 when v(ck)=0.9 rise=9 td=100n
meas tran vs avg v(sum) from=100n to=350n
let f24_mhz = 8/(c2-c1)/1e6
echo "f24_mhz = $&f24_mhz"
echo "vsum24_v = $&vs"

alterparam iring=30u
reset
run
meas tran c1 when v(ck)=0.9 rise=1 td=100n
meas tran c2 when v(ck)=0.9 rise=9 td=100n
meas tran vs avg v(sum) from=100n to=350n
let f30_mhz = 8/(c2-c1)/1e6
echo "f30_mhz = $&f30_mhz"
echo "vsum30_v = $&vs"
set s_f30 = $&f30_mhz

alterparam iring=38u
reset
run
meas tran c1 when v(ck)=0.9 rise=1 td=100n
meas tran c2 when v(ck)=0.9 rise=9 td=100n
meas tran vs avg v(sum) from=100n to=350n
let f38_mhz = 8/(c2-c1)/1e6
echo "f38_mhz = $&f38_mhz"
echo "vsum38_v = $&vs"
set s_f38 = $&f38_mhz

alterparam iring=46u
reset
run
meas tran c1 when v(ck)=0.9 rise=1 td=100n
meas tran c2 when v(ck)=0.9 rise=9 td=100n
meas tran vs avg v(sum) from=100n to=350n
let f46_mhz = 8/(c2-c1)/1e6
echo "f46_mhz = $&f46_mhz"
echo "vsum46_v = $&vs"
set s_f46 = $&f46_mhz

alterparam iring=54u
reset
run
meas tran c1 when v(ck)=0.9 rise=1 td=100n
meas tran c2 when v(ck)=0.9 rise=9 td=100n
meas tran vs avg v(sum) from=100n to=350n
let f54_mhz = 8/(c2-c1)/1e6
echo "f54_mhz = $&f54_mhz"
echo "vsum54_v = $&vs"
set s_f54 = $&f54_mhz

alterparam iring=62u
reset
run
meas tran c1 when v(ck)=0.9 rise=1 td=100n
meas tran c2 when v(ck)=0.9 rise=9 td=100n
meas tran vs avg v(sum) from=100n to=350n
let f62_mhz = 8/(c2-c1)/1e6
echo "f62_mhz = $&f62_mhz"
echo "vsum62_v = $&vs"
set s_f62 = $&f62_mhz

let kv1_mhz_per_ua = ($s_f54 - $s_f38)/16
echo "kv1_mhz_per_ua = $&kv1_mhz_per_ua"
.endc
.end
