* bias: starving biases VBP and VBN of the ring
.subckt bias VDD VSS VCTRL IBIAS BAND0 BAND1 BAND2 RUN VBP VBN

* enable and band inputs
XMNR1 run_n RUN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                       $ light load on the enable block
XMPR1 run_n RUN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                       $ 2x NMOS
XMNR2 run_on run_n VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                    $ drives the leg switches and pull-ups
XMPR2 run_on run_n VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u                    $ 2x NMOS
XMNB0 band0_n BAND0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                 $ drives one DAC switch
XMPB0 band0_n BAND0 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                   $ 2x NMOS
XMNB1 band1_n BAND1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                 $ drives one DAC switch
XMPB1 band1_n BAND1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                   $ 2x NMOS
XMNB2 band2_n BAND2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                 $ drives one DAC switch
XMPB2 band2_n BAND2 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                   $ 2x NMOS

* boost window
* For about 3 ns after RUN rises the masters and the sum diode run at six and four
* times their size, with currents from IBIAS to match, so the heavy gate lines slew
* at band 0 and the targets stay where they will settle.
XRT run_on timer VSS rppd w=0.5u l=72u                                                                      $ 37 kohm, with XCT sets the window
XCT VSS timer VSS VSS sg13_lv_nmos w=3u l=3u as=1.02p ad=1.02p ps=6.68u pd=6.68u                            $ about 0.1 pF of gate
XMT timer run_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                       $ empties XCT while RUN is low
XMNT1 timer_1 timer VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                 $ minimum, slow input
XMPT1 timer_1 timer VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                   $ 2x NMOS
XMNT2 timer_2 timer_1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u               $ sharpens the edge
XMPT2 timer_2 timer_1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 $ 2x NMOS
XMNT3 timer_n timer_2 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 $ drives the NAND
XMPT3 timer_n timer_2 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                 $ 2x NMOS
XMNA1 boost_n run_on nand_mid VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u             $ stacked pair, drives five switch gates
XMNA2 nand_mid timer_n VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u                $ as XMNA1
XMPA1 boost_n run_on VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u                  $ equal rise and fall with the NMOS stack
XMPA2 boost_n timer_n VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u                 $ as XMPA1
XMNT4 boost boost_n VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                   $ drives the NMOS boost switches
XMPT4 boost boost_n VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u                   $ 2x NMOS
* The boost sources turn off one gate delay after the copies, so no line is
* left with copies and no boost current.
XMNT5 boost_late_n boost VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u              $ drives the PMOS boost source switches
XMPT5 boost_late_n boost VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u              $ 2x NMOS

* IBIAS reference and floor
XIB IBIAS IBIAS VSS VSS sg13_lv_nmos w=2.4u l=0.3u as=0.816p ad=0.816p ps=5.48u pd=5.48u                    $ 20 uA, finger of every IBIAS mirror
* The floor's gate is filtered, since the boost mirrors kick IBIAS when they switch.
XRFL IBIAS floor_g VSS rppd w=0.5u l=100u                                                                   $ 52 kohm
XCFL VSS floor_g VSS VSS sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u                         $ about 0.2 pF, 10 ns with XRFL
XFL floor_d floor_g VSS VSS sg13_lv_nmos w=2.4u l=0.3u as=0.816p ad=0.816p ps=5.48u pd=5.48u                $ 1:1 with XIB, 20 uA floor
XFLS sum run_on floor_d VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                   $ switch, small drop at 20 uA

* PMOS legs, replica minus control
* Both PMOS sit in wells tied to their sources so the replica cancels the threshold.
XPRS replica_t run_n VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                  $ switch on the supply side, full gate drive at 1.08 V
XRR replica_t replica_s VSS rppd w=1u l=57.5u                                                               $ 15 kohm, slope of the PMOS leg
XPR diff VSS replica_s replica_s sg13_lv_pmos w=24u l=0.3u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u       $ wide, small VGS difference between the legs
XPCS control_t run_n VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                  $ as XPRS
XRC control_t control_s VSS rppd w=1u l=57.5u                                                               $ as XRR
XPC control VCTRL control_s control_s sg13_lv_pmos w=24u l=0.3u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  $ as XPR
XD1 control control VSS VSS sg13_lv_nmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u            $ wide, keeps the replica drain low
XM1 diff control VSS VSS sg13_lv_nmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u               $ 1:1 with XD1
XD2 diff diff VSS VSS sg13_lv_nmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u                  $ as XD1
XM2 sum_p diff VSS VSS sg13_lv_nmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u                 $ 1:1 with XD2
XM2S sum run_on sum_p VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                     $ switch
XPD1 control run_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u                $ minimum, holds the mirror off
XPD2 diff run_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u                   $ minimum, holds the mirror off

* NMOS leg
* The leg's current stops at three times IBIAS, so VCTRL at its rail cannot run
* the ring past the top of the range where the pulses still work. A small
* unclipped leg keeps every control step raising the frequency above the clip.
XNL sum VCTRL nleg_s VSS sg13_lv_nmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u          $ wide, little VGS lost under the sum diode at 1.08 V
XRN nleg_s nleg_b VSS rppd w=2u l=10u                                                                       $ 1.3 kohm, slope above the NMOS threshold
XNLS nleg_b run_on nleg_c VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u                    $ switch, full gate drive
XNLC nleg_c floor_g VSS VSS sg13_lv_nmos w=7.2u l=0.3u ng=3 as=1.728p ad=1.728p ps=11.04u pd=11.04u           $ 3x XFL on the filtered floor gate, clips the leg at 60 uA
XNR sum VCTRL nres_s VSS sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u                       $ residual leg, an eighth of XNL
XRNR nres_s nres_b VSS rppd w=0.5u l=30u                                                                     $ 16 kohm
XNRS nres_b run_on VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ switch

* sum and its copy for the NMOS side
XSUM sum sum VDD VDD sg13_lv_pmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u                     $ two DAC units, low VSG for the NMOS leg
XSUMU sum run_on VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ holds the DAC off
XCP copy sum VDD VDD sg13_lv_pmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u                           $ one DAC unit, half the sum
XCN copy copy VSS VSS sg13_lv_nmos w=1.6u l=0.2u as=0.544p ad=0.544p ps=3.88u pd=3.88u                      $ one NMOS DAC unit
XCNP copy run_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                       $ holds the NMOS DAC off

* sum boost
XSUMC sum_c sum VDD VDD sg13_lv_pmos w=24u l=0.2u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u                $ three more sum diodes
XSUMCS sum boost_n sum_c VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u                  $ switch
XSUMB sum_b IBIAS VSS VSS sg13_lv_nmos w=12u l=0.3u ng=5 as=2.64p ad=2.64p ps=16.6u pd=16.6u                $ 5x XIB, three sums at band 0 and 0.2 V
XSUMBS sum boost sum_b VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                    $ switch
XCPC copy_p sum VDD VDD sg13_lv_pmos w=12u l=0.2u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u                $ three more copies
XCPCS copy boost_late_n copy_p VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ switch
XCNC copy_n copy VSS VSS sg13_lv_nmos w=4.8u l=0.2u ng=3 as=1.152p ad=1.152p ps=7.84u pd=7.84u              $ three more copy diodes
XCNCS copy boost copy_n VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                   $ switch

* band DACs, gain (2 + code)/2
XUP1 dacp_base sum VDD VDD sg13_lv_pmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u                     $ unit, half the band 0 current
XUP2 dacp_base sum VDD VDD sg13_lv_pmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u                     $ as XUP1
XUN1 dacn_base copy VSS VSS sg13_lv_nmos w=1.6u l=0.2u as=0.544p ad=0.544p ps=3.88u pd=3.88u                $ unit, half the band 0 current
XUN2 dacn_base copy VSS VSS sg13_lv_nmos w=1.6u l=0.2u as=0.544p ad=0.544p ps=3.88u pd=3.88u                $ as XUN1
XSPBASE VBN run_n dacp_base VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u               $ 2 um per unit, always on while RUN is high
XSNBASE VBP run_on dacn_base VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u              $ 1 um per unit, always on while RUN is high
XUP3 dacp_b0 sum VDD VDD sg13_lv_pmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u                       $ as XUP1
XUN3 dacn_b0 copy VSS VSS sg13_lv_nmos w=1.6u l=0.2u as=0.544p ad=0.544p ps=3.88u pd=3.88u                  $ as XUN1
XSPB0 VBN band0_n dacp_b0 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                 $ 2 um per unit, BAND0
XSNB0 VBP BAND0 dacn_b0 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                   $ 1 um per unit, BAND0
XUP4 dacp_b1 sum VDD VDD sg13_lv_pmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u                       $ as XUP1
XUP5 dacp_b1 sum VDD VDD sg13_lv_pmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u                       $ as XUP1
XUN4 dacn_b1 copy VSS VSS sg13_lv_nmos w=1.6u l=0.2u as=0.544p ad=0.544p ps=3.88u pd=3.88u                  $ as XUN1
XUN5 dacn_b1 copy VSS VSS sg13_lv_nmos w=1.6u l=0.2u as=0.544p ad=0.544p ps=3.88u pd=3.88u                  $ as XUN1
XSPB1 VBN band1_n dacp_b1 VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u                 $ 2 um per unit, BAND1
XSNB1 VBP BAND1 dacn_b1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                   $ 1 um per unit, BAND1
XUP6 dacp_b2 sum VDD VDD sg13_lv_pmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u                       $ as XUP1
XUP7 dacp_b2 sum VDD VDD sg13_lv_pmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u                       $ as XUP1
XUP8 dacp_b2 sum VDD VDD sg13_lv_pmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u                       $ as XUP1
XUP9 dacp_b2 sum VDD VDD sg13_lv_pmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u                       $ as XUP1
XUN6 dacn_b2 copy VSS VSS sg13_lv_nmos w=1.6u l=0.2u as=0.544p ad=0.544p ps=3.88u pd=3.88u                  $ as XUN1
XUN7 dacn_b2 copy VSS VSS sg13_lv_nmos w=1.6u l=0.2u as=0.544p ad=0.544p ps=3.88u pd=3.88u                  $ as XUN1
XUN8 dacn_b2 copy VSS VSS sg13_lv_nmos w=1.6u l=0.2u as=0.544p ad=0.544p ps=3.88u pd=3.88u                  $ as XUN1
XUN9 dacn_b2 copy VSS VSS sg13_lv_nmos w=1.6u l=0.2u as=0.544p ad=0.544p ps=3.88u pd=3.88u                  $ as XUN1
XSPB2 VBN band2_n dacp_b2 VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u               $ 2 um per unit, BAND2
XSNB2 VBP BAND2 dacn_b2 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u                   $ 1 um per unit, BAND2

* VBN master
XMN VBN VBN VSS VSS sg13_lv_nmos w=24u l=0.4u ng=4 as=4.08p ad=4.08p ps=25.36u pd=25.36u                    $ 0.8 of a main footer, the ring runs at 1.25 times its current
XMNP VBN run_n VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                        $ empties VBN in under 1 ns
XMNC vbn_c VBN VSS VSS sg13_lv_nmos w=120u l=0.4u ng=20 as=21.4p ad=20.4p ps=134.9u pd=128.5u              $ four more main footers while boosting
XMNCS VBN boost vbn_c VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u                     $ switch, small drop at 200 uA
XRFI ref_i IBIAS VSS VSS sg13_lv_nmos w=4.8u l=0.3u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u             $ 2x XIB, 40 uA
XRFS ref boost ref_i VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ switch
XRF ref ref VDD VDD sg13_lv_pmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u                            $ boost reference diode
XRFU ref boost VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                      $ holds XVNB off
XVNB vbn_b ref VDD VDD sg13_lv_pmos w=16u l=0.2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u                 $ 4x XRF, 160 uA, five footers at band 0
XVNBS VBN boost_late_n vbn_b VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u              $ switch

* VBP master
XMP VBP VBP VDD VDD sg13_lv_pmos w=24u l=0.2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u                    $ 0.8 of a main header
XMPU VBP run_on VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                       $ fills VBP in under 1 ns
XMPC vbp_c VBP VDD VDD sg13_lv_pmos w=120u l=0.2u ng=20 as=24.6p ad=22.8p ps=140.2u pd=127.6u               $ four more main headers while boosting
XMPCS VBP boost_n vbp_c VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u                 $ switch, small drop at 200 uA
XVPB vbp_b IBIAS VSS VSS sg13_lv_nmos w=19.2u l=0.3u ng=8 as=4.368p ad=3.648p ps=27.64u pd=22.24u           $ 8x XIB, 160 uA, five headers at band 0
XVPBS VBP boost vbp_b VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u                     $ switch

* wiring
XW1 VBN VSS cparasitic c=20f
XW2 VBP VSS cparasitic c=20f
XW3 sum VSS cparasitic c=3f
XW4 copy VSS cparasitic c=3f
XW5 diff VSS cparasitic c=2f
XW6 control VSS cparasitic c=2f
XW7 replica_s VSS cparasitic c=2f
XW8 control_s VSS cparasitic c=2f
XW9 nleg_s VSS cparasitic c=1f
XW18 nleg_c VSS cparasitic c=1f
XW10 floor_g VSS cparasitic c=1f
XW11 ref VSS cparasitic c=2f
XW12 timer VSS cparasitic c=2f
XW13 boost VSS cparasitic c=5f
XW14 boost_n VSS cparasitic c=5f
XW15 boost_late_n VSS cparasitic c=4f
XW16 run_on VSS cparasitic c=5f
XW17 run_n VSS cparasitic c=3f
.ends bias
