* cco_pair: CCO_P and CCO_N with centre sources, input steering, trim DAC and level restorers

.subckt cco_ring EN SUM CK VDDD VSS
* enable stage
* PMOS bodies sit on SUM, one well a ring. EN low holds N1 high and every node still.
* The hold device and the series pair are kept small so that N1 loads and drives like
* the other stages.
XMEP N1 EN SUM SUM sky130_fd_pr__pfet_01v8_lvt w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFP N1 N9 SUM SUM sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.8 ad=4.176 as=4.176 pd=29.38 ps=29.38
* EN sits at VDDD, so XMEN is nearly a short and XMFN alone sets the fall
XMFN N1 N9 E1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.8 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
XMEN E1 EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.8 ad=0.812 as=0.812 pd=6.18 ps=6.18

* stages, lvt and 0.8 um long for 65 MHz at about 47 uA with SUM near 1 V
* The NMOS is sized so that rise and fall delays match at SUM/2 to about 1%. The offset
* is read from every stage transition taken as 1/18 cycle, and an 18% rise/fall skew
* read as a 150 kHz wander of fP - fN from one 40 ns window to the next.
XMP2 N2 N1 SUM SUM sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.8 ad=4.176 as=4.176 pd=29.38 ps=29.38
XMN2 N2 N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.8 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMP3 N3 N2 SUM SUM sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.8 ad=4.176 as=4.176 pd=29.38 ps=29.38
XMN3 N3 N2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.8 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMP4 N4 N3 SUM SUM sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.8 ad=4.176 as=4.176 pd=29.38 ps=29.38
XMN4 N4 N3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.8 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMP5 N5 N4 SUM SUM sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.8 ad=4.176 as=4.176 pd=29.38 ps=29.38
XMN5 N5 N4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.8 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMP6 N6 N5 SUM SUM sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.8 ad=4.176 as=4.176 pd=29.38 ps=29.38
XMN6 N6 N5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.8 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMP7 N7 N6 SUM SUM sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.8 ad=4.176 as=4.176 pd=29.38 ps=29.38
XMN7 N7 N6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.8 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMP8 N8 N7 SUM SUM sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.8 ad=4.176 as=4.176 pd=29.38 ps=29.38
XMN8 N8 N7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.8 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMP9 N9 N8 SUM SUM sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.8 ad=4.176 as=4.176 pd=29.38 ps=29.38
XMN9 N9 N8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.8 ad=0.406 as=0.406 pd=3.38 ps=3.38

* hold load
* While EN is low a shorted stage replica draws about the running current. The centre
* source then never drops into triode, which kicked VBP by 60 mV at EN and took a microsecond to settle.
XMHIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHIP ENB EN VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHP H1 H1 SUM SUM sky130_fd_pr__pfet_01v8_lvt w=57.6 l=0.8 ad=16.704 as=16.704 pd=115.78 ps=115.78
XMHN H1 H1 H2 VSS sky130_fd_pr__nfet_01v8_lvt w=5.6 l=0.8 ad=1.624 as=1.624 pd=11.78 ps=11.78
XMHS H2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* level restorer from the ring swing to VDDD
* lvt inputs and weak cross-coupled loads, so a ring swing down to 0.7 V still flips them against full VDDD drive.
XMRA RA N5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB RB N6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLA RA RB VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLB RB RA VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMON CK RA VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMOP CK RA VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends cco_ring

.subckt cco_pair EN UP_IN DN_IN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SUMP SUMN CKP CKN VBP VBPC VBN VBNC VDDA VDDD VSS

* rings
XRP EN SUMP CKP VDDD VSS cco_ring
XRN EN SUMN CKN VDDD VSS cco_ring

* centre source, SUMP
* eight units, 1,250 um2 a source for 0.25% centre matching
XMCP0 CSP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=26 l=6 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMCP1 CSP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=26 l=6 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMCP2 CSP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=26 l=6 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMCP3 CSP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=26 l=6 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMCP4 CSP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=26 l=6 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMCP5 CSP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=26 l=6 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMCP6 CSP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=26 l=6 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMCP7 CSP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=26 l=6 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMCCP SUMP VBPC CSP VDDA sky130_fd_pr__pfet_01v8 w=110 l=1 ad=31.9 as=31.9 pd=220.58 ps=220.58

* centre source, SUMN
* eight units, 1,250 um2 a source for 0.25% centre matching
XMCN0 CSN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=26 l=6 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMCN1 CSN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=26 l=6 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMCN2 CSN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=26 l=6 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMCN3 CSN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=26 l=6 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMCN4 CSN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=26 l=6 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMCN5 CSN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=26 l=6 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMCN6 CSN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=26 l=6 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMCN7 CSN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=26 l=6 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMCCN SUMN VBPC CSN VDDA sky130_fd_pr__pfet_01v8 w=110 l=1 ad=31.9 as=31.9 pd=220.58 ps=220.58

* steering half-tails, four units each
* UP_IN moves tail A from SUMP to SUMN and DN_IN moves tail B from SUMN to SUMP.
XMTA0 TSA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA1 TSA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA2 TSA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA3 TSA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTAC TCA VBNC TSA VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTB0 TSB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB1 TSB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB2 TSB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB3 TSB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTBC TCB VBNC TSB VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSAP SUMP UPB TCA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSAN SUMN UP_IN TCA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSBN SUMN DNB TCB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSBP SUMP DN_IN TCB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch drivers
XMIUPBN UPB UP_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIUPBP UPB UP_IN VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIDNBN DNB DN_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIDNBP DNB DN_IN VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMITRIMB0N TRIMB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMITRIMB0P TRIMB0 TRIM0 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMITRIMB1N TRIMB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMITRIMB1P TRIMB1 TRIM1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMITRIMB2N TRIMB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMITRIMB2P TRIMB2 TRIM2 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMITRIMB3N TRIMB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMITRIMB3P TRIMB3 TRIM3 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMITRIMB4N TRIMB4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMITRIMB4P TRIMB4 TRIM4 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* trim reference, about 250 nA into a diode of twelve units
* Twelve, not ten: 21 nA units keep the largest step under 80 ps at ss_cold (trim bench).
XMTR0 TR VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTR1 VTRIM VBPC TR VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTD0 VTRIM VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTD1 VTRIM VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTD2 VTRIM VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTD3 VTRIM VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTD4 VTRIM VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTD5 VTRIM VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTD6 VTRIM VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTD7 VTRIM VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTD8 VTRIM VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTD9 VTRIM VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTD10 VTRIM VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTD11 VTRIM VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim units, 21 nA each
* Switch width follows the bit current, so every TB node sits at the same voltage.
* Long channels keep each unit near 1.5% sigma at this low current.
* bit 0, 1 unit
XMU0_0 TB0 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB0P SUMP TRIM0 TB0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB0N SUMN TRIMB0 TB0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 1, 2 units
XMU1_0 TB1 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU1_1 TB1 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1P SUMP TRIM1 TB1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB1N SUMN TRIMB1 TB1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* bit 2, 4 units
XMU2_0 TB2 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_1 TB2 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_2 TB2 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_3 TB2 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2P SUMP TRIM2 TB2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMB2N SUMN TRIMB2 TB2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* bit 3, 8 units
XMU3_0 TB3 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_1 TB3 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_2 TB3 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_3 TB3 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_4 TB3 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_5 TB3 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_6 TB3 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_7 TB3 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3P SUMP TRIM3 TB3 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMB3N SUMN TRIMB3 TB3 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* bit 4, 16 units
XMU4_0 TB4 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_1 TB4 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_2 TB4 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_3 TB4 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_4 TB4 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_5 TB4 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_6 TB4 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_7 TB4 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_8 TB4 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_9 TB4 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_10 TB4 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_11 TB4 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_12 TB4 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_13 TB4 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_14 TB4 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_15 TB4 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB4P SUMP TRIM4 TB4 VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
XMB4N SUMN TRIMB4 TB4 VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02

* wire estimates, summing nodes
CWP SUMP VSS 5f
CWN SUMN VSS 5f
.ends cco_pair
