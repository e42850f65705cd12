* Supply-step fixture: bias, CCO pair and feedback DAC, supplied as the top level supplies them
.include dac_drive.spice

.subckt step_fixture VDDA VDDD VBENCH EN_SRC START_SRC STOP_SRC PA_SRC PB_SRC
+ TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4

* bench drivers on a rail that stays still, sources arrive inverted
xdstart START_SRC 0 0 VBENCH VBENCH start sky130_fd_sc_hd__inv_1
xdstop STOP_SRC 0 0 VBENCH VBENCH stop sky130_fd_sc_hd__inv_1
xdt0 TRIMB0 0 0 VBENCH VBENCH trim0 sky130_fd_sc_hd__inv_1
xdt1 TRIMB1 0 0 VBENCH VBENCH trim1 sky130_fd_sc_hd__inv_1
xdt2 TRIMB2 0 0 VBENCH VBENCH trim2 sky130_fd_sc_hd__inv_1
xdt3 TRIMB3 0 0 VBENCH VBENCH trim3 sky130_fd_sc_hd__inv_1
xdt4 TRIMB4 0 0 VBENCH VBENCH trim4 sky130_fd_sc_hd__inv_1

* enable at the VDDD level, as RUN reaches the pair from the control block
xden EN_SRC 0 0 VDDD VDDD en sky130_fd_sc_hd__inv_1

* reference current, exactly 10 uA at the pin's operating point
iref VDDA iref 10u
riref VDDA irefr 1meg
ciref irefr iref 1u
xbias iref vbp vbpc vbn vbnc VDDA 0 bias

* input PFD on VDDD
* START and STOP pair up in every sample, so the clear that the control block gives at
* each CLK edge changes nothing here and CLR is held low.
xpfdin start stop 0 up_in dn_in VDDD 0 pfd

xcco en up_in dn_in trim0 trim1 trim2 trim3 trim4 sump sumn ckp ckn
+ vbp vbpc vbn vbnc VDDA VDDD 0 cco_pair

* mid-code DAC pattern through the quantizer's drivers on VDDD
* Cells 0-3 and 8 follow PA and cells 4-7 PB, so all nine switch every sample and the
* pattern repeats every two samples.
xdrive PA_SRC PB_SRC PA_SRC d0 d1 d2 d3 d4 d5 d6 d7 d8 db0 db1 db2 db3 db4 db5 db6 db7 db8
+ VDDD 0 dac_drive
xdac d0 d1 d2 d3 d4 d5 d6 d7 d8 db0 db1 db2 db3 db4 db5 db6 db7 db8 sump sumn vbn vbnc 0 dac

* inner PFD clock inputs as load, on VDDD
xlp ckp VDDD VDDD 0 0 VDDD VDDD qp sky130_fd_sc_hd__dfrtp_1
xln ckn VDDD VDDD 0 0 VDDD VDDD qn sky130_fd_sc_hd__dfrtp_1

* wire estimates, as in the top level
cw_sump sump 0 15f
cw_sumn sumn 0 15f
cw_upin up_in 0 8f
cw_dnin dn_in 0 8f
cw_ckp ckp 0 8f
cw_ckn ckn 0 8f
.ends step_fixture
