* nand2: pulse gate of the core
.subckt nand2 VDD VSS A B Y

* A stronger pull-up would trim the width that the taps add to every pulse,
* but it narrows the pulses at the slow corners twice as much as at tt.
XPA Y A VDD VDD sg13_lv_pmos w=4.35u l=0.13u ng=2 as=1.479p ad=0.8265p ps=10.06u pd=5.11u                  $ pull-up a little stronger than the stack
XPB Y B VDD VDD sg13_lv_pmos w=4.35u l=0.13u ng=2 as=1.479p ad=0.8265p ps=10.06u pd=5.11u                  $ B falling ends the pulse
XNA Y A mid VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u                      $ top of stack, A rises last and starts the pulse
XNB mid B VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u                    $ as XNA
.ends nand2
