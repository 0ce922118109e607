* trim: secant on VCTRL to the frequency target, control lines for a .control block
* Expects target, tolerance, settled, bench_name, pick_band and code set, the
* deck's parameters code and vc, its sources Vctrl and Vband0 to Vband2,
* run_stop, and v(vdd) and v(xdut.ck) saved. With pick_band = 1 the
* first two probes, at mid control in bands 3 and 6, pick the band before
* the secant starts.
*
* The probes follow one another in one transient, whose stop time run_stop
* only bounds it. Each reads the last three periods of CK that come after
* t_from, once they agree (benches/settle.spice): for the first probe
* t_from is settled after the start, for each later one 2.5 ns after its
* setting is applied where the run stands. At the end the deck's
* parameters hold the setting found, the circuit is reset to it, and
* t_from is where the last probe's reading could begin.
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
let secant_start = 1 + 2*pick_band
let done = 0
let t_from = settled
let t_look = settled + 1n
let t_now = 0
let t_last = 0
let n_edges = 0
let e_1 = 0
let e_2 = 0
let e_3 = 0
let e_4 = 0
let step_edge = -1
let edge_from = 0
let new_edge = 1
let held = 0
let at_end = 0
let bits = 0
let bit = 0
stop when time > $&t_look
run
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply/2
let vc = supply/2
while done = 0
  let t_now = time[length(time) - 1]
  if t_now <= t_last
    echo "$bench_name: the transient stopped at $&t_now s during probe $&runs, no figures printed"
    quit 1
  end
  if t_now >= run_stop
    echo "$bench_name: the transient ended at $&t_now s during probe $&runs, no figures printed"
    quit 1
  end
  let t_last = t_now
.include settle.spice
  if held = 1
    let runs = runs + 1
    let f = 3/(e_4 - e_1)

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
        * At an end of the control range with the target beyond it: the
        * clip makes the top of a band flat, so the target lies in the
        * next band whatever the secant says.
        let at_end = 0
        if vc >= supply - 0.2
          if f < target
            let at_end = 1
          end
        end
        if vc <= 0.2
          if f > target
            let at_end = 1
          end
        end
        if runs = secant_start
          let v_next = vc + (target - f)*supply/(0.8*f)
          * The guessed slope overshoots where the NMOS leg turns off, and a
          * probe far below the target would hold too few periods.
          if v_next < vc - 0.15
            let v_next = vc - 0.15
          end
        else
          * Two probes at one setting: the clamp below held VCTRL at an
          * end of the range. Their readings differ by a few tenths of a
          * percent with the run's history, so the setting is compared.
          let v_next = -1
          if abs(vc - v_prev) > 0
            if abs(f - f_prev) > 0
              let v_next = vc + (target - f)*(vc - v_prev)/(f - f_prev)
            end
          end
        end
        if at_end = 1
          let v_next = -1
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

        * The target lies in the next band, and the secant starts over
        * there.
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

    * the next probe, where the run stands
    if done = 0
      alter vctrl dc = vc
      let bits = code
      let bit = bits - 2*floor(bits/2)
      alter vband0 dc = bit*supply
      let bits = floor(bits/2)
      let bit = bits - 2*floor(bits/2)
      alter vband1 dc = bit*supply
      let bits = floor(bits/2)
      alter vband2 dc = bits*supply
      let t_from = t_now + 2.5n
      let t_look = t_from + 1n
      let n_edges = 0
    end
  end
  if done = 0
    delete all
    stop when time > $&t_look
    resume
  end
end
delete all
if done = 2
  echo "$bench_name: trim did not reach the target within the tolerance in 12 probes, no figures printed"
  quit 1
end
alterparam code = $&code
alterparam vc = $&vc
reset
