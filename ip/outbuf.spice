* outbuf: three-stage inverting buffer from one pulse gate to one mixer switch gate
.subckt outbuf VDD VSS PB P

* The pulse starts through the PMOS of stages 1 and 3 and the NMOS of stage 2,
* and ends through the others. At the slow corners a 12.5 % pulse is only
* about three stage delays wide: a slow stage leaves its output short of the
* rail, every later stage then cuts the pulse shorter, and a narrower input
* came out about twice as much narrower. The first two stages are therefore
* larger than a fanout rule would make them, so the pulse keeps its full swing
* at the slow corners, and the stage-1 pull-down sets the centre of the duty
* between the fast and the slow corners.
* Every finger is its own instance, as it is drawn, so each draws its own
* mismatch and the length draws average out.
* stage 1
XMP1a N1 PB VDD VDD sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u                    $ N1 rise starts the pulse
XMP1b N1 PB VDD VDD sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN1a N1 PB VSS VSS sg13_lv_nmos w=3.4u l=0.13u as=1.156p ad=1.156p ps=7.48u pd=7.48u                  $ N1 fall ends the pulse; wider narrows it, more so at the slow corners

* stage 2
XMP2a N2 N1 VDD VDD sg13_lv_pmos w=1.958u l=0.13u as=0.6657p ad=0.6657p ps=4.596u pd=4.596u             $ N2 rise ends the pulse
XMP2b N2 N1 VDD VDD sg13_lv_pmos w=1.958u l=0.13u as=0.6657p ad=0.6657p ps=4.596u pd=4.596u
XMP2c N2 N1 VDD VDD sg13_lv_pmos w=1.958u l=0.13u as=0.6657p ad=0.6657p ps=4.596u pd=4.596u
XMP2d N2 N1 VDD VDD sg13_lv_pmos w=1.958u l=0.13u as=0.6657p ad=0.6657p ps=4.596u pd=4.596u
XMN2a N2 N1 VSS VSS sg13_lv_nmos w=2.3u l=0.13u as=0.782p ad=0.782p ps=5.28u pd=5.28u                   $ N2 fall starts the pulse, 1.7:1 under the PMOS
XMN2b N2 N1 VSS VSS sg13_lv_nmos w=2.3u l=0.13u as=0.782p ad=0.782p ps=5.28u pd=5.28u

* stage 3
XMP3a P N2 VDD VDD sg13_lv_pmos w=2.143u l=0.13u as=0.7286p ad=0.7286p ps=4.966u pd=4.966u              $ P rise into the switch gate starts the pulse
XMP3b P N2 VDD VDD sg13_lv_pmos w=2.143u l=0.13u as=0.7286p ad=0.7286p ps=4.966u pd=4.966u
XMP3c P N2 VDD VDD sg13_lv_pmos w=2.143u l=0.13u as=0.7286p ad=0.7286p ps=4.966u pd=4.966u
XMP3d P N2 VDD VDD sg13_lv_pmos w=2.143u l=0.13u as=0.7286p ad=0.7286p ps=4.966u pd=4.966u
XMP3e P N2 VDD VDD sg13_lv_pmos w=2.143u l=0.13u as=0.7286p ad=0.7286p ps=4.966u pd=4.966u
XMP3f P N2 VDD VDD sg13_lv_pmos w=2.143u l=0.13u as=0.7286p ad=0.7286p ps=4.966u pd=4.966u
XMP3g P N2 VDD VDD sg13_lv_pmos w=2.143u l=0.13u as=0.7286p ad=0.7286p ps=4.966u pd=4.966u
XMN3a P N2 VSS VSS sg13_lv_nmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u                    $ P falls a little slower than it rises
XMN3b P N2 VSS VSS sg13_lv_nmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
XMN3c P N2 VSS VSS sg13_lv_nmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u

* local wiring
XWN1 N1 VSS cparasitic c=1.5f
XWN2 N2 VSS cparasitic c=1.5f
.ends outbuf
