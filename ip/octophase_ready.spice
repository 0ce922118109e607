* octophase_ready: the LO generator with its order monitor, top-level wiring
.include octophase.spice

.subckt octophase_ready VDD VSS EN BAND0 BAND1 BAND2 VCTRL IBIAS P0 P1 P2 P3 P4 P5 P6 P7 READY

Xenable VDD VSS EN run pre enable
Xbias VDD VSS VCTRL IBIAS BAND0 BAND1 BAND2 run vbp vbn bias
Xpath VDD VSS vbp vbn run pre P0 P1 P2 P3 P4 P5 P6 P7 ck late lo_path
Xctrl VDD VSS EN ck late READY octophase_ctrl

* wiring
XWrun run VSS cparasitic c=8f
XWpre pre VSS cparasitic c=6f
XWvbp vbp VSS cparasitic c=4f
XWvbn vbn VSS cparasitic c=4f
XWck ck VSS cparasitic c=3f
XWlate late VSS cparasitic c=3f
XWready READY VSS cparasitic c=5f
.ends octophase_ready
