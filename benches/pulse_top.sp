* pulse_top: the eight pulses at the top of the tuning range, band 7 and VCTRL at VDD - 0.2 V

VDD vdd 0 {vdd}
Ven en_src 0 PWL(0 0 50p {vdd})
Vband0 band0_src 0 {vdd}
Vband1 band1_src 0 {vdd}
Vband2 band2_src 0 {vdd}
Vctrl ctrl_src 0 {vdd - 0.2}
.include drive.spice

* record after start-up, four periods of at least 1 GHz and margin
.option klu
.tran 2p 13n 6n 2p

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vdd) v(xdut.ck) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
run
let half = v(vdd)[0]/2
let t_first = -1
let t_last = -1
meas tran t_first when v(xdut.ck)=$&half rise=2
meas tran t_last when v(xdut.ck)=$&half rise=6
if t_last < 0
  echo "pulse_top: CK gives no five periods in the record, no figures printed"
  quit 1
end
let f_top_mhz = 4/(t_last - t_first)/1e6
echo "f_top_mhz = $&f_top_mhz"
wrdata pulses_top.txt v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
.endc
.end
