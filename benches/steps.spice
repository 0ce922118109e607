* steps: a stepped transient that holds each setting only as long as its figure needs
* Control lines for a .control block. Expects the vectors step_vc (VCTRL
* source, V) and step_code (band code), one element a setting, the first of
* them already applied by the deck's sources Vctrl and Vband0 to Vband2;
* record_start and record_stop, the deck's .tran start and stop; bench_name;
* and v(vdd) saved.
*
* meas/tuning.py reads a setting's frequency from the last three periods of
* CK before the next setting, all of them at least 2 ns after the setting
* began. The bias settles after a VCTRL or band step with a time constant
* of about 1 ns at tt (in kvco at tt, band 5, with the extracted core, a
* period read 3 ns after a step of 0.2 V was still 3.5 % slow, one read
* 5 ns after it 0.2 %), and more slowly where its
* currents are smaller. So each setting is held until three periods that
* start 2.5 ns after it began (2 ns, and 0.5 ns for the control node to
* move) differ by at most 0.2 % from first to last, or until 16 edges have
* come, and the next setting is applied where the run stands. A fixed
* schedule would have to hold every setting for the slowest corner's
* periods and settling.
* benches/settle.spice takes each look and says where the next one is due.
let n_steps = length(step_vc)
let k = 0
let t_set = record_start
let t_from = t_set + 2.5n
let t_look = t_from + 1n
let half = 0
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
let bits = 0
let bit = 0
let steps_done = 0
stop when time > $&t_look
run
let half = v(vdd)[length(v(vdd)) - 1]/2
while steps_done = 0
  let t_now = time[length(time) - 1]
  if t_now <= t_last
    echo "$bench_name: the transient stopped at $&t_now s before setting $&k had settled, no figures printed"
    quit 1
  end
  if t_now >= record_stop
    echo "$bench_name: the transient ended at $&t_now s before setting $&k had settled, no figures printed"
    quit 1
  end
  let t_last = t_now

.include settle.spice
  if held = 1
    let k = k + 1
    if k = n_steps
      let steps_done = 1
    else
      alter vctrl dc = step_vc[k]
      let bits = step_code[k]
      let bit = bits - 2*floor(bits/2)
      alter vband0 dc = bit*2*half
      let bits = floor(bits/2)
      let bit = bits - 2*floor(bits/2)
      alter vband1 dc = bit*2*half
      let bits = floor(bits/2)
      alter vband2 dc = bits*2*half
      let t_set = t_now
      let t_from = t_set + 2.5n
      let t_look = t_from + 1n
      let n_edges = 0
    end
  end
  if steps_done = 0
    delete all
    stop when time > $&t_look
    resume
  end
end
