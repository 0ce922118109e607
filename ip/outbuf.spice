* outbuf: three-stage tapered buffer from one pulse gate to one mixer switch gate
.subckt outbuf VDD VSS PB P

* The P to N ratio is 2 in the first stage and 1.8 after it. With the slow
* edges of the NAND at PB this makes the rise and fall paths equal at tt.

* input stage
XMP1 N1 PB VDD VDD sg13_lv_pmos w=1.34u l=0.13u as=0.4556p ad=0.4556p ps=3.36u pd=3.36u  $ with XMN1 about 3.7 fF at PB, the NAND stays small
XMN1 N1 PB VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u  $ 1.5:1 under XMP1, matches the fast PB edges of the NAND

* middle stage
XMP2 N2 N1 VDD VDD sg13_lv_pmos w=2.58u l=0.13u ng=2 as=0.8772p ad=0.4902p ps=6.52u pd=3.34u  $ stage 2 twice stage 1, fanout 2 on the slow-edged N1
XMN2 N2 N1 VSS VSS sg13_lv_nmos w=1.42u l=0.13u as=0.4828p ad=0.4828p ps=3.52u pd=3.52u  $ 1.8:1, balances the fall path against the rise path

* output stage
XMP3 P N2 VDD VDD sg13_lv_pmos w=4.5u l=0.13u ng=4 as=1.193p ad=0.855p ps=8.87u pd=6.02u  $ 50 to 90 % rise near 43 ps at tt into the 38 fF switch and wire
XMN3 P N2 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u  $ 1.8:1, P falls as fast as it rises

* local wiring
XWN1 N1 VSS cparasitic c=1f
XWN2 N2 VSS cparasitic c=2f
.ends outbuf
