* kvco: ring frequency at five control steps within one band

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
Vband0 band0_src 0 {bit0*vdd}
Vband1 band1_src 0 {bit1*vdd}
Vband2 band2_src 0 {bit2*vdd}
Vctrl ctrl_src 0 PWL(0 {vlow}
+ {t1} {vlow} {t1+50p} {vlow+vstep}
+ {t2} {vlow+vstep} {t2+50p} {vlow+2*vstep}
+ {t3} {vlow+2*vstep} {t3+50p} {vlow+3*vstep}
+ {t4} {vlow+3*vstep} {t4+50p} {vlow+4*vstep})
.include drive.spice

* record after start-up only, 3 ps steps for a frequency-only bench
.tran 3p {t5} {start} 3p

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xdut.xpath.ck) v(vctrl) v(band0) v(band1) v(band2)
run
wrdata kvco.txt v(xdut.xpath.ck) v(vctrl) v(band0) v(band1) v(band2)
.endc
.end
