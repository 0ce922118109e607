* start_discharged: order after enable from every node at 0 V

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
Vband0 band0_src 0 {bit0*vdd}
Vband1 band1_src 0 {bit1*vdd}
Vband2 band2_src 0 {bit2*vdd}
Vctrl ctrl_src 0 {vc}
.include drive.spice

* uic starts every node but the sources at 0 V
.option klu
.tran 3p 40n 0 3p uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vdd) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(xdut.run)

* band 0 at the bottom of the control range
run
let half = v(vdd)[0]/2
* RUN's last rise: the supply step at t = 0 couples RUN up to about half the
* supply (0.69 V at fast_cold), where it wavers for about 20 ps and then
* falls. Its first rise through half the supply came at 2 ps there, which is
* not the enable delay.
let t_run = -1
meas tran t_run when v(xdut.run)=$&half rise=last
if t_run < 0
  echo "start_discharged: RUN never rises, no figures printed"
  quit 1
end
let t_run_ns = t_run*1e9
echo "t_run_ns = $&t_run_ns"
wrdata start_band0.txt v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
destroy all

* band 7
alterparam band7 = 1
reset
run
wrdata start_band7.txt v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
.endc
.end
