* trim: secant on VCTRL to the frequency target, control lines for a .control block
* Expects target, tolerance, settled, bench_name, pick_band and code set, and
* the deck's parameters code and vc. Each probe reads three periods of CK after
* settled. With pick_band = 1 the first two probes, at mid control in bands 3
* and 6, pick the band before the secant starts.
let runs = 0
let vc = 0
let v_prev = 0
let f_prev = 0
let f = 0
let f_first = 0
let gain = 0
let v_next = 0
let supply = 0
let half = 0
let probe_stop = 0
let f_slowest = 0.8*target
let secant_start = 1 + 2*pick_band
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
  meas tran t_first when v(xdut.xpath.ck)=$&half rise=1 from=$&settled
  meas tran t_fourth when v(xdut.xpath.ck)=$&half rise=4 from=$&settled
  if t_fourth < 0
    echo "$bench_name: CK gives no three periods after $&settled s in run $&runs, no figures printed"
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

  * band from two probes
  if runs < secant_start
    if runs = 1
      let f_first = f
      let code = 6
    else
      let gain = 2.5 + 1.5*(target - f_first)/(f - f_first)
      let code = floor(2*gain - 2 + 0.5)
      if code < 0
        let code = 0
      end
      if code > 7
        let code = 7
      end
    end
  else
    if abs(f - target) < tolerance*target
      let done = 1
    else
      if runs = secant_start
        let v_next = vc + (target - f)*supply/(0.8*f)
        * The guessed slope overshoots where the NMOS leg turns off, and a
        * probe far below the target would hold too few periods.
        if v_next < vc - 0.15
          let v_next = vc - 0.15
        end
      else
        if f = f_prev
          let v_next = -1
        else
          let v_next = vc + (target - f)*(vc - v_prev)/(f - f_prev)
        end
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

      * The same end of the control range twice: the target lies in the
      * next band, and the secant starts over there.
      if v_next < 0
        if f < target
          let code = code + 1
        else
          let code = code - 1
        end
        if code < 0
          let code = 0
        end
        if code > 7
          let code = 7
        end
        let vc = supply/2
        let f_prev = 0
        let secant_start = runs + 1
      end
    end
  end
  if runs >= 12
    let done = 2
  end
  if done = 0
    destroy all
  end
end
if done = 2
  echo "$bench_name: trim did not reach the target within the tolerance in 12 runs, no figures printed"
  quit 1
end
