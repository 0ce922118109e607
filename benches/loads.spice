* loads: mixer switch gates on the eight outputs
.subckt mixer_loads VSS P0 P1 P2 P3 P4 P5 P6 P7
XS0 VSS P0 VSS VSS sg13_lv_nmos w=10u l=0.13u
XS1 VSS P1 VSS VSS sg13_lv_nmos w=10u l=0.13u
XS2 VSS P2 VSS VSS sg13_lv_nmos w=10u l=0.13u
XS3 VSS P3 VSS VSS sg13_lv_nmos w=10u l=0.13u
XS4 VSS P4 VSS VSS sg13_lv_nmos w=10u l=0.13u
XS5 VSS P5 VSS VSS sg13_lv_nmos w=10u l=0.13u
XS6 VSS P6 VSS VSS sg13_lv_nmos w=10u l=0.13u
XS7 VSS P7 VSS VSS sg13_lv_nmos w=10u l=0.13u
XW0 P0 VSS cparasitic c=20f
XW1 P1 VSS cparasitic c=20f
XW2 P2 VSS cparasitic c=20f
XW3 P3 VSS cparasitic c=20f
XW4 P4 VSS cparasitic c=20f
XW5 P5 VSS cparasitic c=20f
XW6 P6 VSS cparasitic c=20f
XW7 P7 VSS cparasitic c=20f
.ends mixer_loads
