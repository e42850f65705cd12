* Tri-state phase-frequency detector with clear
.subckt pfd A B CLR UP DN VDDD VSS

* edge flops
XUP A VDDD RESET_B VSS VSS VDDD VDDD UP sky130_fd_sc_hd__dfrtp_1
XDN B VDDD RESET_B VSS VSS VDDD VDDD DN sky130_fd_sc_hd__dfrtp_1

* reset path
* The buffer and the flops' reset path keep both outputs high for a few hundred ps after the
* second edge, so short phase differences still open the steering switches (no dead zone).
XBOTH UP DN VSS VSS VDDD VDDD BOTH sky130_fd_sc_hd__and2_1
XDELAY BOTH VSS VSS VDDD VDDD BOTH_LATE sky130_fd_sc_hd__buf_1
XRESET BOTH_LATE CLR VSS VSS VDDD VDDD RESET_B sky130_fd_sc_hd__nor2_1

* wire estimates
CW_RESET RESET_B VSS 2f
CW_BOTH BOTH VSS 1f
CW_BOTH_LATE BOTH_LATE VSS 1f
.ends
