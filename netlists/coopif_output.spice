* coopif_output: class-AB common-source output, one side

.subckt coopif_output vdd vss o1 out outx vb_out pd_h
XMn out o1 vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.4p ad=2.4p ps=17u pd=17u
XMp out pg vdd vdd sg13_lv_pmos w=24u l=0.3u ng=4 as=5p ad=5p ps=32u pd=32u

* PMOS gate coupled to o1 above about 330 kHz, biased from the range mirror below
* Between the slow range's two tones: at 20 kHz the coupled part of the PMOS
* current leads the load current by nearly 90 degrees, and the NMOS, which
* must cancel it, cut off at ss_cold while the corner was at 150 kHz; at
* 100 kHz the stage needs some of the PMOS's push. rppd rather than rhigh,
* because rhigh spreads 2.1:1 from ss_cold to ff_hot and rppd only 1.2:1,
* which keeps the corner in that window at every corner. The gate leakage of
* the output PMOS (tens of nA) shifts its current less than at the 470 kohm
* rhigh resistor used before.
XCcp pg o1 cap_cmim w=36.5u l=36.5u
XRb pg vb_out vss rppd w=0.5u l=468u

* Miller compensation with nulling resistors
* The cross cap from the other output cancels part of the direct one for the
* differential signal and adds to it for the common mode, so the CMFB loop
* (feedback factor near 1) gets 13 units and the differential loop one.
* Both are built from one 26 um unit (about 1 pF), so that their difference
* is exactly one unit and a single MIM device stays under its area limit.
XCc out cz cap_cmim w=26u l=26u m=7
XRz cz o1 vss rppd w=1u l=17u
XCx outx cx cap_cmim w=26u l=26u m=6
XRx cx o1 vss rppd w=1u l=17u

* hold o1 low in power-down
XMpd o1 pd_h vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends coopif_output
