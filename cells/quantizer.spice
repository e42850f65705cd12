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

* DAC drivers
XDB0 X0 VSS VSS VDDD VDDD DB0 sky130_fd_sc_hd__inv_1
XD0 DB0 VSS VSS VDDD VDDD D0 sky130_fd_sc_hd__inv_1
XDB1 X1 VSS VSS VDDD VDDD DB1 sky130_fd_sc_hd__inv_1
XD1 DB1 VSS VSS VDDD VDDD D1 sky130_fd_sc_hd__inv_1
XDB2 X2 VSS VSS VDDD VDDD DB2 sky130_fd_sc_hd__inv_1
XD2 DB2 VSS VSS VDDD VDDD D2 sky130_fd_sc_hd__inv_1
XDB3 X3 VSS VSS VDDD VDDD DB3 sky130_fd_sc_hd__inv_1
XD3 DB3 VSS VSS VDDD VDDD D3 sky130_fd_sc_hd__inv_1
XDB4 X4 VSS VSS VDDD VDDD DB4 sky130_fd_sc_hd__inv_1
XD4 DB4 VSS VSS VDDD VDDD D4 sky130_fd_sc_hd__inv_1
XDB5 X5 VSS VSS VDDD VDDD DB5 sky130_fd_sc_hd__inv_1
XD5 DB5 VSS VSS VDDD VDDD D5 sky130_fd_sc_hd__inv_1
XDB6 X6 VSS VSS VDDD VDDD DB6 sky130_fd_sc_hd__inv_1
XD6 DB6 VSS VSS VDDD VDDD D6 sky130_fd_sc_hd__inv_1
XDB7 X7 VSS VSS VDDD VDDD DB7 sky130_fd_sc_hd__inv_1
XD7 DB7 VSS VSS VDDD VDDD D7 sky130_fd_sc_hd__inv_1
XDB8 X8 VSS VSS VDDD VDDD DB8 sky130_fd_sc_hd__inv_1
XD8 DB8 VSS VSS VDDD VDDD D8 sky130_fd_sc_hd__inv_1

* wire estimates, about 0.1 fF/um of route
* The flops sit in three rows of three bit slices, so the clock and preset each run about 200 um.
CW_CLK CLK_LOCAL VSS 20f
CW_PRESET PRESET_B VSS 20f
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
