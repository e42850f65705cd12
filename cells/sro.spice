* Switched ring oscillator, nine latch-coupled pseudo-differential stages
.subckt sro EN UP DN PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 VBP VBPC VBN VBNC VDDA VDDD VSS
* VBN and VBNC are unused because the ring is fed from PMOS units only.

* ring current, separate 2 uA cascoded units
* base, always on
* Five units and the split half centre the ring at about 62.5 MHz, a mean advance of
* 22.5 states, on a 10 uA reference.
XMBASES0 S_BASE VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ the bias reference's own unit
XMBASES1 S_BASE VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBASES2 S_BASE VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBASES3 S_BASE VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBASES4 S_BASE VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBASEC0 TOP VBPC S_BASE VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBASEC1 TOP VBPC S_BASE VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBASEC2 TOP VBPC S_BASE VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBASEC3 TOP VBPC S_BASE VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBASEC4 TOP VBPC S_BASE VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DN group, removed during DN
XMDOWNS0 S_DOWN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDOWNS1 S_DOWN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDOWNS2 S_DOWN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDOWNS3 S_DOWN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDOWNS4 S_DOWN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDOWNC0 C_DOWN VBPC S_DOWN VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDOWNC1 C_DOWN VBPC S_DOWN VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDOWNC2 C_DOWN VBPC S_DOWN VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDOWNC3 C_DOWN VBPC S_DOWN VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDOWNC4 C_DOWN VBPC S_DOWN VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* UP group, added during UP
XMUPPERS0 S_UPPER VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUPPERS1 S_UPPER VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUPPERS2 S_UPPER VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUPPERS3 S_UPPER VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUPPERS4 S_UPPER VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUPPERS5 S_UPPER VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUPPERC0 C_UPPER VBPC S_UPPER VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUPPERC1 C_UPPER VBPC S_UPPER VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUPPERC2 C_UPPER VBPC S_UPPER VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUPPERC3 C_UPPER VBPC S_UPPER VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUPPERC4 C_UPPER VBPC S_UPPER VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUPPERC5 C_UPPER VBPC S_UPPER VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* one unit split by two cascodes, 1 uA to the base and 1 uA to the DN group
XMSPLITS S_SPLIT VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPLITC0 TOP VBPC S_SPLIT VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPLITC1 C_DOWN VBPC S_SPLIT VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* current steering
* LVT switches, because the ring node sits near 0.9 V and standard-VT gates would barely open.
XMDOWN_RING TOP DN C_DOWN VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDOWN_DUMP DUMP DNB C_DOWN VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUP_RING TOP UPB C_UPPER VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUP_DUMP DUMP UP C_UPPER VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dump load
* The steered groups dump into a node held near the ring supply level, so the switch nodes barely
* move when a group changes side and no charge is taken from TOP at each PFD edge.
XMDUMP DUMP DUMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 0.91 V at 12 uA
XCDUMP DUMP VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ about 0.8 pF, holds DUMP through long UP pulses

* control inverters
XMP_UPB UPB UP VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_UPB UPB UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_DNB DNB DN VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_DNB DNB DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_ENB ENB EN VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_ENB ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold load, keeps TOP near its running level while EN is low
XMHOLDD TOP TOP HOLD VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 1.0 V at 20 uA
XMHOLDS HOLD ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ring stage 0, gated by EN
XMP0A P0 P8 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.58 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP0B P0 EN TOP TOP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.58 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN0A P0 P8 P0X VSS sky130_fd_pr__nfet_01v8 w=1 l=0.58 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN0B P0X EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.58 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ0A N0X ENB TOP TOP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.58 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ0B N0 N8 N0X TOP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.58 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR0A N0 N8 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.58 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR0B N0 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.58 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ring stages 1 to 8
XMP1P P1 P0 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.58 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ L sets 62.5 MHz at 20 uA
XMP1N P1 P0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.58 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1P N1 N0 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.58 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1N N1 N0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.58 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2P P2 P1 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.58 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2N P2 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.58 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2P N2 N1 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.58 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2N N2 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.58 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3P P3 P2 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.58 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3N P3 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.58 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3P N3 N2 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.58 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3N N3 N2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.58 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4P P4 P3 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.58 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4N P4 P3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.58 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4P N4 N3 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.58 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4N N4 N3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.58 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP5P P5 P4 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.58 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP5N P5 P4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.58 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN5P N5 N4 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.58 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN5N N5 N4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.58 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP6P P6 P5 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.58 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP6N P6 P5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.58 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN6P N6 N5 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.58 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN6N N6 N5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.58 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP7P P7 P6 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.58 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP7N P7 P6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.58 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN7P N7 N6 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.58 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN7N N7 N6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.58 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP8P P8 P7 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.58 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP8N P8 P7 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.58 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN8P N8 N7 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.58 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN8N N8 N7 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.58 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch coupling between the two rings
XMKP0P N0 P0 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ weak, the ring inverters win
XMKP0N N0 P0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN0P P0 N0 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMKN0N P0 N0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP1P N1 P1 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMKP1N N1 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN1P P1 N1 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMKN1N P1 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP2P N2 P2 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMKP2N N2 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN2P P2 N2 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMKN2N P2 N2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP3P N3 P3 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMKP3N N3 P3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN3P P3 N3 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMKN3N P3 N3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP4P N4 P4 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMKP4N N4 P4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN4P P4 N4 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMKN4N P4 N4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP5P N5 P5 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMKP5N N5 P5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN5P P5 N5 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMKN5N P5 N5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP6P N6 P6 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMKP6N N6 P6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN6P P6 N6 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMKN6N P6 N6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP7P N7 P7 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMKP7N N7 P7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN7P P7 N7 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMKN7N P7 N7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP8P N8 P8 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMKP8N N8 P8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN8P P8 N8 TOP TOP sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMKN8N P8 N8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level restorers, PH[k] follows P[k]
* PH rises as the input pulls X down but falls only once the cross-coupled load has charged X
* back up. That load must be strong, or the falls land on the next rises and the quantizer
* resolves 9 states a cycle instead of 18.
XMLA0 X0 P0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ LVT for the 0.9 V ring swing, w = 2 to overpower the l = 0.5 load
XMLB0 Y0 N0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLC0 X0 Y0 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ PH falls when this charges X, so it sets the fall delay
XMLD0 Y0 X0 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOP0 PH0 X0 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMON0 PH0 X0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLA1 X1 P1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLB1 Y1 N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLC1 X1 Y1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLD1 Y1 X1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOP1 PH1 X1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMON1 PH1 X1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLA2 X2 P2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLB2 Y2 N2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLC2 X2 Y2 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLD2 Y2 X2 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOP2 PH2 X2 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMON2 PH2 X2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLA3 X3 P3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLB3 Y3 N3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLC3 X3 Y3 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLD3 Y3 X3 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOP3 PH3 X3 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMON3 PH3 X3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLA4 X4 P4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLB4 Y4 N4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLC4 X4 Y4 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLD4 Y4 X4 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOP4 PH4 X4 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMON4 PH4 X4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLA5 X5 P5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLB5 Y5 N5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLC5 X5 Y5 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLD5 Y5 X5 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOP5 PH5 X5 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMON5 PH5 X5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLA6 X6 P6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLB6 Y6 N6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLC6 X6 Y6 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLD6 Y6 X6 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOP6 PH6 X6 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMON6 PH6 X6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLA7 X7 P7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLB7 Y7 N7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLC7 X7 Y7 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLD7 Y7 X7 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOP7 PH7 X7 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMON7 PH7 X7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLA8 X8 P8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLB8 Y8 N8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLC8 X8 Y8 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLD8 Y8 X8 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOP8 PH8 X8 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMON8 PH8 X8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

CW_TOP TOP VSS 5f  $ wire estimate
.ends
