* coopif_feedback: input and feedback resistors, band-limit capacitors, range switches

.subckt coopif_feedback vss inp inn gp gn outp outn fast_h fast_l agc_h agc_l
* input resistors, 2.85 kohm
* Shorter than the 2.9 kohm unit by about the full-gain switch's on-resistance
XRin_p inp ga_p vss rppd w=2u l=21.7u
XRin_n inn ga_n vss rppd w=2u l=21.7u
* low-gain series sections, 3.5 units (10.15 kohm): three units and a pair in parallel
* The gain from the EMF falls by Rf / 3.4 kohm against Rf / 13.55 kohm, 12 dB.
XRs_p1 ga_p sa_p1 vss rppd w=2u l=22.1u
XRs_p2 sa_p1 sa_p2 vss rppd w=2u l=22.1u
XRs_p3 sa_p2 sa_p3 vss rppd w=2u l=22.1u
XRs_p4 sa_p3 gp vss rppd w=2u l=22.1u
XRs_p5 sa_p3 gp vss rppd w=2u l=22.1u
XRs_n1 ga_n sa_n1 vss rppd w=2u l=22.1u
XRs_n2 sa_n1 sa_n2 vss rppd w=2u l=22.1u
XRs_n3 sa_n2 sa_n3 vss rppd w=2u l=22.1u
XRs_n4 sa_n3 gn vss rppd w=2u l=22.1u
XRs_n5 sa_n3 gn vss rppd w=2u l=22.1u
* full-gain switches across the sections, at the amplifier end
* Their channels rest at Vocm. 80 um keeps the on-resistance under 100 ohm at
* ss_cold; the 0.13 um channel keeps the charge that a gain step puts into
* the floating input common mode near 0.05 pC.
XSg_p ga_p agc_l gp vss sg13_lv_nmos w=80u l=0.13u ng=16 as=16p ad=16p ps=120u pd=120u
XSg_n ga_n agc_l gn vss sg13_lv_nmos w=80u l=0.13u ng=16 as=16p ad=16p ps=120u pd=120u
* low-gain pad between gp and gn, 1.5 units a side with its switch at the middle
* Each input then sees 13.55 kohm in parallel with 4.35 kohm, near the 3.4 kohm
* of full gain, so the feedback factor, both loops and both bands stay.
XRd_p1 gp da_p vss rppd w=2u l=22.1u
XRd_p2 da_p dm_p vss rppd w=2u l=22.1u
XRd_p3 da_p dm_p vss rppd w=2u l=22.1u
XRd_n1 gn da_n vss rppd w=2u l=22.1u
XRd_n2 da_n dm_n vss rppd w=2u l=22.1u
XRd_n3 da_n dm_n vss rppd w=2u l=22.1u
XSd dm_p agc_h dm_n vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2p ad=2p ps=15u pd=15u

* feedback resistors, twelve input-resistor units
XRf_p1 outn fp1 vss rppd w=2u l=22.1u
XRf_p2 fp1 fp2 vss rppd w=2u l=22.1u
XRf_p3 fp2 fp3 vss rppd w=2u l=22.1u
XRf_p4 fp3 fp4 vss rppd w=2u l=22.1u
XRf_p5 fp4 fp5 vss rppd w=2u l=22.1u
XRf_p6 fp5 fp6 vss rppd w=2u l=22.1u
XRf_p7 fp6 fp7 vss rppd w=2u l=22.1u
XRf_p8 fp7 fp8 vss rppd w=2u l=22.1u
XRf_p9 fp8 fp9 vss rppd w=2u l=22.1u
XRf_p10 fp9 fp10 vss rppd w=2u l=22.1u
XRf_p11 fp10 fp11 vss rppd w=2u l=22.1u
XRf_p12 fp11 gp vss rppd w=2u l=22.1u
XRf_n1 outp fn1 vss rppd w=2u l=22.1u
XRf_n2 fn1 fn2 vss rppd w=2u l=22.1u
XRf_n3 fn2 fn3 vss rppd w=2u l=22.1u
XRf_n4 fn3 fn4 vss rppd w=2u l=22.1u
XRf_n5 fn4 fn5 vss rppd w=2u l=22.1u
XRf_n6 fn5 fn6 vss rppd w=2u l=22.1u
XRf_n7 fn6 fn7 vss rppd w=2u l=22.1u
XRf_n8 fn7 fn8 vss rppd w=2u l=22.1u
XRf_n9 fn8 fn9 vss rppd w=2u l=22.1u
XRf_n10 fn9 fn10 vss rppd w=2u l=22.1u
XRf_n11 fn10 fn11 vss rppd w=2u l=22.1u
XRf_n12 fn11 gn vss rppd w=2u l=22.1u

* fast-range band limit
XCf_p outn gp cap_cmim w=10u l=10u
XCf_n outp gn cap_cmim w=10u l=10u

* slow-range capacitors, switched on the amplifier-input side
* A 1 um channel keeps the switch charge that kicks the floating input
* common mode small and the on-resistance under 1 kohm at ss_cold.
XCs_p outn cs_p cap_cmim w=56u l=56u
XCs_n outp cs_n cap_cmim w=56u l=56u
XSs_p cs_p fast_l gp vss sg13_lv_nmos w=20u l=1u ng=4 as=4p ad=4p ps=30u pd=30u
XSs_n cs_n fast_l gn vss sg13_lv_nmos w=20u l=1u ng=4 as=4p ad=4p ps=30u pd=30u

* hold switches across the slow-range capacitors
* In the fast range each capacitor is shorted, which holds it at the nearly
* zero voltage it carries in the slow range and gives its inner plate a DC
* level, so the change of range does not kick the amplifier's inputs.
XSh_p cs_p fast_h outn vss sg13_lv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u
XSh_n cs_n fast_h outp vss sg13_lv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u
.ends coopif_feedback
