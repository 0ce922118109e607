* start_discharged: order after enable from every node at 0 V
.include ../ip/octophase.spice
.include loads.spice

* setting of each start, both at VCTRL = 0.2 V
* Band 0 has the least bias current, so its bias lines slew slowest. Band 7
* has the DAC at full scale. Band 7 at the top of the control range runs the
* ring far above 960 MHz, where the pulse outputs are not meant to work.
.param band7 = 0
.param code = {7*band7}
.param vc = 0.2
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4)}

* supply and inputs
VDD vdd 0 {vdd}
Ven en_src 0 PWL(0 0 50p {vdd})
Ren en_src en 100
Vband0 band0_src 0 {bit0*vdd}
Rband0 band0_src band0 100
Vband1 band1_src 0 {bit1*vdd}
Rband1 band1_src band1 100
Vband2 band2_src 0 {bit2*vdd}
Rband2 band2_src band2 100
Vctrl ctrl_src 0 {vc}
Rctrl ctrl_src vctrl 1k
Ibias 0 ibias_src 20u
Rbias ibias_src 0 1meg
Vbias_meter ibias_src ibias 0

Xdut vdd 0 en band0 band1 band2 vctrl ibias p0 p1 p2 p3 p4 p5 p6 p7 octophase
Xload 0 p0 p1 p2 p3 p4 p5 p6 p7 mixer_loads

* uic starts every node but the sources at 0 V
.tran 3p 40n 0 3p uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)

* band 0 at the bottom of the control range
run
wrdata start_band0.txt v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
destroy all

* band 7
alterparam band7 = 1
reset
run
wrdata start_band7.txt v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
.endc
.end
