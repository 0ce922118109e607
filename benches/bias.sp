* bias: band DAC gain of the starving currents, from a .dc of the bias alone

* supply and inputs, RUN held high
VDD vdd 0 {vdd}
Vrun run_src 0 {vdd}
Vband0 band0_src 0 0
Vband1 band1_src 0 0
Vband2 band2_src 0 0
Vctrl ctrl_src 0 0.2
Rrun run_src run 100
Rband0 band0_src band0 100
Rband1 band1_src band1 100
Rband2 band2_src band2 100
Rctrl ctrl_src vctrl 1k
Ibias 0 ibias_src 20u
Rbias ibias_src 0 1meg
Vbias_meter ibias_src ibias 0
.include ../ip/octophase.spice

Xbias vdd 0 vctrl ibias band0 band1 band2 run vbp vbn bias

* One main footer and one main header of the ring, drains held at half the
* supply, read the starving currents on either side.
Xfooter footer_d vbn 0 0 sg13_lv_nmos w=30u l=0.4u ng=5 as=6.6p ad=6.6p ps=38.2u pd=38.2u
Xheader header_d vbp vdd vdd sg13_lv_pmos w=30u l=0.2u ng=5 as=6.6p ad=6.6p ps=38.2u pd=38.2u
Vfooter mid_n footer_d 0
Vheader header_d mid_p 0
Vmid_n mid_n 0 {vdd/2}
Vmid_p mid_p 0 {vdd/2}

.control
option numdgt=9
* Vectors made after an analysis belong to its plot and vanish with the next
* one, so every vector of the loops is made here first.
let vdd_now = 0
let step_err_pct = 0
let footer_ua = vector(8)
let header_ua = vector(8)
let steps = vector(7)
let i_low_ua = 0
let i_top_ua = 0
let gain_low = 0
let gain_top = 0
let vc_now = 0
let bits = 0
let bit = 0
let code = 0
let side = 0
let current = vector(8)
let mean_step = 0
let err = 0

* each band at the bottom and the top of the control range
let range_end = 0
while range_end < 2
  let code = 0
  while code < 8
    let bits = code
    let bit = bits - 2*floor(bits/2)
    op
    let vdd_now = v(vdd)
    alter vband0 dc = bit*vdd_now
    let bits = floor(bits/2)
    let bit = bits - 2*floor(bits/2)
    alter vband1 dc = bit*vdd_now
    let bits = floor(bits/2)
    alter vband2 dc = bits*vdd_now
    let vc_now = 0.2 + range_end*(vdd_now - 0.4)
    alter vctrl dc = vc_now
    op
    let footer_ua[code] = i(vfooter)*1e6
    let header_ua[code] = i(vheader)*1e6
    let code = code + 1
  end
  echo "VCTRL $&vc_now V, footer current by band, uA: $&footer_ua"
  echo "VCTRL $&vc_now V, header current by band, uA: $&header_ua"
  if footer_ua[0] <= 0
    echo "bias: no footer current at band 0, no figures printed"
    quit 1
  end
  if header_ua[0] <= 0
    echo "bias: no header current at band 0, no figures printed"
    quit 1
  end

* Each code adds one DAC unit, so every step should equal the mean step.
  let side = 0
  while side < 2
    if side = 0
      let current = footer_ua
    else
      let current = header_ua
    end
    let code = 0
    while code < 7
      let steps[code] = current[code + 1] - current[code]
      let code = code + 1
    end
    let mean_step = (current[7] - current[0])/7
    let code = 0
    while code < 7
      let err = abs(steps[code]/mean_step - 1)*100
      if err > step_err_pct
        let step_err_pct = err
      end
      let code = code + 1
    end
    let side = side + 1
  end

  if range_end = 0
    let i_low_ua = footer_ua[0]
    let gain_low = footer_ua[7]/footer_ua[0]
  else
    let i_top_ua = footer_ua[7]
    let gain_top = footer_ua[7]/footer_ua[0]
  end
  let range_end = range_end + 1
end

echo "dac_step_err_pct = $&step_err_pct"
echo "gain7_low = $&gain_low"
echo "gain7_top = $&gain_top"
echo "i_band0_low_ua = $&i_low_ua"
echo "i_band7_top_ua = $&i_top_ua"
.endc
.end
