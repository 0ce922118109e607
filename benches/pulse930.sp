* pulse930: eight loaded pulses at 930 MHz, VCTRL trimmed, phases untrimmed

* setting, moved by the trim below
.param code = 3
.param vc = {vdd/2}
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

* probe run, frequency only; the trim's probes follow one another in it, and
* the stop time only bounds them
.param t_probes = 200n
.csparam run_stop = {t_probes}
.option klu
.tran 3p {t_probes} 0 3p

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vdd) v(xdut.ck) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) i(vdd) i(vbias_meter)
+ v(xdut.xpath.xcore.a1) v(xdut.xpath.xcore.b1) v(xdut.xpath.xcore.a2) v(xdut.xpath.xcore.b2)
+ v(xdut.xpath.xcore.a3) v(xdut.xpath.xcore.b3) v(xdut.xpath.xcore.a4) v(xdut.xpath.xcore.b4)
let target = 930e6
let tolerance = 0.005
let settled = 6n

let stop = 0
let from = 0
set bench_name = pulse930
let pick_band = 1
let code = 3
.include trim.spice
echo "band_code = $&code"
echo "vctrl_v = $&vc"
echo "trim_runs = $&runs"
echo "f_trim_mhz = $&f"

* measured run from a fresh start at the setting found, 2 ps steps,
* recorded after start-up
let stop = settled + 7/f
tran 2p $&stop $&settled 2p
let from = stop - 4/f
meas tran f_check_period trig v(p0) val=$&half rise=1 from=$&from targ v(p0) val=$&half rise=4 from=$&from
meas tran idd avg i(vdd) from=$&from to=$&stop
meas tran ibias_in avg i(vbias_meter) from=$&from to=$&stop
let idd_ma = 1000*(ibias_in - idd)
echo "idd_ma = $&idd_ma"

* A/B crossing of each stage, A rising and A falling
meas tran vcross_s1_up find v(xdut.xpath.xcore.a1) when v(xdut.xpath.xcore.a1)=v(xdut.xpath.xcore.b1) rise=1 from=$&from
meas tran vcross_s1_down find v(xdut.xpath.xcore.a1) when v(xdut.xpath.xcore.a1)=v(xdut.xpath.xcore.b1) fall=1 from=$&from
meas tran vcross_s2_up find v(xdut.xpath.xcore.a2) when v(xdut.xpath.xcore.a2)=v(xdut.xpath.xcore.b2) rise=1 from=$&from
meas tran vcross_s2_down find v(xdut.xpath.xcore.a2) when v(xdut.xpath.xcore.a2)=v(xdut.xpath.xcore.b2) fall=1 from=$&from
meas tran vcross_s3_up find v(xdut.xpath.xcore.a3) when v(xdut.xpath.xcore.a3)=v(xdut.xpath.xcore.b3) rise=1 from=$&from
meas tran vcross_s3_down find v(xdut.xpath.xcore.a3) when v(xdut.xpath.xcore.a3)=v(xdut.xpath.xcore.b3) fall=1 from=$&from
meas tran vcross_s4_up find v(xdut.xpath.xcore.a4) when v(xdut.xpath.xcore.a4)=v(xdut.xpath.xcore.b4) rise=1 from=$&from
meas tran vcross_s4_down find v(xdut.xpath.xcore.a4) when v(xdut.xpath.xcore.a4)=v(xdut.xpath.xcore.b4) fall=1 from=$&from
wrdata pulses.txt v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
.endc
.end
