* FIR DAC main taps: twelve equal taps into the first integrator

.subckt tap_array q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10 qn11 outp outn vrefp vrefn vdd vss

* tap 0
XMpp0 drive_p0 q0 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; 1.35k on at typ, 1.65k worst, 0.3% of the string
XMnp0 drive_p0 q0 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; 0.66k on at typ, 1.15k worst, fall as fast as the rise at slow_cold
XMpn0 drive_n0 qn0 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as XMpp0
XMnn0 drive_n0 qn0 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as XMnp0
XRp0 drive_p0 outp vss rppd w=0.5u l=1181.3u b=0 ; 600k with heads, 0.08% mismatch at this area, narrow for little end capacitance
XRn0 drive_n0 outn vss rppd w=0.5u l=1181.3u b=0 ; as XRp0

* tap 1
XMpp1 drive_p1 q1 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnp1 drive_p1 q1 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XMpn1 drive_n1 qn1 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnn1 drive_n1 qn1 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XRp1 drive_p1 outp vss rppd w=0.5u l=1181.3u b=0 ; as tap 0
XRn1 drive_n1 outn vss rppd w=0.5u l=1181.3u b=0 ; as tap 0

* tap 2
XMpp2 drive_p2 q2 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnp2 drive_p2 q2 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XMpn2 drive_n2 qn2 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnn2 drive_n2 qn2 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XRp2 drive_p2 outp vss rppd w=0.5u l=1181.3u b=0 ; as tap 0
XRn2 drive_n2 outn vss rppd w=0.5u l=1181.3u b=0 ; as tap 0

* tap 3
XMpp3 drive_p3 q3 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnp3 drive_p3 q3 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XMpn3 drive_n3 qn3 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnn3 drive_n3 qn3 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XRp3 drive_p3 outp vss rppd w=0.5u l=1181.3u b=0 ; as tap 0
XRn3 drive_n3 outn vss rppd w=0.5u l=1181.3u b=0 ; as tap 0

* tap 4
XMpp4 drive_p4 q4 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnp4 drive_p4 q4 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XMpn4 drive_n4 qn4 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnn4 drive_n4 qn4 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XRp4 drive_p4 outp vss rppd w=0.5u l=1181.3u b=0 ; as tap 0
XRn4 drive_n4 outn vss rppd w=0.5u l=1181.3u b=0 ; as tap 0

* tap 5
XMpp5 drive_p5 q5 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnp5 drive_p5 q5 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XMpn5 drive_n5 qn5 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnn5 drive_n5 qn5 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XRp5 drive_p5 outp vss rppd w=0.5u l=1181.3u b=0 ; as tap 0
XRn5 drive_n5 outn vss rppd w=0.5u l=1181.3u b=0 ; as tap 0

* tap 6
XMpp6 drive_p6 q6 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnp6 drive_p6 q6 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XMpn6 drive_n6 qn6 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnn6 drive_n6 qn6 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XRp6 drive_p6 outp vss rppd w=0.5u l=1181.3u b=0 ; as tap 0
XRn6 drive_n6 outn vss rppd w=0.5u l=1181.3u b=0 ; as tap 0

* tap 7
XMpp7 drive_p7 q7 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnp7 drive_p7 q7 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XMpn7 drive_n7 qn7 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnn7 drive_n7 qn7 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XRp7 drive_p7 outp vss rppd w=0.5u l=1181.3u b=0 ; as tap 0
XRn7 drive_n7 outn vss rppd w=0.5u l=1181.3u b=0 ; as tap 0

* tap 8
XMpp8 drive_p8 q8 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnp8 drive_p8 q8 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XMpn8 drive_n8 qn8 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnn8 drive_n8 qn8 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XRp8 drive_p8 outp vss rppd w=0.5u l=1181.3u b=0 ; as tap 0
XRn8 drive_n8 outn vss rppd w=0.5u l=1181.3u b=0 ; as tap 0

* tap 9
XMpp9 drive_p9 q9 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnp9 drive_p9 q9 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XMpn9 drive_n9 qn9 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnn9 drive_n9 qn9 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XRp9 drive_p9 outp vss rppd w=0.5u l=1181.3u b=0 ; as tap 0
XRn9 drive_n9 outn vss rppd w=0.5u l=1181.3u b=0 ; as tap 0

* tap 10
XMpp10 drive_p10 q10 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnp10 drive_p10 q10 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XMpn10 drive_n10 qn10 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnn10 drive_n10 qn10 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XRp10 drive_p10 outp vss rppd w=0.5u l=1181.3u b=0 ; as tap 0
XRn10 drive_n10 outn vss rppd w=0.5u l=1181.3u b=0 ; as tap 0

* tap 11
XMpp11 drive_p11 q11 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnp11 drive_p11 q11 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XMpn11 drive_n11 qn11 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnn11 drive_n11 qn11 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XRp11 drive_p11 outp vss rppd w=0.5u l=1181.3u b=0 ; as tap 0
XRn11 drive_n11 outn vss rppd w=0.5u l=1181.3u b=0 ; as tap 0

* wire estimate
Cwire_p outp vss 100f ; summing-node route, not extracted
Cwire_n outn vss 100f ; as Cwire_p

.ends tap_array
