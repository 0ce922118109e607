* tune: every band at both ends of the control range

* schedule
* Each setting holds 2 ns of settling and three periods of the frequency we
* expect there at the slowest corner, less 15 % for margin. Band b sits at
* its low control end up to e(2b) and at its high end up to e(2b+1).
.param f_floor = 130e6
.func f_low(b) {f_floor*pwr((2 + b)/2, 0.85)}
.func hold_low(b) {2n + 3/(0.85*f_low(b))}
.func hold_high(b) {2n + 3/(0.85*2*f_low(b))}
.param start = 8n
.param e0 = {start + hold_low(0)}
.param e1 = {e0 + hold_high(0)}
.param e2 = {e1 + hold_low(1)}
.param e3 = {e2 + hold_high(1)}
.param e4 = {e3 + hold_low(2)}
.param e5 = {e4 + hold_high(2)}
.param e6 = {e5 + hold_low(3)}
.param e7 = {e6 + hold_high(3)}
.param e8 = {e7 + hold_low(4)}
.param e9 = {e8 + hold_high(4)}
.param e10 = {e9 + hold_low(5)}
.param e11 = {e10 + hold_high(5)}
.param e12 = {e11 + hold_low(6)}
.param e13 = {e12 + hold_high(6)}
.param e14 = {e13 + hold_low(7)}
.param e15 = {e14 + hold_high(7)}
.param vlow = 0.2
.param vhigh = {vdd - 0.2}

* supply and inputs
VDD vdd 0 {vdd}
Ven en_src 0 PWL(0 0 50p {vdd})
Vband0 band0_src 0 PWL(0 0 {e1} 0 {e1+50p} {vdd} {e3} {vdd} {e3+50p} 0 {e5} 0 {e5+50p} {vdd}
+ {e7} {vdd} {e7+50p} 0 {e9} 0 {e9+50p} {vdd} {e11} {vdd} {e11+50p} 0 {e13} 0 {e13+50p} {vdd})
Vband1 band1_src 0 PWL(0 0 {e3} 0 {e3+50p} {vdd} {e7} {vdd} {e7+50p} 0 {e11} 0 {e11+50p} {vdd})
Vband2 band2_src 0 PWL(0 0 {e7} 0 {e7+50p} {vdd})
Vctrl ctrl_src 0 PWL(0 {vlow} {e0} {vlow} {e0+50p} {vhigh}
+ {e1} {vhigh} {e1+50p} {vlow} {e2} {vlow} {e2+50p} {vhigh}
+ {e3} {vhigh} {e3+50p} {vlow} {e4} {vlow} {e4+50p} {vhigh}
+ {e5} {vhigh} {e5+50p} {vlow} {e6} {vlow} {e6+50p} {vhigh}
+ {e7} {vhigh} {e7+50p} {vlow} {e8} {vlow} {e8+50p} {vhigh}
+ {e9} {vhigh} {e9+50p} {vlow} {e10} {vlow} {e10+50p} {vhigh}
+ {e11} {vhigh} {e11+50p} {vlow} {e12} {vlow} {e12+50p} {vhigh}
+ {e13} {vhigh} {e13+50p} {vlow} {e14} {vlow} {e14+50p} {vhigh})
.include drive.spice

* record after start-up only, 3 ps steps for a frequency-only bench
.tran 3p {e15} {start} 3p

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xdut.xpath.ck) v(vctrl) v(band0) v(band1) v(band2)
run
wrdata tune.txt v(xdut.xpath.ck) v(vctrl) v(band0) v(band1) v(band2)
.endc
.end
