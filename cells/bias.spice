* bias: cascoded mirror tree from IREF
.subckt bias IREF VBP VBPC VBN VBNC VDDA VSS

* pin isolation
* Held on by VDDA, so IREF and VBN are one node at DC while the pin remains its own net.
XMPIN VBN VDDA IREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS reference, five 2 uA units as a low-voltage cascode
* Every NMOS unit of the macro is w = 4, l = 8. Its area holds the half-tails to 0.3% sigma.
XMNR0 NR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR1 NR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR2 NR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR3 NR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR4 NR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNC0 VBN VBNC NR VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC1 VBN VBNC NR VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC2 VBN VBNC NR VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC3 VBN VBNC NR VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC4 VBN VBNC NR VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS reference
* Its sink has no cascode, so the tree starts from VBN alone and needs no start-up circuit.
XMNP VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC VBP VBPC PR VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR PR VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS cascode gate
XMNPC VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* quarter-width diode puts VBPC about 2 Vov below the unit gate
XMPCD VBPC VBPC VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS cascode gate
XMPNC VBNC VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* narrow diode puts VBNC about 2 Vov above VBN
XMNCD VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends bias
