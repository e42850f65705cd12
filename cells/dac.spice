* dac: feedback DAC, nine NMOS cascode steering cells

.subckt dac_cell D DB SUMP SUMN VBN VBNC VSS
* 2 uA unit, same device as the bias unit
XMS S VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC C VBNC S VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* steering switches, small gates for the kit drivers
XMP SUMP D C VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN SUMN DB C VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates, quantizer to cell
CWD D VSS 2f
CWDB DB VSS 2f
.ends dac_cell

.subckt dac D0 D1 D2 D3 D4 D5 D6 D7 D8 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8 SUMP SUMN VBN VBNC VSS
XC0 D0 DB0 SUMP SUMN VBN VBNC VSS dac_cell
XC1 D1 DB1 SUMP SUMN VBN VBNC VSS dac_cell
XC2 D2 DB2 SUMP SUMN VBN VBNC VSS dac_cell
XC3 D3 DB3 SUMP SUMN VBN VBNC VSS dac_cell
XC4 D4 DB4 SUMP SUMN VBN VBNC VSS dac_cell
XC5 D5 DB5 SUMP SUMN VBN VBNC VSS dac_cell
XC6 D6 DB6 SUMP SUMN VBN VBNC VSS dac_cell
XC7 D7 DB7 SUMP SUMN VBN VBNC VSS dac_cell
XC8 D8 DB8 SUMP SUMN VBN VBNC VSS dac_cell

* wire estimates, summing nodes across the array
CWP SUMP VSS 5f
CWN SUMN VSS 5f
.ends dac
