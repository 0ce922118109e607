* nand2: pulse gate of the core
.subckt nand2 VDD VSS A B Y

* The gate and the first two buffer stages favour the leading edge, so the
* pulse runs wide through the small stages, and the last three stages take
* the same time back. Both halves scale alike with corner speed.
XPA Y A VDD VDD sg13_lv_pmos w=1.7u l=0.13u as=0.578p ad=0.578p ps=4.08u pd=4.08u              $ weak pull-up, PB rises late, first widening step
XPB Y B VDD VDD sg13_lv_pmos w=1.7u l=0.13u as=0.578p ad=0.578p ps=4.08u pd=4.08u              $ B falling ends the pulse
XNA Y A mid VSS sg13_lv_nmos w=2.85u l=0.13u ng=2 as=0.969p ad=0.5415p ps=7.06u pd=3.61u      $ top of stack, A rises last and starts the pulse
XNB mid B VSS VSS sg13_lv_nmos w=2.85u l=0.13u ng=2 as=0.969p ad=0.5415p ps=7.06u pd=3.61u    $ strong stack, PB reaches ground inside the slow-corner window
XWmid mid VSS cparasitic c=0.3f
.ends nand2
