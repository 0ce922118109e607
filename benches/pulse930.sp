* pulse930: eight loaded pulses at 930 MHz, VCTRL trimmed, phases untrimmed
.include ../ip/octophase.spice
.include loads.spice

* setting, moved by the trim below
.param code = 3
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

* probe run, frequency only
.tran 3p 16n 0 3p

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vdd) v(xdut.ck) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) i(vdd) i(vbias_meter)
+ v(xdut.xcore.a1) v(xdut.xcore.b1) v(xdut.xcore.a2) v(xdut.xcore.b2)
+ v(xdut.xcore.a3) v(xdut.xcore.b3) v(xdut.xcore.a4) v(xdut.xcore.b4)
let target = 930e6
let tolerance = 0.005
let settled = 6n

* Each probe reads three periods of CK once the ring has started and the
* bias has had 2 ns to settle. The first two probes, at mid control in
* bands 3 and 6, give the band, and a secant on VCTRL does the rest.
let runs = 0
let code = 3
let vc = 0
let v_prev = 0
let f_prev = 0
let f = 0
let f_band3 = 0
let gain = 0
let v_next = 0
let supply = 0
let half = 0
let probe_stop = 0
let f_slowest = 0.8*target
let done = 0
while done = 0
  if runs = 0
    run
  else
    alterparam code = $&code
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
    echo "pulse930: CK gives no three periods after $&settled s in run $&runs, no figures printed"
    quit 1
  end
  let f = 3/(t_fourth - t_first)
  if f < f_slowest
    let f_slowest = f
  end
  let probe_stop = settled + 4.5/f_slowest
  if runs = 1
    let vc = supply/2
    let f_band3 = f
    let code = 6
  else
    if runs = 2
      let gain = 2.5 + 1.5*(target - f_band3)/(f - f_band3)
      let code = floor(2*gain - 2 + 0.5)
      if code < 0
        let code = 0
      end
      if code > 7
        let code = 7
      end
    else
      if abs(f - target) < tolerance*target
        let done = 1
      else
        if runs = 3
          let v_next = vc + (target - f)*supply/(0.8*f)
        else
          if f = f_prev
            echo "pulse930: the last two probes gave one frequency, no figures printed"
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
    end
  end
  if runs >= 10
    let done = 2
  end
  destroy all
end

if done = 2
  echo "pulse930: trim did not reach 930 MHz within 0.5 % in 10 runs, no figures printed"
  quit 1
end
echo "band_code = $&code"
echo "vctrl_v = $&vc"
echo "trim_runs = $&runs"
echo "f_trim_mhz = $&f"

* measured run, 2 ps steps, recorded after start-up
let stop = settled + 7/f
tran 2p $&stop $&settled 2p
let from = stop - 4/f
meas tran f_check_period trig v(p0) val=$&half rise=1 from=$&from targ v(p0) val=$&half rise=4 from=$&from
meas tran idd avg i(vdd) from=$&from to=$&stop
meas tran ibias_in avg i(vbias_meter) from=$&from to=$&stop
let idd_ma = 1000*(ibias_in - idd)
echo "idd_ma = $&idd_ma"

* A/B crossing of each stage, A rising and A falling
meas tran vcross_s1_up find v(xdut.xcore.a1) when v(xdut.xcore.a1)=v(xdut.xcore.b1) rise=1 from=$&from
meas tran vcross_s1_down find v(xdut.xcore.a1) when v(xdut.xcore.a1)=v(xdut.xcore.b1) fall=1 from=$&from
meas tran vcross_s2_up find v(xdut.xcore.a2) when v(xdut.xcore.a2)=v(xdut.xcore.b2) rise=1 from=$&from
meas tran vcross_s2_down find v(xdut.xcore.a2) when v(xdut.xcore.a2)=v(xdut.xcore.b2) fall=1 from=$&from
meas tran vcross_s3_up find v(xdut.xcore.a3) when v(xdut.xcore.a3)=v(xdut.xcore.b3) rise=1 from=$&from
meas tran vcross_s3_down find v(xdut.xcore.a3) when v(xdut.xcore.a3)=v(xdut.xcore.b3) fall=1 from=$&from
meas tran vcross_s4_up find v(xdut.xcore.a4) when v(xdut.xcore.a4)=v(xdut.xcore.b4) rise=1 from=$&from
meas tran vcross_s4_down find v(xdut.xcore.a4) when v(xdut.xcore.a4)=v(xdut.xcore.b4) fall=1 from=$&from
wrdata pulses.txt v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
.endc
.end
