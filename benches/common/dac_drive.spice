* DAC drivers of a CCO-pair fixture, as the quantizer drives the DAC
* An inverter from each pattern source stands in for the cell's XOR. The strobe and the
* latches are the quantizer's own, from the clock pin CLK.

.subckt dac_drive CLK PA PB PC D0 D1 D2 D3 D4 D5 D6 D7 D8 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8
+ VDDD VSS

* strobe
XCLK_BUF CLK VSS VSS VDDD VDDD CLK_LOCAL sky130_fd_sc_hd__clkbuf_4
XSTB_DELAY CLK_LOCAL VSS VSS VDDD VDDD STB_DELAYED sky130_fd_sc_hd__dlygate4sd3_1
XSTB_TRIM STB_DELAYED VSS VSS VDDD VDDD STB_LATE sky130_fd_sc_hd__clkdlybuf4s25_1
XSTB STB_LATE VSS VSS VDDD VDDD STB_B sky130_fd_sc_hd__clkinv_4

* cells 0-3 follow PA, 4-7 PB, 8 PC
XX0 PA VSS VSS VDDD VDDD X0 sky130_fd_sc_hd__inv_1
XXB0 X0 VSS VSS VDDD VDDD XB0 sky130_fd_sc_hd__inv_1
XSET0 XB0 STB_B VSS VSS VDDD VDDD SET0 sky130_fd_sc_hd__nor2_1
XRST0 X0 STB_B VSS VSS VDDD VDDD RST0 sky130_fd_sc_hd__nor2_1
XD0 RST0 DB0 VSS VSS VDDD VDDD D0 sky130_fd_sc_hd__nor2_1
XDB0 SET0 D0 VSS VSS VDDD VDDD DB0 sky130_fd_sc_hd__nor2_1
XX1 PA VSS VSS VDDD VDDD X1 sky130_fd_sc_hd__inv_1
XXB1 X1 VSS VSS VDDD VDDD XB1 sky130_fd_sc_hd__inv_1
XSET1 XB1 STB_B VSS VSS VDDD VDDD SET1 sky130_fd_sc_hd__nor2_1
XRST1 X1 STB_B VSS VSS VDDD VDDD RST1 sky130_fd_sc_hd__nor2_1
XD1 RST1 DB1 VSS VSS VDDD VDDD D1 sky130_fd_sc_hd__nor2_1
XDB1 SET1 D1 VSS VSS VDDD VDDD DB1 sky130_fd_sc_hd__nor2_1
XX2 PA VSS VSS VDDD VDDD X2 sky130_fd_sc_hd__inv_1
XXB2 X2 VSS VSS VDDD VDDD XB2 sky130_fd_sc_hd__inv_1
XSET2 XB2 STB_B VSS VSS VDDD VDDD SET2 sky130_fd_sc_hd__nor2_1
XRST2 X2 STB_B VSS VSS VDDD VDDD RST2 sky130_fd_sc_hd__nor2_1
XD2 RST2 DB2 VSS VSS VDDD VDDD D2 sky130_fd_sc_hd__nor2_1
XDB2 SET2 D2 VSS VSS VDDD VDDD DB2 sky130_fd_sc_hd__nor2_1
XX3 PA VSS VSS VDDD VDDD X3 sky130_fd_sc_hd__inv_1
XXB3 X3 VSS VSS VDDD VDDD XB3 sky130_fd_sc_hd__inv_1
XSET3 XB3 STB_B VSS VSS VDDD VDDD SET3 sky130_fd_sc_hd__nor2_1
XRST3 X3 STB_B VSS VSS VDDD VDDD RST3 sky130_fd_sc_hd__nor2_1
XD3 RST3 DB3 VSS VSS VDDD VDDD D3 sky130_fd_sc_hd__nor2_1
XDB3 SET3 D3 VSS VSS VDDD VDDD DB3 sky130_fd_sc_hd__nor2_1
XX4 PB VSS VSS VDDD VDDD X4 sky130_fd_sc_hd__inv_1
XXB4 X4 VSS VSS VDDD VDDD XB4 sky130_fd_sc_hd__inv_1
XSET4 XB4 STB_B VSS VSS VDDD VDDD SET4 sky130_fd_sc_hd__nor2_1
XRST4 X4 STB_B VSS VSS VDDD VDDD RST4 sky130_fd_sc_hd__nor2_1
XD4 RST4 DB4 VSS VSS VDDD VDDD D4 sky130_fd_sc_hd__nor2_1
XDB4 SET4 D4 VSS VSS VDDD VDDD DB4 sky130_fd_sc_hd__nor2_1
XX5 PB VSS VSS VDDD VDDD X5 sky130_fd_sc_hd__inv_1
XXB5 X5 VSS VSS VDDD VDDD XB5 sky130_fd_sc_hd__inv_1
XSET5 XB5 STB_B VSS VSS VDDD VDDD SET5 sky130_fd_sc_hd__nor2_1
XRST5 X5 STB_B VSS VSS VDDD VDDD RST5 sky130_fd_sc_hd__nor2_1
XD5 RST5 DB5 VSS VSS VDDD VDDD D5 sky130_fd_sc_hd__nor2_1
XDB5 SET5 D5 VSS VSS VDDD VDDD DB5 sky130_fd_sc_hd__nor2_1
XX6 PB VSS VSS VDDD VDDD X6 sky130_fd_sc_hd__inv_1
XXB6 X6 VSS VSS VDDD VDDD XB6 sky130_fd_sc_hd__inv_1
XSET6 XB6 STB_B VSS VSS VDDD VDDD SET6 sky130_fd_sc_hd__nor2_1
XRST6 X6 STB_B VSS VSS VDDD VDDD RST6 sky130_fd_sc_hd__nor2_1
XD6 RST6 DB6 VSS VSS VDDD VDDD D6 sky130_fd_sc_hd__nor2_1
XDB6 SET6 D6 VSS VSS VDDD VDDD DB6 sky130_fd_sc_hd__nor2_1
XX7 PB VSS VSS VDDD VDDD X7 sky130_fd_sc_hd__inv_1
XXB7 X7 VSS VSS VDDD VDDD XB7 sky130_fd_sc_hd__inv_1
XSET7 XB7 STB_B VSS VSS VDDD VDDD SET7 sky130_fd_sc_hd__nor2_1
XRST7 X7 STB_B VSS VSS VDDD VDDD RST7 sky130_fd_sc_hd__nor2_1
XD7 RST7 DB7 VSS VSS VDDD VDDD D7 sky130_fd_sc_hd__nor2_1
XDB7 SET7 D7 VSS VSS VDDD VDDD DB7 sky130_fd_sc_hd__nor2_1
XX8 PC VSS VSS VDDD VDDD X8 sky130_fd_sc_hd__inv_1
XXB8 X8 VSS VSS VDDD VDDD XB8 sky130_fd_sc_hd__inv_1
XSET8 XB8 STB_B VSS VSS VDDD VDDD SET8 sky130_fd_sc_hd__nor2_1
XRST8 X8 STB_B VSS VSS VDDD VDDD RST8 sky130_fd_sc_hd__nor2_1
XD8 RST8 DB8 VSS VSS VDDD VDDD D8 sky130_fd_sc_hd__nor2_1
XDB8 SET8 D8 VSS VSS VDDD VDDD DB8 sky130_fd_sc_hd__nor2_1

* wire estimates, as in the quantizer
CW_CLK CLK_LOCAL VSS 20f
CW_STB STB_B VSS 20f
.ends dac_drive
