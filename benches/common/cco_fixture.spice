* CCO-pair test fixture: bias, CCO pair, feedback DAC with kit-inverter drivers

.subckt cco_fixture VDDA VDDD VBENCH EN_SRC UP_SRC DN_SRC PA_SRC PB_SRC PC_SRC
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
* half the time and 8.33 cells switch a sample, as in the loop at tin = 0 (8.35). Each
* switching cell moves the pair's reading by about 11 ps, so a pattern that switches
* all nine every sample reads 5 ps high.
* Each cell is driven as the quantizer drives it, DB one inverter ahead of D. The
* other order moved the offset by 50 ps at tt and 150 ps at ss_cold.
xdx0 PA_SRC 0 0 VBENCH VBENCH x0 sky130_fd_sc_hd__inv_1
xdb0 x0 0 0 VBENCH VBENCH db0 sky130_fd_sc_hd__inv_1
xdd0 db0 0 0 VBENCH VBENCH d0 sky130_fd_sc_hd__inv_1
xdx1 PA_SRC 0 0 VBENCH VBENCH x1 sky130_fd_sc_hd__inv_1
xdb1 x1 0 0 VBENCH VBENCH db1 sky130_fd_sc_hd__inv_1
xdd1 db1 0 0 VBENCH VBENCH d1 sky130_fd_sc_hd__inv_1
xdx2 PA_SRC 0 0 VBENCH VBENCH x2 sky130_fd_sc_hd__inv_1
xdb2 x2 0 0 VBENCH VBENCH db2 sky130_fd_sc_hd__inv_1
xdd2 db2 0 0 VBENCH VBENCH d2 sky130_fd_sc_hd__inv_1
xdx3 PA_SRC 0 0 VBENCH VBENCH x3 sky130_fd_sc_hd__inv_1
xdb3 x3 0 0 VBENCH VBENCH db3 sky130_fd_sc_hd__inv_1
xdd3 db3 0 0 VBENCH VBENCH d3 sky130_fd_sc_hd__inv_1
xdx4 PB_SRC 0 0 VBENCH VBENCH x4 sky130_fd_sc_hd__inv_1
xdb4 x4 0 0 VBENCH VBENCH db4 sky130_fd_sc_hd__inv_1
xdd4 db4 0 0 VBENCH VBENCH d4 sky130_fd_sc_hd__inv_1
xdx5 PB_SRC 0 0 VBENCH VBENCH x5 sky130_fd_sc_hd__inv_1
xdb5 x5 0 0 VBENCH VBENCH db5 sky130_fd_sc_hd__inv_1
xdd5 db5 0 0 VBENCH VBENCH d5 sky130_fd_sc_hd__inv_1
xdx6 PB_SRC 0 0 VBENCH VBENCH x6 sky130_fd_sc_hd__inv_1
xdb6 x6 0 0 VBENCH VBENCH db6 sky130_fd_sc_hd__inv_1
xdd6 db6 0 0 VBENCH VBENCH d6 sky130_fd_sc_hd__inv_1
xdx7 PB_SRC 0 0 VBENCH VBENCH x7 sky130_fd_sc_hd__inv_1
xdb7 x7 0 0 VBENCH VBENCH db7 sky130_fd_sc_hd__inv_1
xdd7 db7 0 0 VBENCH VBENCH d7 sky130_fd_sc_hd__inv_1
xdx8 PC_SRC 0 0 VBENCH VBENCH x8 sky130_fd_sc_hd__inv_1
xdb8 x8 0 0 VBENCH VBENCH db8 sky130_fd_sc_hd__inv_1
xdd8 db8 0 0 VBENCH VBENCH d8 sky130_fd_sc_hd__inv_1
xdac d0 d1 d2 d3 d4 d5 d6 d7 d8 db0 db1 db2 db3 db4 db5 db6 db7 db8 sump sumn vbn vbnc 0 dac

* inner PFD clock inputs as load
xlp ckp VBENCH VBENCH 0 0 VBENCH VBENCH qp sky130_fd_sc_hd__dfrtp_1
xln ckn VBENCH VBENCH 0 0 VBENCH VBENCH qn sky130_fd_sc_hd__dfrtp_1

* wire estimates
cw_sump sump 0 15f
cw_sumn sumn 0 15f
.ends cco_fixture
