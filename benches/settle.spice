* settle: one look at a paused run, control lines for steps.spice and trim.spice
* Expects half, t_now, t_from (where the setting's reading may begin) and
* n_edges with e_1 to e_4, the last four rising edges of CK after t_from
* (e_4 the newest), which it updates with the edges that came since the
* last look. Sets held = 1 once the last three periods differ by at most
* 0.2 % from first to last, which is where the bias has settled after a
* step, or once 16 edges have come; else t_look, the next pause, at the
* edge that the last period predicts, 1 ns on before two edges have come.
let new_edge = 1
while new_edge = 1
  let edge_from = t_from
  if n_edges > 0
    let edge_from = e_4 + 1p
  end
  let step_edge = -1
  meas tran step_edge when v(xdut.ck)=$&half rise=1 from=$&edge_from
  if step_edge > 0
    let e_1 = e_2
    let e_2 = e_3
    let e_3 = e_4
    let e_4 = step_edge
    let n_edges = n_edges + 1
  else
    let new_edge = 0
  end
end
let held = 0
if n_edges >= 4
  if abs((e_2 - e_1) - (e_4 - e_3)) <= 0.002*(e_4 - e_3)
    let held = 1
  end
  if n_edges >= 16
    let held = 1
  end
end
if held = 0
  if n_edges >= 2
    let t_look = e_4 + 1.1*(e_4 - e_3)
    * a period that grows after a step down comes later than predicted
    if t_look < t_now + 0.1*(e_4 - e_3)
      let t_look = t_now + 0.2*(e_4 - e_3)
    end
  else
    let t_look = t_now + 1n
  end
end
