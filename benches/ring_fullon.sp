* ring_fullon: the core with its starving devices fully on
.include ../ip/octophase.spice
.include loads.spice

* Headers and footers see the rails, which bounds the top of every band.
VDD vdd 0 {vdd}
Xcore vdd 0 0 vdd vdd 0 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 ck late core
Xbuf0 vdd 0 pb0 p0 outbuf
Xbuf1 vdd 0 pb1 p1 outbuf
Xbuf2 vdd 0 pb2 p2 outbuf
Xbuf3 vdd 0 pb3 p3 outbuf
Xbuf4 vdd 0 pb4 p4 outbuf
Xbuf5 vdd 0 pb5 p5 outbuf
Xbuf6 vdd 0 pb6 p6 outbuf
Xbuf7 vdd 0 pb7 p7 outbuf
Xload 0 p0 p1 p2 p3 p4 p5 p6 p7 mixer_loads
Xck_load ck_q ck_qn ck 0 vdd vdd 0 sg13g2_dfrbp_1
Xlate_load late_q late_qn 0 late vdd vdd 0 sg13g2_dfrbp_1

* start from the preset state
.ic v(xcore.a1)={vdd} v(xcore.a2)={vdd} v(xcore.b3)={vdd} v(xcore.a4)={vdd}
+ v(xcore.b1)=0 v(xcore.b2)=0 v(xcore.a3)=0 v(xcore.b4)=0
.tran 1p 10n 0 1p uic

.control
save v(vdd) v(ck)
run
let half = v(vdd)[0]/2
let t_first = -1
let t_last = -1
meas tran t_first when v(ck)=$&half rise=4
meas tran t_last when v(ck)=$&half rise=12
if t_last < 0
  echo "ring_fullon: CK gives no 12 periods, no figure printed"
  quit 1
end
let f_fullon_mhz = 8/(t_last - t_first)/1e6
echo "f_fullon_mhz = $&f_fullon_mhz"
.endc
.end
