* cco_pair: CCO_P and CCO_N with centre sources, input steering, trim DAC and level restorers

.subckt cco_pair EN UP_IN DN_IN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SUMP SUMN CKP CKN VBP VBPC VBN VBNC VDDA VDDD VSS
* VBP and VBPC are unused here and stay on the port list for the top level. Every current
* of the pair is drawn from the NMOS unit of VBN, so its ratios to the DAC and the SRO hold
* at every corner.

* CCO_P
* Ring nodes are named xrp_* and xrn_*, as in the extracted layout, so that
* benches probe the same names on both.
* enable stage
* PMOS bodies sit on SUM, one well a ring. EN low holds N1 high and every node still.
* The hold device and the series pair are kept small so that N1 loads and drives like
* the other stages.
XMEP_P xrp_n1 EN SUMP SUMP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.54 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFP_P xrp_n1 xrp_n9 SUMP SUMP sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.54 ad=4.176 as=4.176 pd=29.38 ps=29.38
* EN sits at VDDD, so XMEN is nearly a short and XMFN alone sets the fall
XMFN_P xrp_n1 xrp_n9 xrp_e1 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.54 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMEN_P xrp_e1 EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.54 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stages, lvt and 0.54 um long for 65 MHz in the loop at tt on about 39 uA, SUM near 0.84 V
* The 2 um NMOS keeps the fall delay within about 15% of the rise at SUM/2 (790 and 915 ps
* at tt). The CCO-pair bench averages all 18 stage transitions, so the skew cancels there.
XMP2_P xrp_n2 xrp_n1 SUMP SUMP sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.54 ad=4.176 as=4.176 pd=29.38 ps=29.38
XMN2_P xrp_n2 xrp_n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.54 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3_P xrp_n3 xrp_n2 SUMP SUMP sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.54 ad=4.176 as=4.176 pd=29.38 ps=29.38
XMN3_P xrp_n3 xrp_n2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.54 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4_P xrp_n4 xrp_n3 SUMP SUMP sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.54 ad=4.176 as=4.176 pd=29.38 ps=29.38
XMN4_P xrp_n4 xrp_n3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.54 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP5_P xrp_n5 xrp_n4 SUMP SUMP sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.54 ad=4.176 as=4.176 pd=29.38 ps=29.38
XMN5_P xrp_n5 xrp_n4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.54 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP6_P xrp_n6 xrp_n5 SUMP SUMP sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.54 ad=4.176 as=4.176 pd=29.38 ps=29.38
XMN6_P xrp_n6 xrp_n5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.54 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP7_P xrp_n7 xrp_n6 SUMP SUMP sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.54 ad=4.176 as=4.176 pd=29.38 ps=29.38
XMN7_P xrp_n7 xrp_n6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.54 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP8_P xrp_n8 xrp_n7 SUMP SUMP sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.54 ad=4.176 as=4.176 pd=29.38 ps=29.38
XMN8_P xrp_n8 xrp_n7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.54 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP9_P xrp_n9 xrp_n8 SUMP SUMP sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.54 ad=4.176 as=4.176 pd=29.38 ps=29.38
XMN9_P xrp_n9 xrp_n8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.54 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold load
* While EN is low one stage NMOS as a diode draws the centre current, within 0.1 V of the
* running SUM at every corner (0.81 V against 0.84 V at tt). A shorted-stage replica needed 1.46 V at ss_cold,
* which pushed the centre source into triode and kicked its cascode gate by 200 mV at EN.
XMHIN_P xrp_enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHIP_P xrp_enb EN VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN_P SUMP SUMP xrp_h2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.54 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHS_P xrp_h2 xrp_enb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* level restorer from the ring swing to VDDD
* lvt inputs and weak cross-coupled loads, so a ring swing down to 0.7 V still flips them against full VDDD drive.
* Loads at l = 0.5 with inputs twice as wide: with l = 1 loads a side took most of a half
* period to rise at ss_cold with the ring at 75 MHz, and CKP stopped.
XMRA_P xrp_ra xrp_n5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRB_P xrp_rb xrp_n6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLA_P xrp_ra xrp_rb VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLB_P xrp_rb xrp_ra VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMON_P CKP xrp_ra VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMOP_P CKP xrp_ra VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* CCO_N, the same devices on SUMN
XMEP_N xrn_n1 EN SUMN SUMN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.54 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFP_N xrn_n1 xrn_n9 SUMN SUMN sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.54 ad=4.176 as=4.176 pd=29.38 ps=29.38
XMFN_N xrn_n1 xrn_n9 xrn_e1 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.54 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMEN_N xrn_e1 EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.54 ad=1.16 as=1.16 pd=8.58 ps=8.58

XMP2_N xrn_n2 xrn_n1 SUMN SUMN sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.54 ad=4.176 as=4.176 pd=29.38 ps=29.38
XMN2_N xrn_n2 xrn_n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.54 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3_N xrn_n3 xrn_n2 SUMN SUMN sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.54 ad=4.176 as=4.176 pd=29.38 ps=29.38
XMN3_N xrn_n3 xrn_n2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.54 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4_N xrn_n4 xrn_n3 SUMN SUMN sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.54 ad=4.176 as=4.176 pd=29.38 ps=29.38
XMN4_N xrn_n4 xrn_n3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.54 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP5_N xrn_n5 xrn_n4 SUMN SUMN sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.54 ad=4.176 as=4.176 pd=29.38 ps=29.38
XMN5_N xrn_n5 xrn_n4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.54 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP6_N xrn_n6 xrn_n5 SUMN SUMN sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.54 ad=4.176 as=4.176 pd=29.38 ps=29.38
XMN6_N xrn_n6 xrn_n5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.54 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP7_N xrn_n7 xrn_n6 SUMN SUMN sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.54 ad=4.176 as=4.176 pd=29.38 ps=29.38
XMN7_N xrn_n7 xrn_n6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.54 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP8_N xrn_n8 xrn_n7 SUMN SUMN sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.54 ad=4.176 as=4.176 pd=29.38 ps=29.38
XMN8_N xrn_n8 xrn_n7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.54 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP9_N xrn_n9 xrn_n8 SUMN SUMN sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.54 ad=4.176 as=4.176 pd=29.38 ps=29.38
XMN9_N xrn_n9 xrn_n8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.54 ad=0.58 as=0.58 pd=4.58 ps=4.58

XMHIN_N xrn_enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHIP_N xrn_enb EN VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN_N SUMN SUMN xrn_h2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.54 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHS_N xrn_h2 xrn_enb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

XMRA_N xrn_ra xrn_n5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRB_N xrn_rb xrn_n6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLA_N xrn_ra xrn_rb VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLB_N xrn_rb xrn_ra VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMON_N CKN xrn_ra VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMOP_N CKN xrn_ra VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* centre reference, four NMOS units into one centre unit as a low-voltage cascode diode
* lvt because a regular-VT gate sits 0.26 V above ground at ss_cold, too low for a cascoded sink.
XMCS0 CSS0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCSC0 VBCS VBNC CSS0 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCS1 CSS1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCSC1 VBCS VBNC CSS1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCS2 CSS2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCSC2 VBCS VBNC CSS2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCS3 CSS3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCSC3 VBCS VBNC CSS3 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCR CR VBCS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCRC VBCS VBCC CR VDDA sky130_fd_pr__pfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* centre cascode gate, one NMOS unit into a long lvt diode
* It leaves 0.30 V (ss_cold) to 0.43 V (ff_hot) across the centre unit, about 70 mV above its Vdsat.
XMGS GS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGSC VBCC VBNC GS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGD VBCC VBCC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* centre source, SUMP
* seven reference units of 8.8 uA, about 62 uA and 1,120 um2 a source
XMCP0 CSP VBCS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCP1 CSP VBCS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCP2 CSP VBCS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCP3 CSP VBCS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCP4 CSP VBCS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCP5 CSP VBCS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCP6 CSP VBCS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCCP SUMP VBCC CSP VDDA sky130_fd_pr__pfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=7

* centre source, SUMN
* seven reference units of 8.8 uA, about 62 uA and 1,120 um2 a source
XMCN0 CSN VBCS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCN1 CSN VBCS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCN2 CSN VBCS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCN3 CSN VBCS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCN4 CSN VBCS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCN5 CSN VBCS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCN6 CSN VBCS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCCN SUMN VBCC CSN VDDA sky130_fd_pr__pfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=7

* steering half-tails, four NMOS units each
* UP_IN moves tail A from SUMP to SUMN and DN_IN moves tail B from SUMN to SUMP.
XMTA0 TSA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTA1 TSA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTA2 TSA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTA3 TSA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTAC TCA VBNC TSA VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTB0 TSB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTB1 TSB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTB2 TSB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTB3 TSB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTBC TCB VBNC TSB VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSAP SUMP UPB TCA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSAN SUMN UPL TCA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSBN SUMN DNB TCB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSBP SUMP DNL TCB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input switch drivers, drawn beside the switches
* A steering switch conducts only with its gate above the tail node (about SUM, 1 V) plus
* a threshold, near the top of the swing, so slow gate edges cut each pulse short; on the
* drawn pair, with about 60 fF of wiring on UP_IN and UPB, each pulse lost about 0.7 ns
* at tt. Two local inverters give both gates sharp edges. UPB leads UPL by one inverter,
* so the tail is briefly free at the rising edge and shared at the falling edge, alike
* for both half-tails. Twice the minimum width: each drives about 10 fF.
XMIUPBN UPB UP_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIUPBP UPB UP_IN VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMIUPLN UPL UPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIUPLP UPL UPB VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMIDNBN DNB DN_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIDNBP DNB DN_IN VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMIDNLN DNL DNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIDNLP DNL DNB VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* trim switch drivers, static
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

* trim reference
* One half-tail unit feeds a diode of eight lvt units, and one of those a diode of twelve trim
* units. The LSB is 1/96 of the half-tail unit, so the step holds at every corner.
XMTRS TRS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTRC TRD VBNC TRS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTRD0 TRD TRD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTRD1 TRD TRD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTRD2 TRD TRD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTRD3 TRD TRD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTRD4 TRD TRD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTRD5 TRD TRD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTRD6 TRD TRD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTRD7 TRD TRD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTRM VTRIM TRD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTD0 VTRIM VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTD1 VTRIM VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTD2 VTRIM VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTD3 VTRIM VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTD4 VTRIM VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTD5 VTRIM VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTD6 VTRIM VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTD7 VTRIM VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTD8 VTRIM VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTD9 VTRIM VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTD10 VTRIM VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTD11 VTRIM VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trim units, about 23 nA each
* Switch width follows the bit current, so every TB node sits at the same voltage.
* Weak inversion, so the units are made large (80 um2) for about 1.5% sigma.
* bit 0, 1 unit
XMU0_0 TB0 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB0P SUMP TRIM0 TB0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB0N SUMN TRIMB0 TB0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 1, 2 units
XMU1_0 TB1 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU1_1 TB1 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1P SUMP TRIM1 TB1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB1N SUMN TRIMB1 TB1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* bit 2, 4 units
XMU2_0 TB2 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU2_1 TB2 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU2_2 TB2 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU2_3 TB2 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2P SUMP TRIM2 TB2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMB2N SUMN TRIMB2 TB2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* bit 3, 8 units
XMU3_0 TB3 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU3_1 TB3 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU3_2 TB3 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU3_3 TB3 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU3_4 TB3 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU3_5 TB3 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU3_6 TB3 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU3_7 TB3 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB3P SUMP TRIM3 TB3 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMB3N SUMN TRIMB3 TB3 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* bit 4, 16 units
XMU4_0 TB4 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU4_1 TB4 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU4_2 TB4 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU4_3 TB4 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU4_4 TB4 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU4_5 TB4 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU4_6 TB4 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU4_7 TB4 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU4_8 TB4 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU4_9 TB4 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU4_10 TB4 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU4_11 TB4 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU4_12 TB4 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU4_13 TB4 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU4_14 TB4 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU4_15 TB4 VTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB4P SUMP TRIM4 TB4 VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
XMB4N SUMN TRIMB4 TB4 VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02

.ends cco_pair
