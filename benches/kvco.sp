* kvco: ring frequency at five control steps within one band
.include ../ip/octophase.spice
.include loads.spice

* band code from the parameter band
.param bit0 = {band - 2*floor(band/2)}
.param bit1 = {floor(band/2) - 2*floor(band/4)}
.param bit2 = {floor(band/4)}

* schedule
* Step i holds 2 ns of settling and three periods of the frequency we expect
* there at the slowest corner, less 15 % for margin. One band spans at least
* 2 : 1 over the control range.
.param start = 8n
.param f_floor = 130e6
.param f_band = {f_floor*pwr((2 + band)/2, 0.85)}
.func hold(i) {2n + 3/(0.85*f_band*(1 + 0.25*i))}
.param t1 = {start + hold(0)}
.param t2 = {t1 + hold(1)}
.param t3 = {t2 + hold(2)}
.param t4 = {t3 + hold(3)}
.param t5 = {t4 + hold(4)}
.param vlow = 0.2
.param vstep = {(vdd - 0.4)/4}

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
Vctrl ctrl_src 0 PWL(0 {vlow}
+ {t1} {vlow} {t1+50p} {vlow+vstep}
+ {t2} {vlow+vstep} {t2+50p} {vlow+2*vstep}
+ {t3} {vlow+2*vstep} {t3+50p} {vlow+3*vstep}
+ {t4} {vlow+3*vstep} {t4+50p} {vlow+4*vstep})
Rctrl ctrl_src vctrl 1k
Ibias 0 ibias_src 20u
Rbias ibias_src 0 1meg
Vbias_meter ibias_src ibias 0

Xdut vdd 0 en band0 band1 band2 vctrl ibias p0 p1 p2 p3 p4 p5 p6 p7 octophase
Xload 0 p0 p1 p2 p3 p4 p5 p6 p7 mixer_loads

* record after start-up only, 3 ps steps for a frequency-only bench
.tran 3p {t5} {start} 3p

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xdut.ck) v(vctrl) v(band0) v(band1) v(band2)
run
wrdata kvco.txt v(xdut.ck) v(vctrl) v(band0) v(band1) v(band2)
.endc
.end
