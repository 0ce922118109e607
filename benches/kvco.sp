* kvco: ring frequency at five control steps within one band

* band code from the parameter band
.param bit0 = {band - 2*floor(band/2)}
.param bit1 = {floor(band/2) - 2*floor(band/4)}
.param bit2 = {floor(band/4)}
.param vlow = 0.2
.csparam vdd_c = {vdd}
.csparam band_c = {band}

* supply and inputs; the control steps are applied by steps.spice
VDD vdd 0 {vdd}
Ven en_src 0 PWL(0 0 50p {vdd})
Vband0 band0_src 0 {bit0*vdd}
Vband1 band1_src 0 {bit1*vdd}
Vband2 band2_src 0 {bit2*vdd}
Vctrl ctrl_src 0 {vlow}
.include drive.spice

* Recorded from 8 ns, after start-up, at 3 ps steps for a frequency-only
* bench. The stop time only bounds the run: steps.spice pauses it and ends
* it once the last setting has its periods. Five settings of three periods
* at 130 MHz or more each, with settling, fit well inside it.
.param t_start = 8n
.param t_stop = 300n
.csparam record_start = {t_start}
.csparam record_stop = {t_stop}
.option klu
.tran 3p {t_stop} {t_start} 3p

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vdd) v(xdut.ck) v(vctrl) v(band0) v(band1) v(band2)
* VCTRL from 0.2 V to VDD - 0.2 V in four equal steps
set bench_name = kvco
let step_vc = 0.2 + (vdd_c - 0.4)*vector(5)/4
let step_code = band_c + 0*vector(5)
.include steps.spice
wrdata kvco.txt v(xdut.ck) v(vctrl) v(band0) v(band1) v(band2)
.endc
.end
