* enable: RC-delayed RUN and its complement PRE
.subckt enable VDD VSS EN RUN PRE

* delay
* The capacitor sits between EN and the inverters and goes to VSS, so a
* discharged capacitor reads as not enabled and the preset holds through the delay.
XR EN X VSS rppd w=0.5u l=15u b=0  $ about 7.8 kohm, RUN 0.64 to 1.27 ns behind EN over corners
XMC VSS X VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ gate capacitor, 90 to 100 fF once X passes 0.5 V

* inverter chain
* From a discharged start every output pulls up at once. Strong pull-ups in the
* first, third and last inverters and a weak one in the RUN driver let N1, N3
* and PRE win, so RUN stays low.
XMN1 N1 X VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ small load on the slow RC ramp
XMP1 N1 X VDD VDD sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u  $ N1 rises first from a discharged start
XMN2 N2 N1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ holds N2 low once N1 rises
XMP2 N2 N1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ weak, small N2 bump from a discharged start
XMN3 N3 N2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ minimum useful, N3 only falls on a real enable
XMP3 N3 N2 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u  $ N3 rises ahead of RUN from a discharged start
XMN4 RUN N3 VSS VSS sg13_lv_nmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u  $ pulls 15 fF of RUN low, RUN falls fast on disable
XMP4 RUN N3 VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ weak, limits the RUN bump from a discharged start
XMN5 PRE RUN VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ PRE falls within one stage of RUN rising
XMP5 PRE RUN VDD VDD sg13_lv_pmos w=3.6u l=0.13u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u  $ PRE above 90 % within 100 ps from a discharged start

* local wiring
XWX X VSS cparasitic c=1f
XWN1 N1 VSS cparasitic c=1f
XWN2 N2 VSS cparasitic c=1f
XWN3 N3 VSS cparasitic c=1f
.ends enable
