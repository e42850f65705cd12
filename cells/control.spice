* Enable retiming, input-PFD clear and slip detection
.subckt control CLK EN UP2 DN2 CKP CKN RUN CLR_IN CLR2 OVL VDDD VSS

* enable synchroniser, second flop is RUN
XSYNC CLK EN VSS VSS VDDD VDDD EN_META sky130_fd_sc_hd__dfxtp_1
XRUN_NEXT SLIP EN_META VSS VSS VDDD VDDD RUN_NEXT sky130_fd_sc_hd__and2b_1
XRUN CLK RUN_NEXT VSS VSS VDDD VDDD RUN sky130_fd_sc_hd__dfxtp_1
XCLR2 RUN VSS VSS VDDD VDDD CLR2 sky130_fd_sc_hd__inv_1

* slip detector
* UP2 still high at the next CKP edge (or DN2 at CKN) is a slip. The flag holds itself through
* the D-input OR until RUN falls at the next CLK edge and clears it.
XHOLD_UP UP2 SLIP VSS VSS VDDD VDDD SLIP_UP_D sky130_fd_sc_hd__or2_1
XHOLD_DN DN2 SLIP VSS VSS VDDD VDDD SLIP_DN_D sky130_fd_sc_hd__or2_1
XSLIP_UP CKP SLIP_UP_D RUN VSS VSS VDDD VDDD SLIP_UP sky130_fd_sc_hd__dfrtp_1
XSLIP_DN CKN SLIP_DN_D RUN VSS VSS VDDD VDDD SLIP_DN sky130_fd_sc_hd__dfrtp_1
XSLIP SLIP_UP SLIP_DN VSS VSS VDDD VDDD SLIP sky130_fd_sc_hd__or2_1

* overload register
XOVL CLK SLIP VSS VSS VDDD VDDD OVL sky130_fd_sc_hd__dfxtp_1

* input-PFD clear, a pulse at every rising CLK edge and held while RUN is low
XCLK_DELAY CLK VSS VSS VDDD VDDD CLK_DELAYED sky130_fd_sc_hd__dlygate4sd3_1
XCLK_TRIM CLK_DELAYED VSS VSS VDDD VDDD CLK_LATE sky130_fd_sc_hd__clkdlybuf4s25_1
XCLK_LATE_B CLK_LATE VSS VSS VDDD VDDD CLK_LATE_B sky130_fd_sc_hd__inv_1
XCLR_IN CLK CLK_LATE_B CLR2 VSS VSS VDDD VDDD CLR_IN sky130_fd_sc_hd__a21o_1

* wire estimates, a block of two rows about 35 um long
CW_CLK CLK VSS 4f
CW_SLIP SLIP VSS 3f
CW_EN_META EN_META VSS 1f
CW_RUN_NEXT RUN_NEXT VSS 1f
CW_SLIP_UP_D SLIP_UP_D VSS 1f
CW_SLIP_DN_D SLIP_DN_D VSS 1f
CW_SLIP_UP SLIP_UP VSS 1f
CW_SLIP_DN SLIP_DN VSS 1f
CW_CLK_DELAYED CLK_DELAYED VSS 1f
CW_CLK_LATE CLK_LATE VSS 1f
CW_CLK_LATE_B CLK_LATE_B VSS 1f
.ends
