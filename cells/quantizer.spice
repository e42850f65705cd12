* Quantizer: two ranks of flops and XOR, with DAC drivers
.subckt quantizer CLK EN PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 D0 D1 D2 D3 D4 D5 D6 D7 D8 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8 VDDD VSS

* clock buffer, so CLK is one cell input
XCLK_BUF CLK VSS VSS VDDD VDDD CLK_LOCAL sky130_fd_sc_hd__clkbuf_4

* first rank, samples the ring
XSAMPLE0 CLK_LOCAL PH0 VSS VSS VDDD VDDD S0 sky130_fd_sc_hd__dfxtp_1
XSAMPLE1 CLK_LOCAL PH1 VSS VSS VDDD VDDD S1 sky130_fd_sc_hd__dfxtp_1
XSAMPLE2 CLK_LOCAL PH2 VSS VSS VDDD VDDD S2 sky130_fd_sc_hd__dfxtp_1
XSAMPLE3 CLK_LOCAL PH3 VSS VSS VDDD VDDD S3 sky130_fd_sc_hd__dfxtp_1
XSAMPLE4 CLK_LOCAL PH4 VSS VSS VDDD VDDD S4 sky130_fd_sc_hd__dfxtp_1
XSAMPLE5 CLK_LOCAL PH5 VSS VSS VDDD VDDD S5 sky130_fd_sc_hd__dfxtp_1
XSAMPLE6 CLK_LOCAL PH6 VSS VSS VDDD VDDD S6 sky130_fd_sc_hd__dfxtp_1
XSAMPLE7 CLK_LOCAL PH7 VSS VSS VDDD VDDD S7 sky130_fd_sc_hd__dfxtp_1
XSAMPLE8 CLK_LOCAL PH8 VSS VSS VDDD VDDD S8 sky130_fd_sc_hd__dfxtp_1

* preset release
* The preset is let go only while CLK is low. A dfrtp released while CLK is still high takes
* the value its master latch caught at that edge, which would spoil the first word after RUN.
XPRESET_LATCH EN CLK_LOCAL VSS VSS VDDD VDDD PRESET_B sky130_fd_sc_hd__dlxtn_1

* second rank, previous sample
* While PRESET_B is low it is preset to 010100101 (bit 0 first). The held ring word is
* 101010101, so D then holds five ones (bits 0 to 4) and the DAC stays balanced.
XHOLD0 CLK_LOCAL S0 PRESET_B VSS VSS VDDD VDDD H0 sky130_fd_sc_hd__dfrtp_1
XHOLD1 CLK_LOCAL S1 PRESET_B VSS VSS VDDD VDDD H1 sky130_fd_sc_hd__dfstp_1
XHOLD2 CLK_LOCAL S2 PRESET_B VSS VSS VDDD VDDD H2 sky130_fd_sc_hd__dfrtp_1
XHOLD3 CLK_LOCAL S3 PRESET_B VSS VSS VDDD VDDD H3 sky130_fd_sc_hd__dfstp_1
XHOLD4 CLK_LOCAL S4 PRESET_B VSS VSS VDDD VDDD H4 sky130_fd_sc_hd__dfrtp_1
XHOLD5 CLK_LOCAL S5 PRESET_B VSS VSS VDDD VDDD H5 sky130_fd_sc_hd__dfrtp_1
XHOLD6 CLK_LOCAL S6 PRESET_B VSS VSS VDDD VDDD H6 sky130_fd_sc_hd__dfstp_1
XHOLD7 CLK_LOCAL S7 PRESET_B VSS VSS VDDD VDDD H7 sky130_fd_sc_hd__dfrtp_1
XHOLD8 CLK_LOCAL S8 PRESET_B VSS VSS VDDD VDDD H8 sky130_fd_sc_hd__dfstp_1

* difference
XDIFF0 S0 H0 VSS VSS VDDD VDDD X0 sky130_fd_sc_hd__xor2_1
XDIFF1 S1 H1 VSS VSS VDDD VDDD X1 sky130_fd_sc_hd__xor2_1
XDIFF2 S2 H2 VSS VSS VDDD VDDD X2 sky130_fd_sc_hd__xor2_1
XDIFF3 S3 H3 VSS VSS VDDD VDDD X3 sky130_fd_sc_hd__xor2_1
XDIFF4 S4 H4 VSS VSS VDDD VDDD X4 sky130_fd_sc_hd__xor2_1
XDIFF5 S5 H5 VSS VSS VDDD VDDD X5 sky130_fd_sc_hd__xor2_1
XDIFF6 S6 H6 VSS VSS VDDD VDDD X6 sky130_fd_sc_hd__xor2_1
XDIFF7 S7 H7 VSS VSS VDDD VDDD X7 sky130_fd_sc_hd__xor2_1
XDIFF8 S8 H8 VSS VSS VDDD VDDD X8 sky130_fd_sc_hd__xor2_1

* DAC drivers, a strobed NOR latch a cell
* A cell's two switches must move as mirror images and never conduct together, or the
* cell joins SUMP and SUMN through its common node and the pair's offset follows VDDD.
* Each latch opens on STB_B once X and XB have settled, so both switches of every cell
* move on the one strobe edge, and the cross-coupled NORs break before they make.
XSTB_DELAY CLK_LOCAL VSS VSS VDDD VDDD STB_DELAYED sky130_fd_sc_hd__dlygate4sd3_1
XSTB_TRIM STB_DELAYED VSS VSS VDDD VDDD STB_LATE sky130_fd_sc_hd__clkdlybuf4s25_1
XSTB STB_LATE VSS VSS VDDD VDDD STB_B sky130_fd_sc_hd__clkinv_4
XXB0 X0 VSS VSS VDDD VDDD XB0 sky130_fd_sc_hd__inv_1
XSET0 XB0 STB_B VSS VSS VDDD VDDD SET0 sky130_fd_sc_hd__nor2_1
XRST0 X0 STB_B VSS VSS VDDD VDDD RST0 sky130_fd_sc_hd__nor2_1
XD0 RST0 DB0 VSS VSS VDDD VDDD D0 sky130_fd_sc_hd__nor2_1
XDB0 SET0 D0 VSS VSS VDDD VDDD DB0 sky130_fd_sc_hd__nor2_1
XXB1 X1 VSS VSS VDDD VDDD XB1 sky130_fd_sc_hd__inv_1
XSET1 XB1 STB_B VSS VSS VDDD VDDD SET1 sky130_fd_sc_hd__nor2_1
XRST1 X1 STB_B VSS VSS VDDD VDDD RST1 sky130_fd_sc_hd__nor2_1
XD1 RST1 DB1 VSS VSS VDDD VDDD D1 sky130_fd_sc_hd__nor2_1
XDB1 SET1 D1 VSS VSS VDDD VDDD DB1 sky130_fd_sc_hd__nor2_1
XXB2 X2 VSS VSS VDDD VDDD XB2 sky130_fd_sc_hd__inv_1
XSET2 XB2 STB_B VSS VSS VDDD VDDD SET2 sky130_fd_sc_hd__nor2_1
XRST2 X2 STB_B VSS VSS VDDD VDDD RST2 sky130_fd_sc_hd__nor2_1
XD2 RST2 DB2 VSS VSS VDDD VDDD D2 sky130_fd_sc_hd__nor2_1
XDB2 SET2 D2 VSS VSS VDDD VDDD DB2 sky130_fd_sc_hd__nor2_1
XXB3 X3 VSS VSS VDDD VDDD XB3 sky130_fd_sc_hd__inv_1
XSET3 XB3 STB_B VSS VSS VDDD VDDD SET3 sky130_fd_sc_hd__nor2_1
XRST3 X3 STB_B VSS VSS VDDD VDDD RST3 sky130_fd_sc_hd__nor2_1
XD3 RST3 DB3 VSS VSS VDDD VDDD D3 sky130_fd_sc_hd__nor2_1
XDB3 SET3 D3 VSS VSS VDDD VDDD DB3 sky130_fd_sc_hd__nor2_1
XXB4 X4 VSS VSS VDDD VDDD XB4 sky130_fd_sc_hd__inv_1
XSET4 XB4 STB_B VSS VSS VDDD VDDD SET4 sky130_fd_sc_hd__nor2_1
XRST4 X4 STB_B VSS VSS VDDD VDDD RST4 sky130_fd_sc_hd__nor2_1
XD4 RST4 DB4 VSS VSS VDDD VDDD D4 sky130_fd_sc_hd__nor2_1
XDB4 SET4 D4 VSS VSS VDDD VDDD DB4 sky130_fd_sc_hd__nor2_1
XXB5 X5 VSS VSS VDDD VDDD XB5 sky130_fd_sc_hd__inv_1
XSET5 XB5 STB_B VSS VSS VDDD VDDD SET5 sky130_fd_sc_hd__nor2_1
XRST5 X5 STB_B VSS VSS VDDD VDDD RST5 sky130_fd_sc_hd__nor2_1
XD5 RST5 DB5 VSS VSS VDDD VDDD D5 sky130_fd_sc_hd__nor2_1
XDB5 SET5 D5 VSS VSS VDDD VDDD DB5 sky130_fd_sc_hd__nor2_1
XXB6 X6 VSS VSS VDDD VDDD XB6 sky130_fd_sc_hd__inv_1
XSET6 XB6 STB_B VSS VSS VDDD VDDD SET6 sky130_fd_sc_hd__nor2_1
XRST6 X6 STB_B VSS VSS VDDD VDDD RST6 sky130_fd_sc_hd__nor2_1
XD6 RST6 DB6 VSS VSS VDDD VDDD D6 sky130_fd_sc_hd__nor2_1
XDB6 SET6 D6 VSS VSS VDDD VDDD DB6 sky130_fd_sc_hd__nor2_1
XXB7 X7 VSS VSS VDDD VDDD XB7 sky130_fd_sc_hd__inv_1
XSET7 XB7 STB_B VSS VSS VDDD VDDD SET7 sky130_fd_sc_hd__nor2_1
XRST7 X7 STB_B VSS VSS VDDD VDDD RST7 sky130_fd_sc_hd__nor2_1
XD7 RST7 DB7 VSS VSS VDDD VDDD D7 sky130_fd_sc_hd__nor2_1
XDB7 SET7 D7 VSS VSS VDDD VDDD DB7 sky130_fd_sc_hd__nor2_1
XXB8 X8 VSS VSS VDDD VDDD XB8 sky130_fd_sc_hd__inv_1
XSET8 XB8 STB_B VSS VSS VDDD VDDD SET8 sky130_fd_sc_hd__nor2_1
XRST8 X8 STB_B VSS VSS VDDD VDDD RST8 sky130_fd_sc_hd__nor2_1
XD8 RST8 DB8 VSS VSS VDDD VDDD D8 sky130_fd_sc_hd__nor2_1
XDB8 SET8 D8 VSS VSS VDDD VDDD DB8 sky130_fd_sc_hd__nor2_1

* wire estimates, about 0.1 fF/um of route
* The flops sit in three rows of three bit slices, so the clock and preset each run about 200 um.
CW_CLK CLK_LOCAL VSS 20f
CW_PRESET PRESET_B VSS 20f
CW_STB STB_B VSS 20f
CW_S0 S0 VSS 1f
CW_H0 H0 VSS 1f
CW_X0 X0 VSS 1f
CW_S1 S1 VSS 1f
CW_H1 H1 VSS 1f
CW_X1 X1 VSS 1f
CW_S2 S2 VSS 1f
CW_H2 H2 VSS 1f
CW_X2 X2 VSS 1f
CW_S3 S3 VSS 1f
CW_H3 H3 VSS 1f
CW_X3 X3 VSS 1f
CW_S4 S4 VSS 1f
CW_H4 H4 VSS 1f
CW_X4 X4 VSS 1f
CW_S5 S5 VSS 1f
CW_H5 H5 VSS 1f
CW_X5 X5 VSS 1f
CW_S6 S6 VSS 1f
CW_H6 H6 VSS 1f
CW_X6 X6 VSS 1f
CW_S7 S7 VSS 1f
CW_H7 H7 VSS 1f
CW_X7 X7 VSS 1f
CW_S8 S8 VSS 1f
CW_H8 H8 VSS 1f
CW_X8 X8 VSS 1f
.ends
