* tune: every band at both ends of the control range

.csparam vdd_c = {vdd}

* supply and inputs; band 0 at 0.2 V first, the rest applied by steps.spice
VDD vdd 0 {vdd}
Ven en_src 0 PWL(0 0 50p {vdd})
Vband0 band0_src 0 0
Vband1 band1_src 0 0
Vband2 band2_src 0 0
Vctrl ctrl_src 0 0.2
.include drive.spice

* Recorded from 8 ns, after start-up, at 3 ps steps for a frequency-only
* bench. The stop time only bounds the run: steps.spice pauses it and ends
* it once the last setting has its periods. Sixteen settings of three
* periods at 130 MHz or more each, with settling, fit well inside it.
.param t_start = 8n
.param t_stop = 500n
.csparam record_start = {t_start}
.csparam record_stop = {t_stop}
.option klu
.tran 3p {t_stop} {t_start} 3p

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vdd) v(xdut.ck) v(vctrl) v(band0) v(band1) v(band2)
* band b at its low control end (setting 2b) and its high end (setting 2b + 1)
set bench_name = tune
let step_code = floor(vector(16)/2)
let step_vc = 0.2 + (vdd_c - 0.4)*(vector(16) - 2*step_code)
.include steps.spice
wrdata tune.txt v(xdut.ck) v(vctrl) v(band0) v(band1) v(band2)
.endc
.end
