* outbuf: five-stage inverting buffer from one pulse gate to one mixer switch gate
.subckt outbuf VDD VSS PB P

* widening stages
XMP1 N1 PB VDD VDD sg13_lv_pmos w=1.9u l=0.13u as=0.646p ad=0.646p ps=4.48u pd=4.48u             $ 3.8:1, fast N1 rise on the leading edge
XMN1 N1 PB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u               $ slow N1 fall, keeps PB's load near 4 fF
XMP2 N2 N1 VDD VDD sg13_lv_pmos w=1.45u l=0.13u as=0.493p ad=0.493p ps=3.58u pd=3.58u            $ NMOS-leaning stage, slow N2 rise
XMN2 N2 N1 VSS VSS sg13_lv_nmos w=1.1u l=0.13u as=0.374p ad=0.374p ps=2.88u pd=2.88u             $ fast N2 fall on the leading edge

* trimming and output stages
XMP3 N3 N2 VDD VDD sg13_lv_pmos w=2.75u l=0.13u ng=2 as=0.935p ad=0.5225p ps=6.86u pd=3.51u      $ 1:1, fast N3 fall on the trailing edge
XMN3 N3 N2 VSS VSS sg13_lv_nmos w=2.75u l=0.13u ng=2 as=0.935p ad=0.5225p ps=6.86u pd=3.51u      $ fanout near 2 into stage 4
XMP4 N4 N3 VDD VDD sg13_lv_pmos w=7.9u l=0.13u ng=4 as=2.094p ad=1.501p ps=13.97u pd=9.42u       $ 5.3:1, fast N4 rise ends the pulse early
XMN4 N4 N3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u               $ slow N4 fall, takes back the widening
XMP5 P N4 VDD VDD sg13_lv_pmos w=6.75u l=0.13u ng=4 as=1.789p ad=1.282p ps=12.24u pd=8.27u       $ 50 to 90 % rise near 52 ps at slow_hot into the switch
XMN5 P N4 VSS VSS sg13_lv_nmos w=8.3u l=0.13u ng=4 as=2.2p ad=1.577p ps=14.57u pd=9.82u          $ NMOS-heavy, P falls in about 25 ps

* local wiring
XWN1 N1 VSS cparasitic c=1f
XWN2 N2 VSS cparasitic c=1f
XWN3 N3 VSS cparasitic c=1.5f
XWN4 N4 VSS cparasitic c=2f
.ends outbuf
