* start_forced: order after enable from wrong ring states

* forced ring state, one level per phase node, in units of VDD
* Runs: third-harmonic snapshot (phases 0 1 3 6 high), all nodes high, and the
* preset reversed in phase order (phases 0 1 2 3 high). Every other node starts
* at 0 V, the enable capacitor included.
.param s0 = 1
.param s1 = 1
.param s2 = 0
.param s3 = 1
.param s4 = 0
.param s5 = 0
.param s6 = 1
.param s7 = 0

* band 0 at the bottom of the control range, the slowest setting
VDD vdd 0 {vdd}
Ven en_src 0 PWL(0 0 50p {vdd})
Vband0 band0_src 0 0
Vband1 band1_src 0 0
Vband2 band2_src 0 0
Vctrl ctrl_src 0 0.2
.include drive.spice

* phase nodes, phase 0 to 7 on A1 B2 A3 B4 B1 A2 B3 A4
.ic v(xdut.xpath.xcore.a1)={s0*vdd} v(xdut.xpath.xcore.b2)={s1*vdd} v(xdut.xpath.xcore.a3)={s2*vdd} v(xdut.xpath.xcore.b4)={s3*vdd}
+ v(xdut.xpath.xcore.b1)={s4*vdd} v(xdut.xpath.xcore.a2)={s5*vdd} v(xdut.xpath.xcore.b3)={s6*vdd} v(xdut.xpath.xcore.a4)={s7*vdd}
.option klu
.tran 3p 40n 0 3p uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)

* third harmonic
run
wrdata forced_third_harmonic.txt v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
destroy all

* all high
alterparam s2 = 1
alterparam s4 = 1
alterparam s5 = 1
alterparam s7 = 1
reset
run
wrdata forced_all_high.txt v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
destroy all

* preset reversed
alterparam s4 = 0
alterparam s5 = 0
alterparam s6 = 0
alterparam s7 = 0
reset
run
wrdata forced_reversed.txt v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
.endc
.end
