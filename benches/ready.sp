* ready: READY after enable, from every node at 0 V, with the order monitor as kit cells

* setting: band 7 at the top of the control range, or with bottom = 1 band 0
* at 0.2 V, where eight CK periods take longest
.param bottom = 0
.param code = {7 - 7*bottom}
.param vc = {bottom*0.2 + (1 - bottom)*(vdd - 0.2)}
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4)}
.param t_stop = {bottom*120n + (1 - bottom)*30n}

* supply and inputs, as benches/drive.spice but with READY
VDD vdd 0 {vdd}
Ven en_src 0 PWL(0 0 50p {vdd})
Vband0 band0_src 0 {bit0*vdd}
Vband1 band1_src 0 {bit1*vdd}
Vband2 band2_src 0 {bit2*vdd}
Vctrl ctrl_src 0 {vc}
.include ../ip/octophase_ready.spice
.include loads.spice
Ren en_src en 100
Rband0 band0_src band0 100
Rband1 band1_src band1 100
Rband2 band2_src band2 100
Rctrl ctrl_src vctrl 1k
Ibias 0 ibias_src 20u
Rbias ibias_src 0 1meg
Vbias_meter ibias_src ibias 0
Xdut vdd 0 en band0 band1 band2 vctrl ibias p0 p1 p2 p3 p4 p5 p6 p7 ready octophase_ready
Xload 0 p0 p1 p2 p3 p4 p5 p6 p7 mixer_loads
* the receiver's input on READY
XMready_in 0 ready 0 0 sg13_lv_nmos w=1u l=0.13u

* uic starts every node but the sources at 0 V
.option klu
.tran 3p {t_stop} 0 3p uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vdd) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(ready)
run
let half = v(vdd)[0]/2
let t_end = time[length(time) - 1]

* READY's first rise, and any fall after it
let t_ready = -1
meas tran t_ready when v(ready)=$&half rise=1
if t_ready < 0
  echo "ready: READY never rose in $&t_end s, no figures printed"
  quit 1
end
let t_ready_ns = t_ready*1e9
let t_fall = -1
meas tran t_fall when v(ready)=$&half fall=1 from=$&t_ready
let ready_falls = 0
if t_fall > 0
  let ready_falls = 1
end

echo "t_ready_ns = $&t_ready_ns"
echo "ready_falls = $&ready_falls"
wrdata ready.txt v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(ready)
.endc
.end
