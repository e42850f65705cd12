* DAC drivers of the supply-step fixture, as the quantizer drives the DAC
* An inverter from each pattern source stands in for the cell's XOR; DB is one inverter
* after it and D one inverter after DB, all on VDDD, as in the quantizer.

.subckt dac_drive PA PB PC D0 D1 D2 D3 D4 D5 D6 D7 D8 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8
+ VDDD VSS

* cells 0-3 follow PA, 4-7 PB, 8 PC
XX0 PA VSS VSS VDDD VDDD X0 sky130_fd_sc_hd__inv_1
XDB0 X0 VSS VSS VDDD VDDD DB0 sky130_fd_sc_hd__inv_1
XD0 DB0 VSS VSS VDDD VDDD D0 sky130_fd_sc_hd__inv_1
XX1 PA VSS VSS VDDD VDDD X1 sky130_fd_sc_hd__inv_1
XDB1 X1 VSS VSS VDDD VDDD DB1 sky130_fd_sc_hd__inv_1
XD1 DB1 VSS VSS VDDD VDDD D1 sky130_fd_sc_hd__inv_1
XX2 PA VSS VSS VDDD VDDD X2 sky130_fd_sc_hd__inv_1
XDB2 X2 VSS VSS VDDD VDDD DB2 sky130_fd_sc_hd__inv_1
XD2 DB2 VSS VSS VDDD VDDD D2 sky130_fd_sc_hd__inv_1
XX3 PA VSS VSS VDDD VDDD X3 sky130_fd_sc_hd__inv_1
XDB3 X3 VSS VSS VDDD VDDD DB3 sky130_fd_sc_hd__inv_1
XD3 DB3 VSS VSS VDDD VDDD D3 sky130_fd_sc_hd__inv_1
XX4 PB VSS VSS VDDD VDDD X4 sky130_fd_sc_hd__inv_1
XDB4 X4 VSS VSS VDDD VDDD DB4 sky130_fd_sc_hd__inv_1
XD4 DB4 VSS VSS VDDD VDDD D4 sky130_fd_sc_hd__inv_1
XX5 PB VSS VSS VDDD VDDD X5 sky130_fd_sc_hd__inv_1
XDB5 X5 VSS VSS VDDD VDDD DB5 sky130_fd_sc_hd__inv_1
XD5 DB5 VSS VSS VDDD VDDD D5 sky130_fd_sc_hd__inv_1
XX6 PB VSS VSS VDDD VDDD X6 sky130_fd_sc_hd__inv_1
XDB6 X6 VSS VSS VDDD VDDD DB6 sky130_fd_sc_hd__inv_1
XD6 DB6 VSS VSS VDDD VDDD D6 sky130_fd_sc_hd__inv_1
XX7 PB VSS VSS VDDD VDDD X7 sky130_fd_sc_hd__inv_1
XDB7 X7 VSS VSS VDDD VDDD DB7 sky130_fd_sc_hd__inv_1
XD7 DB7 VSS VSS VDDD VDDD D7 sky130_fd_sc_hd__inv_1
XX8 PC VSS VSS VDDD VDDD X8 sky130_fd_sc_hd__inv_1
XDB8 X8 VSS VSS VDDD VDDD DB8 sky130_fd_sc_hd__inv_1
XD8 DB8 VSS VSS VDDD VDDD D8 sky130_fd_sc_hd__inv_1

* wire estimates, as in the quantizer
CW_X0 X0 VSS 1f
CW_X1 X1 VSS 1f
CW_X2 X2 VSS 1f
CW_X3 X3 VSS 1f
CW_X4 X4 VSS 1f
CW_X5 X5 VSS 1f
CW_X6 X6 VSS 1f
CW_X7 X7 VSS 1f
CW_X8 X8 VSS 1f
.ends dac_drive
