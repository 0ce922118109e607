* core: four latched delay stages in a crossed ring and eight NAND pulse gates
.include delay_cell.spice
.include nand2.spice

.subckt core VDD VSS VBP VBN RUN PRE PB0 PB1 PB2 PB3 PB4 PB5 PB6 PB7 CK LATE

* ring, last link crossed, stage 3 flipped so its preset lands on B3
XS1 VDD VSS B4 A4 A1 B1 tA1 tB1 VBP VBN RUN PRE delay_cell
XS2 VDD VSS A1 B1 A2 B2 tA2 tB2 VBP VBN RUN PRE delay_cell
XS3 VDD VSS B2 A2 B3 A3 tB3 tA3 VBP VBN RUN PRE delay_cell
XS4 VDD VSS A3 B3 A4 B4 tA4 tB4 VBP VBN RUN PRE delay_cell

* pulse gates, phase k on the input next to the output
XG0 VDD VSS tA1 tA2 PB0 nand2
XG1 VDD VSS tB2 tB3 PB1 nand2
XG2 VDD VSS tA3 tA4 PB2 nand2
XG3 VDD VSS tB4 tA1 PB3 nand2
XG4 VDD VSS tB1 tB2 PB4 nand2
XG5 VDD VSS tA2 tA3 PB5 nand2
XG6 VDD VSS tB3 tB4 PB6 nand2
XG7 VDD VSS tA4 tB1 PB7 nand2

* order monitor taps
* CK and LATE are the complements of phases 0 and 2. The six other tap
* outputs carry the same inverter, so every pulse gate input sees one load.
XCKP CK tA1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u     $ drives one flip-flop pin
XCKN CK tA1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ minimum
XLTP LATE tA3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ as XCKP
XLTN LATE tA3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ as XCKN
XDP1 dB1 tB1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u    $ dummy, load of XCKP
XDN1 dB1 tB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ dummy, load of XCKN
XDP2 dA2 tA2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u    $ dummy
XDN2 dA2 tA2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ dummy
XDP3 dB2 tB2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u    $ dummy
XDN3 dB2 tB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ dummy
XDP4 dB3 tB3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u    $ dummy
XDN4 dB3 tB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ dummy
XDP5 dA4 tA4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u    $ dummy
XDN5 dA4 tA4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ dummy
XDP6 dB4 tB4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u    $ dummy
XDN6 dB4 tB4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ dummy

.ends core
