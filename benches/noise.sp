* noise: phase noise at 1 MHz from 600 MHz, an estimate from .noise
.include ../ip/octophase.spice
.include loads.spice

* setting, VCTRL moved by the trim below
.param code = 1
.param vc = {vdd/2}
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4)}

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
Vctrl ctrl_src 0 {vc}
Rctrl ctrl_src vctrl 1k
Ibias 0 ibias_src 20u
Rbias ibias_src 0 1meg
Vbias_meter ibias_src ibias 0

Xdut vdd 0 en band0 band1 band2 vctrl ibias p0 p1 p2 p3 p4 p5 p6 p7 octophase
Xload 0 p0 p1 p2 p3 p4 p5 p6 p7 mixer_loads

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

.tran 3p 16n 0 3p

.control
option numdgt=9
save v(vdd) v(xdut.ck) v(xdut.xcore.a1) v(op)
let target = 600e6
let tolerance = 0.005
let settled = 6n

* Secant on VCTRL to 600 MHz, three periods of CK a probe
let runs = 0
let vc = 0
let v_prev = 0
let f_prev = 0
let f = 0
let v_next = 0
let supply = 0
let half = 0
let slew_node = 0
let s_1mhz = 0
let s_100mhz = 0
let c_node = 0
let probe_stop = 0
let f_slowest = 0.8*target
let done = 0
while done = 0
  if runs = 0
    run
  else
    alterparam vc = $&vc
    reset
    tran 3p $&probe_stop 0 3p
  end
  let runs = runs + 1
  let supply = v(vdd)[length(v(vdd)) - 1]
  let half = supply/2
  let t_first = -1
  let t_fourth = -1
  meas tran t_first when v(xdut.ck)=$&half rise=1 from=$&settled
  meas tran t_fourth when v(xdut.ck)=$&half rise=4 from=$&settled
  if t_fourth < 0
    echo "noise: CK gives no three periods after $&settled s in run $&runs, no figures printed"
    quit 1
  end
  let f = 3/(t_fourth - t_first)
  if f < f_slowest
    let f_slowest = f
  end
  let probe_stop = settled + 4.5/f_slowest
  if runs = 1
    let vc = supply/2
  end
  if abs(f - target) < tolerance*target
    let done = 1
  else
    if runs = 1
      let v_next = vc + (target - f)*supply/(0.8*f)
    else
      if f = f_prev
        echo "noise: the last two probes gave one frequency, no figures printed"
        quit 1
      end
      let v_next = vc + (target - f)*(vc - v_prev)/(f - f_prev)
    end
    let v_prev = vc
    let f_prev = f
    let vc = v_next
    if vc < 0.2
      let vc = 0.2
    end
    if vc > supply - 0.2
      let vc = supply - 0.2
    end
  end
  if runs >= 8
    let done = 2
  end
  if done = 0
    destroy all
  end
end
if done = 2
  echo "noise: trim did not reach 600 MHz within 0.5 % in 8 runs, no figures printed"
  quit 1
end
echo "vctrl_v = $&vc"
echo "f_trim_mhz = $&f"

* slew of ring node A1 through VDD/2, rising
let slope = deriv(v(xdut.xcore.a1))
meas tran t_cross when v(xdut.xcore.a1)=$&half rise=2 from=$&settled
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

* jitter to phase noise
* A stage delay of T/8 integrates the noise current onto the node, so
* sigma_t^2 = S_i td/(2 (C slew)^2) a transition, eight transitions a period,
* and L(fm) = f^3 sigma_T^2/fm^2. S_i is taken at 1 MHz, flicker included.
let stage_delay = 1/(8*f)
let sigma_td2 = s_1mhz*stage_delay/(2*(c_node*slew_node)^2)
let pn = 10*log10(f^3*8*sigma_td2/1e12)
let s_i_1mhz_pa2 = s_1mhz*1e24
let s_i_100mhz_pa2 = s_100mhz*1e24
echo "s_i_1mhz_pa2 = $&s_i_1mhz_pa2"
echo "s_i_100mhz_pa2 = $&s_i_100mhz_pa2"
let slew_v_per_ns = slew_node/1e9
echo "slew_v_per_ns = $&slew_v_per_ns"
echo "pn_1mhz_dbc = $&pn"
.endc
.end
