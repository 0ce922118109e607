* delay_cell: one latched, current-starved differential stage
.subckt delay_cell VDD VSS IP IN OP ON TP TN VBP VBN RUN PRE

* main inverters
XHP1 hp1 VBP VDD VDD sg13_lv_pmos w=24u l=0.2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  $ header, 2x footer for hole mobility, F of 1.3 GHz at slow_cold
XMP1 OP IP hp1 VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u      $ 2x NMOS, equal pull at the switching point
XMN1 OP IP fn1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u           $ drives next stage, latch, tap and two NAND inputs
XFN1 fn1 VBN VSS VSS sg13_lv_nmos w=12u l=0.2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  $ footer, L 0.2 for matching, 6x main for a small drop fully on
XHP2 hp2 VBP VDD VDD sg13_lv_pmos w=24u l=0.2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  $ as XHP1
XMP2 ON IN hp2 VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u      $ as XMP1
XMN2 ON IN fn2 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u           $ as XMN1
XFN2 fn2 VBN VSS VSS sg13_lv_nmos w=12u l=0.2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  $ as XFN1

* latch pair
XLH1 lh1 VBP VDD VDD sg13_lv_pmos w=6u l=0.2u as=2.04p ad=2.04p ps=12.68u pd=12.68u   $ quarter of the main header, fixed latch fraction
XLP1 OP ON lh1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ quarter of the main PMOS, holds A and B apart without stalling the ring
XLN1 OP ON lf1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ quarter of the main NMOS
XLF1 lf1 VBN VSS VSS sg13_lv_nmos w=3u l=0.2u as=1.02p ad=1.02p ps=6.68u pd=6.68u     $ quarter of the main footer
XLH2 lh2 VBP VDD VDD sg13_lv_pmos w=6u l=0.2u as=2.04p ad=2.04p ps=12.68u pd=12.68u   $ as XLH1
XLP2 ON OP lh2 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ as XLP1
XLN2 ON OP lf2 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ as XLN1
XLF2 lf2 VBN VSS VSS sg13_lv_nmos w=3u l=0.2u as=1.02p ad=1.02p ps=6.68u pd=6.68u     $ as XLF1

* preset, OP high and ON low while RUN is low
XPU1 OP RUN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, the ring is starved off while it acts
XPU2 ON VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ dummy, gives ON the load of XPU1
XPD1 OP VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ dummy, gives OP the load of XPD2
XPD2 ON PRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, the ring is starved off while it acts

* taps
* Two inverters square up the ring edges ahead of the pulse gates. Keeping
* them non-inverting gives the pulse's leading and trailing edges the same
* count of PMOS-driven transitions through taps, NAND and buffer.
XTA1 tp1 OP VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u      $ first tap, light load on the ring node
XTB1 tp1 OP VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u      $ 2:1 under XTA1, trips near mid-rail
XTC1 TP tp1 VDD VDD sg13_lv_pmos w=3.9u l=0.13u ng=2 as=1.326p ad=0.741p ps=9.16u pd=4.66u  $ second tap, two NAND inputs and one small inverter at fanout 2.3
XTD1 TP tp1 VSS VSS sg13_lv_nmos w=1.65u l=0.13u as=0.561p ad=0.561p ps=3.98u pd=3.98u     $ 2.4:1 under XTC1, rise and fall within 5 ps at every corner
XTA2 tn1 ON VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u      $ as XTA1
XTB2 tn1 ON VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u      $ as XTB1
XTC2 TN tn1 VDD VDD sg13_lv_pmos w=3.9u l=0.13u ng=2 as=1.326p ad=0.741p ps=9.16u pd=4.66u  $ as XTC1
XTD2 TN tn1 VSS VSS sg13_lv_nmos w=1.65u l=0.13u as=0.561p ad=0.561p ps=3.98u pd=3.98u     $ as XTD1

* local wiring
XC1 OP VSS cparasitic c=1.5f
XC2 ON VSS cparasitic c=1.5f
XC3 hp1 VSS cparasitic c=0.5f
XC4 hp2 VSS cparasitic c=0.5f
XC5 fn1 VSS cparasitic c=0.5f
XC6 fn2 VSS cparasitic c=0.5f
XC7 lh1 VSS cparasitic c=0.3f
XC8 lh2 VSS cparasitic c=0.3f
XC9 lf1 VSS cparasitic c=0.3f
XC10 lf2 VSS cparasitic c=0.3f
XC11 tp1 VSS cparasitic c=0.5f
XC12 tn1 VSS cparasitic c=0.5f
.ends delay_cell
