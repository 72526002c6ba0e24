* coopif_bias: reference mirror, range ratios, power-down, control inverters

.subckt coopif_bias vdd vss iref fast pd agc fast_h fast_l pd_h pd_l agc_h agc_l vb_out ib_rep ib_cmt ib_zero ib_bleed
* control inverters
* fast_l falls and rises through 30 um of rhigh on minimum devices, in 52 to
* 85 ns and 76 to 114 ns over the corners. The slow-range capacitor switches
* move their channel charge into the inputs' floating common mode on these
* edges, and with fast edges the output common mode dipped to 0.29 V at ff_hot
* on the change to the fast range. The edges are no slower because fast_h
* follows fast_l: while fast_l lies between the thresholds of the two tail
* switches, both conduct and pull vtail up, and with 100 um of rhigh the
* outputs latched high for 1.5 us at ss_cold.
XMi1n fast_l fast fast_l_down vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.9u pd=0.9u
XRi1n fast_l_down vss vss rhigh w=0.5u l=30u
XMi1p fast_l fast fast_l_up vdd sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.9u pd=0.9u
XRi1p vdd fast_l_up vss rhigh w=0.5u l=30u
XMi2n fast_h fast_l vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMi2p fast_h fast_l vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMi3n pd_l pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMi3p pd_l pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMi4n pd_h pd_l vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMi4p pd_h pd_l vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* gain control: agc_l = not (agc and not pd), so power-down holds full gain
XMi5n agc_n agc ag vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMi5m ag pd_l vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMi5p agc_n agc vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMi5q agc_n pd_l vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMi6n agc_x agc_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMi6p agc_x agc_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* The pull-down is a minimum NMOS behind 100 um of rhigh, so agc_l falls in
* 0.1 to 0.2 us. Turning off, the full-gain switches drop their channel
* charge into the inputs' floating common mode, and with a fast edge the
* output common mode dipped to 0.29 V at ff_hot. The pull-up stays fast,
* because a slow change to full gain shows as a kick of up to 70 mV on a
* running tone. A resistor sets the edge rather than a long channel: a
* 0.5/24 um NMOS, whose gate sits at vdd in low gain, leaked about 1.2 nA
* there at ss_hot, so that low gain drew more supply current than full gain.
XMi7n agc_l agc_x pdr vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.9u pd=0.9u
XRi7 pdr vss vss rhigh w=0.5u l=100u
XMi7p agc_l agc_x vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMi8n agc_h agc_l vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMi8p agc_h agc_l vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* reference, 5 uA in, 1 uA into the PMOS master
XMn0 iref iref vss vss sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMn0pd iref pd_h vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMn1 pb iref vss vss sg13_lv_nmos w=0.4u l=4u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMp0 pb pb vdd vdd sg13_lv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMp0pd pb pd_l vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* replica current, 5 uA in both ranges
XMrep ib_rep pb vdd vdd sg13_lv_pmos w=10u l=1u as=3p ad=3p ps=21u pd=21u

* CMFB error pair (20 uA fast, 5 uA slow) and tail offset (4.5 uA fast, 1.4 uA slow)
* Switched in the drains, so that pb keeps the same load in both ranges. The
* pair's switch is wide so that it takes under 5 mV of XMcmx's 60 mV margin
* at ss_cold. The slow offset is a device of its own, because a 3 um finger
* carries a few percent more per um than the 9 um one, and it falls by three,
* not four, because the 0.5 uA bleed stays.
XMcm ib_cmt pb vdd vdd sg13_lv_pmos w=10u l=1u as=3p ad=3p ps=21u pd=21u
XMcmx cmx pb vdd vdd sg13_lv_pmos w=30u l=1u ng=3 as=6p ad=6p ps=34u pd=34u
XScm cmx fast_l ib_cmt vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=2p ad=2p ps=14u pd=14u
XMz zf pb vdd vdd sg13_lv_pmos w=9u l=1u as=2.7p ad=2.7p ps=20u pd=20u
XSzf zf fast_h ib_zero vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMzs zs pb vdd vdd sg13_lv_pmos w=2.8u l=1u as=0.84p ad=0.84p ps=6.2u pd=6.2u
XSzs zs fast_l ib_zero vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* bleed on the tail diode, so that leakage in the CMFB mirror cannot open the tail
XMbl ib_bleed pb vdd vdd sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* output PMOS bias, 1:10 diode, 2.6 uA slow, 3.6 uA fast
XMo vb_out vb_out vdd vdd sg13_lv_pmos w=2.4u l=0.3u as=0.72p ad=0.72p ps=5.6u pd=5.6u
XMopd vb_out pd_l vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMos0 vb_out iref vss vss sg13_lv_nmos w=1.04u l=4u as=0.31p ad=0.31p ps=2.7u pd=2.7u
XMos1 o_f iref vss vss sg13_lv_nmos w=0.4u l=4u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSo vb_out fast_h o_f vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

.ends coopif_bias
