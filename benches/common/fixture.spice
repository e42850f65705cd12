* Converter test fixture: kit-inverter drivers, reference current, output loads

.subckt fixture VDDA VDDD VBENCH CLK_SRC EN_SRC START_SRC STOP_SRC
+ TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 D0 D1 D2 D3 D4 D5 D6 D7 D8 OVL params: iref_pin=10u

* input drivers, sources arrive inverted
rclk CLK_SRC clk_g 50
ren EN_SRC en_g 50
rstart START_SRC start_g 50
rstop STOP_SRC stop_g 50
xdclk clk_g 0 0 VBENCH VBENCH clk sky130_fd_sc_hd__inv_1
xden en_g 0 0 VBENCH VBENCH en sky130_fd_sc_hd__inv_1
xdstart start_g 0 0 VBENCH VBENCH start sky130_fd_sc_hd__inv_1
xdstop stop_g 0 0 VBENCH VBENCH stop sky130_fd_sc_hd__inv_1

* static trim code, sources arrive inverted
xdt0 TRIMB0 0 0 VBENCH VBENCH trim0 sky130_fd_sc_hd__inv_1
xdt1 TRIMB1 0 0 VBENCH VBENCH trim1 sky130_fd_sc_hd__inv_1
xdt2 TRIMB2 0 0 VBENCH VBENCH trim2 sky130_fd_sc_hd__inv_1
xdt3 TRIMB3 0 0 VBENCH VBENCH trim3 sky130_fd_sc_hd__inv_1
xdt4 TRIMB4 0 0 VBENCH VBENCH trim4 sky130_fd_sc_hd__inv_1

* reference current, exactly iref_pin (10 uA unless the call sets it) at the pin's
* operating point. The 1 Mohm source impedance reaches VDDA through a capacitor that
* holds its DC current at zero, so a VDDA step still moves the reference.
iref VDDA iref {iref_pin}
riref VDDA irefr 1meg
ciref irefr iref 1u

xtdc VDDA VDDD 0 iref en clk start stop trim0 trim1 trim2 trim3 trim4
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 OVL tdc

* output loads, one kit-inverter input each (2.3 fF, above a flop D pin at 2.0 fF)
xl0 D0 0 0 VBENCH VBENCH q0 sky130_fd_sc_hd__inv_1
xl1 D1 0 0 VBENCH VBENCH q1 sky130_fd_sc_hd__inv_1
xl2 D2 0 0 VBENCH VBENCH q2 sky130_fd_sc_hd__inv_1
xl3 D3 0 0 VBENCH VBENCH q3 sky130_fd_sc_hd__inv_1
xl4 D4 0 0 VBENCH VBENCH q4 sky130_fd_sc_hd__inv_1
xl5 D5 0 0 VBENCH VBENCH q5 sky130_fd_sc_hd__inv_1
xl6 D6 0 0 VBENCH VBENCH q6 sky130_fd_sc_hd__inv_1
xl7 D7 0 0 VBENCH VBENCH q7 sky130_fd_sc_hd__inv_1
xl8 D8 0 0 VBENCH VBENCH q8 sky130_fd_sc_hd__inv_1
xlovl OVL 0 0 VBENCH VBENCH qovl sky130_fd_sc_hd__inv_1
.ends fixture
