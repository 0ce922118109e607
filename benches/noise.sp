* noise: phase noise at 1 MHz from 600 MHz, an estimate from .noise

* setting, VCTRL moved by the trim below
.param code = 1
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

* one stage held at its switching point for .noise
* Each main inverter has its input tied to its output, so the stage sits at
* its trip point with the starving current of the trimmed setting, from a
* second bias copy with the same inputs. Inoise at the current source Inode
* is the stage's noise current into node OP.
Xnoise_bias vdd 0 vctrl ibias_copy band0 band1 band2 vdd vbp_copy vbn_copy bias
Ibias_copy 0 ibias_copy 20u
Rbias_copy ibias_copy 0 1meg
Xstage vdd 0 op on op on tap_p tap_n vbp_copy vbn_copy vdd 0 delay_cell
Inode 0 op dc 0 ac 1

* one main footer and one main header on the copy's bias lines
* Their drains sit at half the supply behind current meters, and a unit
* transresistance turns each meter's current into a voltage for .noise, so
* the common noise of the bias chain shows as current noise of one stage.
Xprobe_n probe_nd vbn_copy 0 0 sg13_lv_nmos w=30u l=0.4u ng=5 as=6.6p ad=6.6p ps=38.2u pd=38.2u
Xprobe_p probe_pd vbp_copy vdd vdd sg13_lv_pmos w=30u l=0.2u ng=5 as=6.6p ad=6.6p ps=38.2u pd=38.2u
Vprobe_n probe_nm probe_nd 0
Vprobe_p probe_pd probe_pm 0
Vprobe_nmid probe_nm 0 {vdd/2}
Vprobe_pmid probe_pm 0 {vdd/2}
Hprobe_n probe_n_out 0 Vprobe_n 1
Hprobe_p probe_p_out 0 Vprobe_p 1
Rprobe_n probe_n_out 0 1meg
Rprobe_p probe_p_out 0 1meg

* probe run, frequency only; the trim's probes follow one another in it, and
* the stop time only bounds them
.param t_probes = 200n
.csparam run_stop = {t_probes}
* Sparse, not KLU, in this deck: KLU breaks .noise
.tran 3p {t_probes} 0 3p

.control
option numdgt=9
save v(vdd) v(xdut.ck) v(xdut.xpath.xcore.a1) v(op)
let target = 600e6
let tolerance = 0.005
let settled = 6n

let slew_node = 0
let s_1mhz = 0
let s_n_1mhz = 0
let s_p_1mhz = 0
let i_n = 0
let i_p = 0
let s_100mhz = 0
let c_node = 0
set bench_name = noise
let pick_band = 0
let code = 1
.include trim.spice
echo "vctrl_v = $&vc"
echo "f_trim_mhz = $&f"

* slew of ring node A1 through VDD/2, rising
let slope = deriv(v(xdut.xpath.xcore.a1))
meas tran t_cross when v(xdut.xpath.xcore.a1)=$&half rise=2 from=$&t_from
meas tran slew find slope at=$&t_cross
let slew_node = slew
destroy all

* noise current into OP, and the node capacitance from its admittance
* Points fall on 1 MHz (index 20) and 100 MHz (index 60) at 20 a decade.
* ngspice gives the density in A/sqrt(Hz), so it is squared here.
noise v(op) inode dec 20 100k 10g
setplot noise1
let s_1mhz = inoise_spectrum[20]^2
let s_100mhz = inoise_spectrum[60]^2
let f_low_point = frequency[20]
let f_high_point = frequency[60]
echo "noise_point_low_hz = $&f_low_point"
echo "noise_point_high_hz = $&f_high_point"
ac lin 1 1g 1g
let c_node = imag(1/v(op))/(2*pi*1e9)
let c_node_ff = c_node*1e15
echo "c_node_ff = $&c_node_ff"

* the bias chain's current noise at the probes, relative to their currents
op
let i_n = i(vprobe_n)
let i_p = i(vprobe_p)
noise v(probe_n_out) inode dec 20 100k 10g
setplot noise3
let s_n_1mhz = onoise_spectrum[20]^2
noise v(probe_p_out) inode dec 20 100k 10g
setplot noise5
let s_p_1mhz = onoise_spectrum[20]^2
let frac_n_1mhz = s_n_1mhz/i_n^2
let frac_p_1mhz = s_p_1mhz/i_p^2
echo "bias_frac_n_1mhz = $&frac_n_1mhz"
echo "bias_frac_p_1mhz = $&frac_p_1mhz"

* jitter to phase noise
* A stage delay of T/8 integrates the noise current onto the node, so
* sigma_t^2 = S_i td/(2 (C slew)^2) a transition, eight transitions a period,
* and L(fm) = f^3 sigma_T^2/fm^2. S_i is taken at 1 MHz, flicker included.
let stage_delay = 1/(8*f)
let sigma_td2 = s_1mhz*stage_delay/(2*(c_node*slew_node)^2)
let pn_stage = 10*log10(f^3*8*sigma_td2/1e12)

* The bias chain's noise is common to all eight stages, so it modulates the
* frequency: L(fm) = f^2 S_y/(2 fm^2). Headers and footers are taken as fully
* correlated, and the frequency as moving with the current one for one
* (the series law gives 1 - f/F, less than one), so this part is an upper bound.
let s_y = ((sqrt(frac_n_1mhz) + sqrt(frac_p_1mhz))/2)^2
let pn_bias = 10*log10(f^2*s_y/(2*1e12))
let pn = 10*log10(10^(pn_stage/10) + 10^(pn_bias/10))
let s_i_1mhz_pa2 = s_1mhz*1e24
let s_i_100mhz_pa2 = s_100mhz*1e24
echo "s_i_1mhz_pa2 = $&s_i_1mhz_pa2"
echo "s_i_100mhz_pa2 = $&s_i_100mhz_pa2"
let slew_v_per_ns = slew_node/1e9
echo "slew_v_per_ns = $&slew_v_per_ns"
echo "pn_stage_dbc = $&pn_stage"
echo "pn_bias_dbc = $&pn_bias"
echo "pn_1mhz_dbc = $&pn"
.endc
.end
