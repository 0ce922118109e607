* drive: the product and its mixer loads behind the receiver's source impedances
* The deck supplies vdd and the ideal sources en_src, band0_src, band1_src,
* band2_src and ctrl_src. IBIAS comes from a 20 uA source with 1 Mohm across it.
.include ../ip/octophase.spice
.include loads.spice

Ren en_src en 100
Rband0 band0_src band0 100
Rband1 band1_src band1 100
Rband2 band2_src band2 100
Rctrl ctrl_src vctrl 1k
Ibias 0 ibias_src 20u
Rbias ibias_src 0 1meg
Vbias_meter ibias_src ibias 0

Xdut vdd 0 en band0 band1 band2 vctrl ibias p0 p1 p2 p3 p4 p5 p6 p7 octophase
Xload 0 p0 p1 p2 p3 p4 p5 p6 p7 mixer_loads
