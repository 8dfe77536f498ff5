* FIR DAC compensating taps into the second integrator

.subckt comp_dac q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10 qn11 outp outn vrefp vrefn vdd vss

* Tap 11 has zero weight at this design point, so it is not built and q11, qn11 stay unconnected here.

* tap 0, 118.7k per side
XMpp0 drive_p0 q0 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; same inverter as the main taps
XMnp0 drive_p0 q0 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; same inverter as the main taps
XMpn0 drive_n0 qn0 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as XMpp0
XMnn0 drive_n0 qn0 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as XMnp0
XRp0 drive_p0 outp vss rppd w=0.5u l=231.50u b=0 ; tap value less the 1.0k typical on-resistance and 140 ohm of heads
XRn0 drive_n0 outn vss rppd w=0.5u l=231.50u b=0 ; as XRp0

* tap 1, 496.6k per side
XMpp1 drive_p1 q1 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnp1 drive_p1 q1 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XMpn1 drive_n1 qn1 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnn1 drive_n1 qn1 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XRp1 drive_p1 outp vss rppd w=0.5u l=975.68u b=0 ; as tap 0
XRn1 drive_n1 outn vss rppd w=0.5u l=975.68u b=0 ; as tap 0

* tap 2, 522.8k per side
XMpp2 drive_p2 q2 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnp2 drive_p2 q2 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XMpn2 drive_n2 qn2 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnn2 drive_n2 qn2 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XRp2 drive_p2 outp vss rppd w=0.5u l=1027.27u b=0 ; as tap 0
XRn2 drive_n2 outn vss rppd w=0.5u l=1027.27u b=0 ; as tap 0

* tap 3, 620.8k per side
XMpp3 drive_p3 q3 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnp3 drive_p3 q3 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XMpn3 drive_n3 qn3 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnn3 drive_n3 qn3 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XRp3 drive_p3 outp vss rppd w=0.5u l=1220.25u b=0 ; as tap 0
XRn3 drive_n3 outn vss rppd w=0.5u l=1220.25u b=0 ; as tap 0

* tap 4, 662.2k per side
XMpp4 drive_p4 q4 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnp4 drive_p4 q4 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XMpn4 drive_n4 qn4 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnn4 drive_n4 qn4 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XRp4 drive_p4 outp vss rppd w=0.5u l=1301.78u b=0 ; as tap 0
XRn4 drive_n4 outn vss rppd w=0.5u l=1301.78u b=0 ; as tap 0

* tap 5, 827.7k per side
XMpp5 drive_p5 q5 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnp5 drive_p5 q5 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XMpn5 drive_n5 qn5 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnn5 drive_n5 qn5 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XRp5 drive_p5 outp vss rppd w=0.5u l=1627.69u b=0 ; as tap 0
XRn5 drive_n5 outn vss rppd w=0.5u l=1627.69u b=0 ; as tap 0

* tap 6, 903.0k per side
XMpp6 drive_p6 q6 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnp6 drive_p6 q6 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XMpn6 drive_n6 qn6 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnn6 drive_n6 qn6 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XRp6 drive_p6 outp vss rppd w=0.5u l=1775.97u b=0 ; as tap 0
XRn6 drive_n6 outn vss rppd w=0.5u l=1775.97u b=0 ; as tap 0

* tap 7, 1.242M per side
XMpp7 drive_p7 q7 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnp7 drive_p7 q7 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XMpn7 drive_n7 qn7 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnn7 drive_n7 qn7 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XRp7 drive_p7 outp vss rppd w=0.5u l=2443.54u b=0 ; as tap 0
XRn7 drive_n7 outn vss rppd w=0.5u l=2443.54u b=0 ; as tap 0

* tap 8, 1.419M per side
XMpp8 drive_p8 q8 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnp8 drive_p8 q8 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XMpn8 drive_n8 qn8 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnn8 drive_n8 qn8 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XRp8 drive_p8 outp vss rppd w=0.5u l=2792.09u b=0 ; as tap 0
XRn8 drive_n8 outn vss rppd w=0.5u l=2792.09u b=0 ; as tap 0

* tap 9, 2.483M per side
XMpp9 drive_p9 q9 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnp9 drive_p9 q9 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XMpn9 drive_n9 qn9 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnn9 drive_n9 qn9 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XRp9 drive_p9 outp vss rppd w=0.5u l=4887.36u b=0 ; as tap 0
XRn9 drive_n9 outn vss rppd w=0.5u l=4887.36u b=0 ; as tap 0

* tap 10, 3.311M per side
XMpp10 drive_p10 q10 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnp10 drive_p10 q10 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XMpn10 drive_n10 qn10 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnn10 drive_n10 qn10 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XRp10 drive_p10 outp vss rppd w=0.5u l=6517.88u b=0 ; as tap 0
XRn10 drive_n10 outn vss rppd w=0.5u l=6517.88u b=0 ; as tap 0

* direct term, 0.497 pF per side
XCdp drive_p0 outp cap_cmim w=18.15u l=18.15u ; 494.1 fF area and 2.9 fF edge
XCdn drive_n0 outn cap_cmim w=18.15u l=18.15u ; as XCdp

* wire estimate
Cwire_p outp vss 50f ; summing-node route, not extracted
Cwire_n outn vss 50f ; as Cwire_p

.ends comp_dac
