* outbuf: three-stage inverting buffer from one pulse gate to one mixer switch gate
.subckt outbuf VDD VSS PB P

* Every finger is its own instance, as it is drawn, so each draws its own
* mismatch and the length draws average out.
* stage 1
XMP1a N1 PB VDD VDD sg13_lv_pmos w=1.75u l=0.13u as=0.595p ad=0.595p ps=4.18u pd=4.18u                  $ fanout near 3 from the pulse gate; N1 rise starts the pulse
XMP1b N1 PB VDD VDD sg13_lv_pmos w=1.75u l=0.13u as=0.595p ad=0.595p ps=4.18u pd=4.18u
XMN1a N1 PB VSS VSS sg13_lv_nmos w=1.72u l=0.13u as=0.5848p ad=0.5848p ps=4.12u pd=4.12u                $ about as strong as the PMOS pair; N1 fall ends the pulse

* stage 2
XMP2a N2 N1 VDD VDD sg13_lv_pmos w=1.958u l=0.13u as=0.6657p ad=0.6657p ps=4.596u pd=4.596u             $ PMOS-leaning, quick N2 rise ends the pulse
XMP2b N2 N1 VDD VDD sg13_lv_pmos w=1.958u l=0.13u as=0.6657p ad=0.6657p ps=4.596u pd=4.596u
XMP2c N2 N1 VDD VDD sg13_lv_pmos w=1.958u l=0.13u as=0.6657p ad=0.6657p ps=4.596u pd=4.596u
XMP2d N2 N1 VDD VDD sg13_lv_pmos w=1.958u l=0.13u as=0.6657p ad=0.6657p ps=4.596u pd=4.596u
XMN2a N2 N1 VSS VSS sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u                   $ N2 fall starts the output pulse
XMN2b N2 N1 VSS VSS sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u

* stage 3
XMP3a P N2 VDD VDD sg13_lv_pmos w=2.143u l=0.13u as=0.7286p ad=0.7286p ps=4.966u pd=4.966u              $ fast P rise into the switch gate
XMP3b P N2 VDD VDD sg13_lv_pmos w=2.143u l=0.13u as=0.7286p ad=0.7286p ps=4.966u pd=4.966u
XMP3c P N2 VDD VDD sg13_lv_pmos w=2.143u l=0.13u as=0.7286p ad=0.7286p ps=4.966u pd=4.966u
XMP3d P N2 VDD VDD sg13_lv_pmos w=2.143u l=0.13u as=0.7286p ad=0.7286p ps=4.966u pd=4.966u
XMP3e P N2 VDD VDD sg13_lv_pmos w=2.143u l=0.13u as=0.7286p ad=0.7286p ps=4.966u pd=4.966u
XMP3f P N2 VDD VDD sg13_lv_pmos w=2.143u l=0.13u as=0.7286p ad=0.7286p ps=4.966u pd=4.966u
XMP3g P N2 VDD VDD sg13_lv_pmos w=2.143u l=0.13u as=0.7286p ad=0.7286p ps=4.966u pd=4.966u
XMN3a P N2 VSS VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u                      $ weak pull-down, P falls about as fast as it rises at the slow corners
XMN3b P N2 VSS VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN3c P N2 VSS VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u

* local wiring
XWN1 N1 VSS cparasitic c=1.5f
XWN2 N2 VSS cparasitic c=1.5f
.ends outbuf
