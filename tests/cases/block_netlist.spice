* cells for the block-figure tests: a cut-down pair as extracted, and the DAC
.subckt cco_pair EN UP_IN DN_IN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SUMP SUMN CKP CKN VBP VBPC VBN VBNC VDDA VDDD VSS
X0 SUMP TRIM4 tb4 VSS sky130_fd_pr__nfet_01v8 ad=1.9488 pd=14.02 as=1.9488 ps=14.02 w=6.72 l=0.15
X1 tb4 trimb4 SUMN VSS sky130_fd_pr__nfet_01v8 ad=1.9488 pd=14.02 as=1.9488 ps=14.02 w=6.72 l=0.15
X2 SUMP vbcc csp VDDA sky130_fd_pr__pfet_01v8_lvt ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=1
X3 csp vbcc SUMP VDDA sky130_fd_pr__pfet_01v8_lvt ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=1
X4 SUMN vbcc csn VDDA sky130_fd_pr__pfet_01v8_lvt
+ ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=1
X5 SUMN vbcc csn VDDA sky130_fd_pr__pfet_01v8_lvt ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=1
X6 csp vbcs VDDA VDDA sky130_fd_pr__pfet_01v8_lvt ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=8
X7 SUMP upb tca VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X8 tca upl SUMN VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X9 SUMP dnl tcb VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X10 tcb dnb SUMN VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X11 tca VBNC tsa VSS sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X12 SUMP SUMP xrp_h2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.54
X13 xrp_h2 xrp_enb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X14 xrp_n2 xrp_n1 SUMP SUMP sky130_fd_pr__pfet_01v8_lvt ad=4.176 pd=29.38 as=4.176 ps=29.38 w=14.4 l=0.54
X15 VSS xrn_n5 xrn_ra VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
C0 SUMP VSS 1.2f
C1 xrp_n1 xrp_n2 0.3f
.ends

* a second definition of the same name is never read
.subckt cco_pair EN SUMP SUMN
X0 SUMP vbcc csp SUMN sky130_fd_pr__pfet_01v8_lvt w=1 l=1
.ends cco_pair

.subckt dac_cell D DB SUMP SUMN VBN VBNC VSS
* 2 uA unit
XMS S VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC C VBNC S VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode
XMP SUMP D C VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN SUMN DB C VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWD D VSS 2f
.ends dac_cell

.subckt dac D0 D1 D2 D3 D4 D5 D6 D7 D8 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8 SUMP SUMN VBN VBNC VSS
XC8 D8 DB8 SUMP SUMN VBN VBNC VSS dac_cell
XC0 D0 DB0 SUMP SUMN VBN VBNC VSS dac_cell
XC1 D1 DB1 SUMP SUMN VBN VBNC VSS dac_cell
XC2 D2 DB2 SUMP SUMN VBN VBNC VSS dac_cell
XC3 D3 DB3 SUMP SUMN VBN VBNC VSS dac_cell
XC4 D4 DB4 SUMP SUMN VBN VBNC VSS dac_cell
XC5 D5 DB5 SUMP SUMN VBN VBNC VSS dac_cell
XC6 D6 DB6 SUMP SUMN VBN VBNC VSS dac_cell
XC7 D7 DB7 SUMP SUMN VBN VBNC VSS dac_cell
CWP SUMP VSS 5f
.ends dac

.subckt bias IREF VBP VBPC VBN VBNC VDDA VSS
XMNR0 NR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8
.ends bias
