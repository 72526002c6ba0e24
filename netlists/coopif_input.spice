* coopif_input: current-reuse input stage

.subckt coopif_input vdd vss gp gn o1p o1n vtail fast_h fast_l
* tail, mirrored 20:1 from the CMFB diode in the fast range and 8:1 in the slow
* Wide and in weak inversion, because about 0.2 V is left for it at ss_cold.
* The slow range parks three fifths of the tail at vdd and the CMFB runs at a
* quarter of its fast-range current, so the diode carries about 1 uA there.
XMtd vtail vtail vdd vdd sg13_lv_pmos w=15u l=0.3u ng=2 as=4p ad=4p ps=20u pd=20u
XMtail tail vtail vdd vdd sg13_lv_pmos w=120u l=0.3u ng=12 as=20.8p ad=20.8p ps=139u pd=139u
XMtailx tail vtailx vdd vdd sg13_lv_pmos w=180u l=0.3u ng=18 as=31.2p ad=31.2p ps=209u pd=209u
XSt vtail fast_l vtailx vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XSp vtailx fast_h vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* PMOS pair, weak inversion for headroom
* The well is at vdd. On the tail node, which swings about twice the output
* common mode, it coupled into the input common mode and cost the CMFB its margin.
XMp_p o1p gp tail vdd sg13_lv_pmos w=400u l=0.5u ng=40 as=68p ad=68p ps=480u pd=480u
XMp_n o1n gn tail vdd sg13_lv_pmos w=400u l=0.5u ng=40 as=68p ad=68p ps=480u pd=480u

* NMOS pair, sources at vss
* The slow range opens nine tenths of each pair, so the active part keeps the
* fast range's current density and Vocm does not move with the range.
* The always-on part carries one 2/2 um unit's current at 13.6 times its
* area, as a stack of two 6.8/4 um devices. In the slow range it alone takes
* the input common mode, and its mismatch sets the slow range's common-mode
* rejection in low gain (38.9 dB at 3.4 times a unit's area). The stack keeps
* the 4 um channel, whose current follows the 2 um unit's within 6% over
* process, where one 8 um channel strays by up to 18%.
XMn_p o1p gp st_p vss sg13_lv_nmos w=6.8u l=4u ng=4 as=1.5p ad=1.5p ps=11u pd=11u
XMns_p st_p gp vss vss sg13_lv_nmos w=6.8u l=4u ng=4 as=1.5p ad=1.5p ps=11u pd=11u
XMn_n o1n gn st_n vss sg13_lv_nmos w=6.8u l=4u ng=4 as=1.5p ad=1.5p ps=11u pd=11u
XMns_n st_n gn vss vss sg13_lv_nmos w=6.8u l=4u ng=4 as=1.5p ad=1.5p ps=11u pd=11u
XMnx_p o1p gp sw_p vss sg13_lv_nmos w=18u l=2u ng=9 as=3.4p ad=3.4p ps=26u pd=26u
XMnx_n o1n gn sw_n vss sg13_lv_nmos w=18u l=2u ng=9 as=3.4p ad=3.4p ps=26u pd=26u
XMsw_p sw_p fast_h vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=4p ad=4p ps=30u pd=30u
XMsw_n sw_n fast_h vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=4p ad=4p ps=30u pd=30u
.ends coopif_input
