* punctualtdc top level: second-order delta-sigma TDC macro
.subckt tdc VDDA VDDD VSS IREF EN CLK START STOP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 OVL

* bias tree
xbias IREF vbp vbpc vbn vbnc VDDA VSS bias

* retimed enable, input clear, slip detector
xctl CLK EN up2 dn2 ckp ckn run clr_in clr2 OVL VDDD VSS control

* input PFD
xpfdin START STOP clr_in up_in dn_in VDDD VSS pfd

* first integrator
xcco run up_in dn_in TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 sump sumn ckp ckn
+ vbp vbpc vbn vbnc VDDA VDDD VSS cco_pair

* inner PFD
xpfd2 ckp ckn clr2 up2 dn2 VDDD VSS pfd

* second integrator and quantizer
xsro run up2 dn2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 vbp vbpc vbn vbnc VDDA VDDD VSS sro
xq CLK run ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 D0 D1 D2 D3 D4 D5 D6 D7 D8
+ db0 db1 db2 db3 db4 db5 db6 db7 db8 VDDD VSS quantizer

* feedback DAC
xdac D0 D1 D2 D3 D4 D5 D6 D7 D8 db0 db1 db2 db3 db4 db5 db6 db7 db8 sump sumn vbn vbnc VSS dac

* wire estimates
cw_clk CLK VSS 20f
cw_sump sump VSS 15f
cw_sumn sumn VSS 15f
cw_upin up_in VSS 8f
cw_dnin dn_in VSS 8f
cw_ckp ckp VSS 8f
cw_ckn ckn VSS 8f
cw_up2 up2 VSS 8f
cw_dn2 dn2 VSS 8f
cw_run run VSS 20f
.ends tdc
