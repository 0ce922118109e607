* octophase: eight-phase LO generator, top-level wiring
.include enable.spice
.include bias.spice
.include core.spice
.include outbuf.spice

.subckt octophase VDD VSS EN BAND0 BAND1 BAND2 VCTRL IBIAS P0 P1 P2 P3 P4 P5 P6 P7

Xenable VDD VSS EN run pre enable
Xbias VDD VSS VCTRL IBIAS BAND0 BAND1 BAND2 run vbp vbn bias
Xpath VDD VSS vbp vbn run pre P0 P1 P2 P3 P4 P5 P6 P7 ck late lo_path
Xmonitor VDD VSS ck late monitor_load

* wiring
XWrun run VSS cparasitic c=8f
XWpre pre VSS cparasitic c=6f
XWvbp vbp VSS cparasitic c=4f
XWvbn vbn VSS cparasitic c=4f
XWck ck VSS cparasitic c=3f
XWlate late VSS cparasitic c=3f
.ends octophase

* ring core and output buffers, from the starving biases to the mixer gates
.subckt lo_path VDD VSS VBP VBN RUN PRE P0 P1 P2 P3 P4 P5 P6 P7 CK LATE

Xcore VDD VSS VBP VBN RUN PRE pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 CK LATE core
Xbuf0 VDD VSS pb0 P0 outbuf
Xbuf1 VDD VSS pb1 P1 outbuf
Xbuf2 VDD VSS pb2 P2 outbuf
Xbuf3 VDD VSS pb3 P3 outbuf
Xbuf4 VDD VSS pb4 P4 outbuf
Xbuf5 VDD VSS pb5 P5 outbuf
Xbuf6 VDD VSS pb6 P6 outbuf
Xbuf7 VDD VSS pb7 P7 outbuf

* wiring
XWpb0 pb0 VSS cparasitic c=2f
XWpb1 pb1 VSS cparasitic c=2f
XWpb2 pb2 VSS cparasitic c=2f
XWpb3 pb3 VSS cparasitic c=2f
XWpb4 pb4 VSS cparasitic c=2f
XWpb5 pb5 VSS cparasitic c=2f
XWpb6 pb6 VSS cparasitic c=2f
XWpb7 pb7 VSS cparasitic c=2f
.ends lo_path

* load of the order monitor's inputs
* Without the monitor, CK and LATE each drive the input pin of one kit
* flip-flop, the load that its first cells give them.
.subckt monitor_load VDD VSS CK LATE
Xck_load ck_q ck_qn CK VSS VDD VDD VSS sg13g2_dfrbp_1
Xlate_load late_q late_qn VSS LATE VDD VDD VSS sg13g2_dfrbp_1
.ends monitor_load
