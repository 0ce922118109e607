* nand2: pulse gate of the core
.subckt nand2 VDD VSS A B Y
XPA Y A VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u  $ PB rises as fast as it falls, so duty holds
XPB Y B VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u  $ B falling ends the pulse
XNA Y A mid VSS sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u  $ top of stack, A rises last and starts the pulse
XNB mid B VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u  $ stack twice a single NMOS, fast PB fall at ss
XWmid mid VSS cparasitic c=0.3f
.ends nand2
