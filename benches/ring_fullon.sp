* ring_fullon: the product's ring and buffers with the starving devices fully on
.include ../ip/octophase.spice
.include loads.spice

* Headers and footers see the rails, which bounds the top of every band.
VDD vdd 0 {vdd}
Xpath vdd 0 0 vdd vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 ck late lo_path
Xmonitor vdd 0 ck late monitor_load
Xload 0 p0 p1 p2 p3 p4 p5 p6 p7 mixer_loads

* start from the preset state
.ic v(xpath.xcore.a1)={vdd} v(xpath.xcore.a2)={vdd} v(xpath.xcore.b3)={vdd} v(xpath.xcore.a4)={vdd}
+ v(xpath.xcore.b1)=0 v(xpath.xcore.b2)=0 v(xpath.xcore.a3)=0 v(xpath.xcore.b4)=0
.option klu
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
