SRO pulse bench: frequency against the CKP-CKN phase through the inner PFD

* supplies
VA VDDA 0 {vdd}
VD VDDD 0 {vddd}
* the SRO's own supplies, for its current
VSA VDDA_SRO 0 {vdd}
VSD VDDD_SRO 0 {vddd}

* bias leg, stands in for cells/bias.spice
IBP VBP 0 2u
XBPS BPS VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBPC VBP VBPC BPS VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
IBPC VBPC 0 2u
XBPD VBPC VBPC VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
IBN VDDA VBN 2u
XBNS BNS VBN 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBNC VBN VBNC BNS 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
IBNC VDDA VBNC 2u
XBND VBNC VBNC 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CCO stand-ins at 65 MHz
* phi is CKP's lead over CKN in CCO cycles; clocks = 0 stops both, so the PFD idles and the SRO
* runs at its held centre.
.param phi=0
.param clocks=1
.param tcco={1/65e6}
.param tdp={5n + max(0, -phi)*tcco}
.param tdn={5n + max(0, phi)*tcco}
VCKPS CKPS 0 pulse(0 {vddd*clocks} {tdp} 0.2n 0.2n {tcco/2 - 0.2n} {tcco})
VCKNS CKNS 0 pulse(0 {vddd*clocks} {tdn} 0.2n 0.2n {tcco/2 - 0.2n} {tcco})
XICKP CKPS 0 0 VDDD VDDD CKP sky130_fd_sc_hd__inv_1
XICKN CKNS 0 0 VDDD VDDD CKN sky130_fd_sc_hd__inv_1
CWCKP CKP 0 8f
CWCKN CKN 0 8f

* CLR high for the first 10 ns puts both PFD flops in a known state, EN at 20 ns
VCLRS CLRS 0 pwl(0 0 10n 0 10.2n {vddd})
VENS ENS 0 pwl(0 {vddd} 20n {vddd} 20.2n 0)
XICLR CLRS 0 0 VDDD VDDD CLR sky130_fd_sc_hd__inv_1
XIEN ENS 0 0 VDDD VDDD EN sky130_fd_sc_hd__inv_1

XPFD CKP CKN CLR UP DN VDDD 0 pfd

* slip-detector inputs and wire, as in the converter
XLUP UP 0 0 0 VDDD VDDD LUP sky130_fd_sc_hd__or2_1
XLDN DN 0 0 0 VDDD VDDD LDN sky130_fd_sc_hd__or2_1
CWUP UP 0 8f
CWDN DN 0 8f

XSRO EN UP DN PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 VBP VBPC VBN VBNC VDDA_SRO VDDD_SRO 0 sro

* quantizer first-rank loads, clock parked
XL0 0 PH0 VDDD 0 0 VDDD VDDD Q0 sky130_fd_sc_hd__dfrtp_1
XL1 0 PH1 VDDD 0 0 VDDD VDDD Q1 sky130_fd_sc_hd__dfrtp_1
XL2 0 PH2 VDDD 0 0 VDDD VDDD Q2 sky130_fd_sc_hd__dfrtp_1
XL3 0 PH3 VDDD 0 0 VDDD VDDD Q3 sky130_fd_sc_hd__dfrtp_1
XL4 0 PH4 VDDD 0 0 VDDD VDDD Q4 sky130_fd_sc_hd__dfrtp_1
XL5 0 PH5 VDDD 0 0 VDDD VDDD Q5 sky130_fd_sc_hd__dfrtp_1
XL6 0 PH6 VDDD 0 0 VDDD VDDD Q6 sky130_fd_sc_hd__dfrtp_1
XL7 0 PH7 VDDD 0 0 VDDD VDDD Q7 sky130_fd_sc_hd__dfrtp_1
XL8 0 PH8 VDDD 0 0 VDDD VDDD Q8 sky130_fd_sc_hd__dfrtp_1
CW0 PH0 0 3f
CW1 PH1 0 3f
CW2 PH2 0 3f
CW3 PH3 0 3f
CW4 PH4 0 3f
CW5 PH5 0 3f
CW6 PH6 0 3f
CW7 PH7 0 3f
CW8 PH8 0 3f

.tran 0.1n 420n

.control
save v(vddd) v(ckp) v(up) v(dn) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(xsro.top) i(vsa) i(vsd)

* phase points, then the held centre
set labels = ( z p05 m05 p10 m10 p20 m20 p40 m40 held )
set phases = ( 0 0.05 -0.05 0.1 -0.1 0.2 -0.2 0.4 -0.4 0 )
set clocking = ( 1 1 1 1 1 1 1 1 1 0 )
set n = 1

foreach label $labels
  alterparam phi = $phases[$n]
  alterparam clocks = $clocking[$n]
  reset
  run

  * The window is 16 CCO cycles, so both ends fall at the same point of the PFD pattern and the
  * SRO's ripple inside a cycle cancels.
  let half = v(vddd)[0]/2
  let ta = 100n
  let tb = ta + 16/65e6

  * mean period from the PH0 rising edges in the window
  meas tran x_first when v(ph0)=$&half rise=1 td=$&ta
  let x_last = x_first
  let k = 2
  dowhile k < 60
    meas tran x_edge when v(ph0)=$&half rise=$&k td=$&ta
    if x_edge > tb
      break
    end
    let x_last = x_edge
    let k = k + 1
  end
  let period = (x_last - x_first)/(k - 2)

  * Cycles in the window from each of the 18 transition trains, interpolated on its own edges
  * at both ends and averaged, so the uneven stage delays cancel.
  * The edges are counted from 5 ns before each end, skipping the first, because ngspice can
  * misplace a crossing that falls right at td.
  let cycles = 0
  let tsa = ta - 5n
  let tsb = tb - 5n
  foreach node ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8
    foreach edge rise fall
      meas tran x_a1 when v($node)=$&half $edge=2 td=$&tsa
      meas tran x_a2 when v($node)=$&half $edge=3 td=$&tsa
      meas tran x_b1 when v($node)=$&half $edge=2 td=$&tsb
      meas tran x_b2 when v($node)=$&half $edge=3 td=$&tsb
      let whole = floor((x_b1 - x_a1)/period + 0.5)
      let cycles = cycles + whole + (x_a1 - ta)/(x_a2 - x_a1) - (x_b1 - tb)/(x_b2 - x_b1)
    end
  end
  let f_mhz = cycles/18/(tb - ta)/1e6

  meas tran x_ia avg i(vsa) from=$&ta to=$&tb
  meas tran x_id avg i(vsd) from=$&ta to=$&tb
  meas tran x_top avg v(xsro.top) from=$&ta to=$&tb
  meas tran x_up avg v(up) from=$&ta to=$&tb
  meas tran x_dn avg v(dn) from=$&ta to=$&tb
  let ia_ua = -x_ia*1e6
  let id_ua = -x_id*1e6
  let duty = (x_up - x_dn)/v(vddd)[0]
  echo "f_{$label}_mhz = $&f_mhz"
  echo "duty_{$label} = $&duty"
  echo "i_vdda_{$label}_ua = $&ia_ua"
  echo "i_vddd_{$label}_ua = $&id_ua"
  echo "v_top_{$label} = $&x_top"
  set f_$label = "$&f_mhz"

  if $n = 1
    meas tran x_reset trig v(up) val=$&half rise=1 td=$&ta targ v(up) val=$&half fall=1 td=$&ta
    let reset_ps = x_reset*1e12
    echo "pfd_reset_ps = $&reset_ps"
  end

  let n = $n + 1
  set n = "$&n"
end

* gain per unit of UP2 duty, small-signal at zero and large-signal, each side
let df2_small_mhz = ($f_p05 - $f_m05)/0.1
let df2_up_small_mhz = ($f_p05 - $f_z)/0.05
let df2_dn_small_mhz = ($f_z - $f_m05)/0.05
let df2_large_mhz = ($f_p40 - $f_m40)/0.8
let df2_up_large_mhz = ($f_p40 - $f_z)/0.4
let df2_dn_large_mhz = ($f_z - $f_m40)/0.4
let updn_small_pct = 100*(df2_up_small_mhz - df2_dn_small_mhz)/df2_small_mhz
let updn_large_pct = 100*(df2_up_large_mhz - df2_dn_large_mhz)/df2_large_mhz
let offset_mhz = $f_z - $f_held
let offset_duty = offset_mhz/df2_small_mhz
echo "df2_small_mhz = $&df2_small_mhz"
echo "df2_up_small_mhz = $&df2_up_small_mhz"
echo "df2_dn_small_mhz = $&df2_dn_small_mhz"
echo "df2_large_mhz = $&df2_large_mhz"
echo "df2_up_large_mhz = $&df2_up_large_mhz"
echo "df2_dn_large_mhz = $&df2_dn_large_mhz"
echo "updn_small_pct = $&updn_small_pct"
echo "updn_large_pct = $&updn_large_pct"
echo "offset_mhz = $&offset_mhz"
echo "offset_duty = $&offset_duty"
.endc
.end
