* delay_cell: one latched, current-starved differential stage
.subckt delay_cell VDD VSS IP IN OP ON TP TN VBP VBN RUN PRE

* main inverters
XHP1 hp1 VBP VDD VDD sg13_lv_pmos w=30u l=0.2u ng=5 as=6.6p ad=6.6p ps=38.2u pd=38.2u                   $ header, 1.25 of the VBP master so band 7 tops 1 GHz at the slow corners
XMP1 OP IP hp1 VDD sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u                   $ 2x NMOS, equal pull at the switching point
XMN1 OP IP fn1 VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u                      $ drives next stage, latch and tap
XFN1 fn1 VBN VSS VSS sg13_lv_nmos w=30u l=0.4u ng=5 as=6.6p ad=6.6p ps=38.2u pd=38.2u                   $ footer, 1.25 of the VBN master, L 0.4 for matching at low overdrive
XHP2 hp2 VBP VDD VDD sg13_lv_pmos w=30u l=0.2u ng=5 as=6.6p ad=6.6p ps=38.2u pd=38.2u                   $ as XHP1
XMP2 ON IN hp2 VDD sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u                   $ as XMP1
XMN2 ON IN fn2 VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u                      $ as XMN1
XFN2 fn2 VBN VSS VSS sg13_lv_nmos w=30u l=0.4u ng=5 as=6.6p ad=6.6p ps=38.2u pd=38.2u                   $ as XFN1

* latch pair
XLH1 lh1 VBP VDD VDD sg13_lv_pmos w=7.5u l=0.2u as=2.55p ad=2.55p ps=15.68u pd=15.68u                   $ quarter of the main header, fixed latch fraction
XLP1 OP ON lh1 VDD sg13_lv_pmos w=1.25u l=0.13u as=0.425p ad=0.425p ps=3.18u pd=3.18u                   $ quarter of the main PMOS, holds A and B apart without stalling the ring
XLN1 OP ON lf1 VSS sg13_lv_nmos w=0.625u l=0.13u as=0.2125p ad=0.2125p ps=1.93u pd=1.93u                $ quarter of the main NMOS
XLF1 lf1 VBN VSS VSS sg13_lv_nmos w=7.5u l=0.4u as=2.55p ad=2.55p ps=15.68u pd=15.68u                   $ quarter of the main footer
XLH2 lh2 VBP VDD VDD sg13_lv_pmos w=7.5u l=0.2u as=2.55p ad=2.55p ps=15.68u pd=15.68u                   $ as XLH1
XLP2 ON OP lh2 VDD sg13_lv_pmos w=1.25u l=0.13u as=0.425p ad=0.425p ps=3.18u pd=3.18u                   $ as XLP1
XLN2 ON OP lf2 VSS sg13_lv_nmos w=0.625u l=0.13u as=0.2125p ad=0.2125p ps=1.93u pd=1.93u                $ as XLN1
XLF2 lf2 VBN VSS VSS sg13_lv_nmos w=7.5u l=0.4u as=2.55p ad=2.55p ps=15.68u pd=15.68u                   $ as XLF1

* preset, OP high and ON low while RUN is low
XPU1 OP RUN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u                   $ minimum, the ring is starved off while it acts
XPU2 ON VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u                   $ dummy, gives ON the load of XPU1
XPD1 OP VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u                   $ dummy, gives OP the load of XPD2
XPD2 ON PRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u                   $ minimum, the ring is starved off while it acts

* taps
* The first tap inverter is the only one that sees the slow ring edge. It is
* long for matching, and its 2.5:1 ratio puts its trip near the A/B crossing,
* where a lower trip would stretch the tap's high time and every pulse with it.
* In the drawn cell the TN net runs beside the NMOS row and carries about
* 0.9 fF more than TP, and with equal sizes the ON-side taps lagged by about
* 0.9 degree (extracted, tt). The ON side's second inverter is 0.87 of the OP
* side's, so it loads the slow first inverter less, which cuts the lag to
* about 0.5 degree.
XTA1 tp1 OP VDD VDD sg13_lv_pmos w=3u l=0.18u as=1.02p ad=1.02p ps=6.68u pd=6.68u                       $ trip near the ring crossing
XTB1 tp1 OP VSS VSS sg13_lv_nmos w=1.2u l=0.18u as=0.408p ad=0.408p ps=3.08u pd=3.08u                   $ L 0.18 halves the length draw of a 0.13 device
XTC1 TP tp1 VDD VDD sg13_lv_pmos w=7.5u l=0.13u ng=2 as=2.55p ad=1.425p ps=16.36u pd=8.26u              $ drives two pulse gates and the matched route
XTD1 TP tp1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u                  $ 2.5:1 under XTC1
XTA2 tn1 ON VDD VDD sg13_lv_pmos w=3u l=0.18u as=1.02p ad=1.02p ps=6.68u pd=6.68u                       $ as XTA1
XTB2 tn1 ON VSS VSS sg13_lv_nmos w=1.2u l=0.18u as=0.408p ad=0.408p ps=3.08u pd=3.08u                   $ as XTB1
XTC2 TN tn1 VDD VDD sg13_lv_pmos w=6.525u l=0.13u ng=2 as=2.219p ad=1.24p ps=14.41u pd=7.285u           $ 0.87 of XTC1, evens out the heavier TN net
XTD2 TN tn1 VSS VSS sg13_lv_nmos w=2.61u l=0.13u ng=2 as=0.8874p ad=0.4959p ps=6.58u pd=3.37u           $ 0.87 of XTD1
.ends delay_cell
