* FIR DAC main taps: twelve equal taps into the first integrator

.subckt tap_array q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10 qn11 outp outn vrefp vrefn vdd vss
Xtap0 q0 qn0 drive_p0 drive_n0 outp outn vrefp vrefn vdd vss tap
Xtap1 q1 qn1 drive_p1 drive_n1 outp outn vrefp vrefn vdd vss tap
Xtap2 q2 qn2 drive_p2 drive_n2 outp outn vrefp vrefn vdd vss tap
Xtap3 q3 qn3 drive_p3 drive_n3 outp outn vrefp vrefn vdd vss tap
Xtap4 q4 qn4 drive_p4 drive_n4 outp outn vrefp vrefn vdd vss tap
Xtap5 q5 qn5 drive_p5 drive_n5 outp outn vrefp vrefn vdd vss tap
Xtap6 q6 qn6 drive_p6 drive_n6 outp outn vrefp vrefn vdd vss tap
Xtap7 q7 qn7 drive_p7 drive_n7 outp outn vrefp vrefn vdd vss tap
Xtap8 q8 qn8 drive_p8 drive_n8 outp outn vrefp vrefn vdd vss tap
Xtap9 q9 qn9 drive_p9 drive_n9 outp outn vrefp vrefn vdd vss tap
Xtap10 q10 qn10 drive_p10 drive_n10 outp outn vrefp vrefn vdd vss tap
Xtap11 q11 qn11 drive_p11 drive_n11 outp outn vrefp vrefn vdd vss tap
.ends tap_array

* one differential tap, an inverter and a string on each side
.subckt tap q qn drive_p drive_n outp outn vrefp vrefn vdd vss
XMpp drive_p q vrefp vdd sg13_lv_pmos w=2u l=0.13u ; 1.35k on at typ, 1.65k worst, 0.3% of the string
XMnp drive_p q vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; 0.66k on at typ, 1.15k worst, falls as fast as it rises at slow_cold
XMpn drive_n qn vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as XMpp
XMnn drive_n qn vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as XMnp
Xstring_p drive_p outp vss tap_string
Xstring_n drive_n outn vss tap_string
.ends tap

* Twelve straight units of Ru in series, as drawn. Each unit is its own
* instance, so mismatch acts unit by unit and the string's capacitance is
* spread along it, which gives the tap its RC delay.
.subckt tap_string a b vss
XR1 a n1 vss rppd w=0.5u l=98.19u b=0 ; 50 kOhm with its two heads, 0.5u wide for little capacitance
XR2 n1 n2 vss rppd w=0.5u l=98.19u b=0 ; as XR1
XR3 n2 n3 vss rppd w=0.5u l=98.19u b=0 ; as XR1
XR4 n3 n4 vss rppd w=0.5u l=98.19u b=0 ; as XR1
XR5 n4 n5 vss rppd w=0.5u l=98.19u b=0 ; as XR1
XR6 n5 n6 vss rppd w=0.5u l=98.19u b=0 ; as XR1
XR7 n6 n7 vss rppd w=0.5u l=98.19u b=0 ; as XR1
XR8 n7 n8 vss rppd w=0.5u l=98.19u b=0 ; as XR1
XR9 n8 n9 vss rppd w=0.5u l=98.19u b=0 ; as XR1
XR10 n9 n10 vss rppd w=0.5u l=98.19u b=0 ; as XR1
XR11 n10 n11 vss rppd w=0.5u l=98.19u b=0 ; as XR1
XR12 n11 b vss rppd w=0.5u l=98.19u b=0 ; as XR1
.ends tap_string
