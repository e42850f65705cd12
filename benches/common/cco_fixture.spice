* CCO-pair test fixture: bias, CCO pair, feedback DAC with the quantizer's drivers
.include dac_drive.spice

.subckt cco_fixture VDDA VDDD VBENCH CLK_SRC EN_SRC UP_SRC DN_SRC PA_SRC PB_SRC PC_SRC
+ TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4

* control drivers, sources arrive inverted
xden EN_SRC 0 0 VBENCH VBENCH en sky130_fd_sc_hd__inv_1
xdup UP_SRC 0 0 VBENCH VBENCH up_in sky130_fd_sc_hd__inv_1
xddn DN_SRC 0 0 VBENCH VBENCH dn_in sky130_fd_sc_hd__inv_1
xdt0 TRIMB0 0 0 VBENCH VBENCH trim0 sky130_fd_sc_hd__inv_1
xdt1 TRIMB1 0 0 VBENCH VBENCH trim1 sky130_fd_sc_hd__inv_1
xdt2 TRIMB2 0 0 VBENCH VBENCH trim2 sky130_fd_sc_hd__inv_1
xdt3 TRIMB3 0 0 VBENCH VBENCH trim3 sky130_fd_sc_hd__inv_1
xdt4 TRIMB4 0 0 VBENCH VBENCH trim4 sky130_fd_sc_hd__inv_1

* reference current, exactly 10 uA at the pin's operating point
* The 1 Mohm source impedance reaches VDDA through a capacitor that holds its DC
* current at zero, so a VDDA step still moves the reference.
iref VDDA iref 10u
riref VDDA irefr 1meg
ciref irefr iref 1u
xbias iref vbp vbpc vbn vbnc VDDA 0 bias

xcco en up_in dn_in trim0 trim1 trim2 trim3 trim4 sump sumn ckp ckn
+ vbp vbpc vbn vbnc VDDA VDDD 0 cco_pair

* mid-code DAC pattern: cells 0-3 follow PA, cells 4-7 PB, cell 8 PC
* Over six samples cells 0-7 alternate and cell 8 is on for three, so every cell is on
* half the time and 8.33 cells switch a sample, as in the loop at tin = 0 (8.35).
* The cells are driven through the quantizer's own strobe and latches, on VDDD.
xdclk CLK_SRC 0 0 VBENCH VBENCH clk sky130_fd_sc_hd__inv_1
xdrive clk PA_SRC PB_SRC PC_SRC d0 d1 d2 d3 d4 d5 d6 d7 d8 db0 db1 db2 db3 db4 db5 db6 db7 db8
+ VDDD 0 dac_drive
xdac d0 d1 d2 d3 d4 d5 d6 d7 d8 db0 db1 db2 db3 db4 db5 db6 db7 db8 sump sumn vbn vbnc 0 dac

* inner PFD clock inputs as load
xlp ckp VBENCH VBENCH 0 0 VBENCH VBENCH qp sky130_fd_sc_hd__dfrtp_1
xln ckn VBENCH VBENCH 0 0 VBENCH VBENCH qn sky130_fd_sc_hd__dfrtp_1

* wire estimates
cw_sump sump 0 15f
cw_sumn sumn 0 15f
.ends cco_fixture
