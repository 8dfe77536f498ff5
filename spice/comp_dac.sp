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

* tap 1, 496.6k per side in 4 segments of 243.71u
XMpp1 drive_p1 q1 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnp1 drive_p1 q1 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XMpn1 drive_n1 qn1 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnn1 drive_n1 qn1 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XRp1 drive_p1 outp vss comp_line4 length=243.71u ; as tap 0, split in 4 less 3 more heads
XRn1 drive_n1 outn vss comp_line4 length=243.71u ; as XRp1

* tap 2, 522.8k per side in 4 segments of 256.61u
XMpp2 drive_p2 q2 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnp2 drive_p2 q2 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XMpn2 drive_n2 qn2 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnn2 drive_n2 qn2 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XRp2 drive_p2 outp vss comp_line4 length=256.61u ; as tap 0, split in 4 less 3 more heads
XRn2 drive_n2 outn vss comp_line4 length=256.61u ; as XRp2

* tap 3, 620.8k per side in 4 segments of 304.86u
XMpp3 drive_p3 q3 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnp3 drive_p3 q3 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XMpn3 drive_n3 qn3 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnn3 drive_n3 qn3 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XRp3 drive_p3 outp vss comp_line4 length=304.86u ; as tap 0, split in 4 less 3 more heads
XRn3 drive_n3 outn vss comp_line4 length=304.86u ; as XRp3

* tap 4, 662.2k per side in 4 segments of 325.24u
XMpp4 drive_p4 q4 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnp4 drive_p4 q4 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XMpn4 drive_n4 qn4 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnn4 drive_n4 qn4 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XRp4 drive_p4 outp vss comp_line4 length=325.24u ; as tap 0, split in 4 less 3 more heads
XRn4 drive_n4 outn vss comp_line4 length=325.24u ; as XRp4

* tap 5, 827.7k per side in 4 segments of 406.72u
XMpp5 drive_p5 q5 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnp5 drive_p5 q5 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XMpn5 drive_n5 qn5 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnn5 drive_n5 qn5 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XRp5 drive_p5 outp vss comp_line4 length=406.72u ; as tap 0, split in 4 less 3 more heads
XRn5 drive_n5 outn vss comp_line4 length=406.72u ; as XRp5

* tap 6, 903.0k per side in 4 segments of 443.79u
XMpp6 drive_p6 q6 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnp6 drive_p6 q6 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XMpn6 drive_n6 qn6 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnn6 drive_n6 qn6 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XRp6 drive_p6 outp vss comp_line4 length=443.79u ; as tap 0, split in 4 less 3 more heads
XRn6 drive_n6 outn vss comp_line4 length=443.79u ; as XRp6

* tap 7, 1.242M per side in 4 segments of 610.68u
XMpp7 drive_p7 q7 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnp7 drive_p7 q7 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XMpn7 drive_n7 qn7 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnn7 drive_n7 qn7 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XRp7 drive_p7 outp vss comp_line4 length=610.68u ; as tap 0, split in 4 less 3 more heads
XRn7 drive_n7 outn vss comp_line4 length=610.68u ; as XRp7

* tap 8, 1.419M per side in 4 segments of 697.82u
XMpp8 drive_p8 q8 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnp8 drive_p8 q8 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XMpn8 drive_n8 qn8 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnn8 drive_n8 qn8 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XRp8 drive_p8 outp vss comp_line4 length=697.82u ; as tap 0, split in 4 less 3 more heads
XRn8 drive_n8 outn vss comp_line4 length=697.82u ; as XRp8

* tap 9, 2.483M per side in 8 segments of 610.68u
XMpp9 drive_p9 q9 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnp9 drive_p9 q9 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XMpn9 drive_n9 qn9 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnn9 drive_n9 qn9 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XRp9 drive_p9 outp vss comp_line8 length=610.68u ; as tap 0, split in 8 less 7 more heads
XRn9 drive_n9 outn vss comp_line8 length=610.68u ; as XRp9

* tap 10, 3.311M per side in 8 segments of 814.49u
XMpp10 drive_p10 q10 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnp10 drive_p10 q10 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XMpn10 drive_n10 qn10 vrefp vdd sg13_lv_pmos w=2u l=0.13u ; as tap 0
XMnn10 drive_n10 qn10 vrefn vss sg13_lv_nmos w=1.5u l=0.13u ; as tap 0
XRp10 drive_p10 outp vss comp_line8 length=814.49u ; as tap 0, split in 8 less 7 more heads
XRn10 drive_n10 outn vss comp_line8 length=814.49u ; as XRp10

* Direct term, 0.497 pF per side. A bare Cd hands its charge to INT2 within
* the inverter edge, faster than OTA2 can follow, and y2 kicked 0.6 V the wrong
* way after every tap 0 transition. Rd spreads the charge over 25 ns (0.15 T),
* which the loop barely sees.
XRdp drive_p0 cdp vss rppd w=1u l=194.3u b=0 ; 50 kOhm
XRdn drive_n0 cdn vss rppd w=1u l=194.3u b=0 ; as XRdp
XCdp cdp outp cap_cmim w=18.15u l=18.15u ; 494.1 fF area and 2.9 fF edge
XCdn cdn outn cap_cmim w=18.15u l=18.15u ; as XCdp

.ends comp_dac

* A long tap as one rppd instance would show no delay, because the kit model
* puts the resistor's capacitance at its two ends. In N segments the line
* delays its current by RC/6 (1 - 1/N^2), close to the drawn line's RC/6.
* Each segment is its own instance, so mismatch acts segment by segment, and
* the segment length is the tap's length less N - 1 heads of 140 ohm, split
* N ways, so the total resistance does not change.

* taps up to 1.5 MOhm, delay about 6% short of the line's
.subckt comp_line4 a b vss length=100u
XR1 a n1 vss rppd w=0.5u l={length} b=0 ; 0.5u wide as the main taps
XR2 n1 n2 vss rppd w=0.5u l={length} b=0 ; as XR1
XR3 n2 n3 vss rppd w=0.5u l={length} b=0 ; as XR1
XR4 n3 b vss rppd w=0.5u l={length} b=0 ; as XR1
.ends comp_line4

* taps above 2 MOhm, whose delay of one to two clocks matters to the loop, 1.6% short
.subckt comp_line8 a b vss length=100u
XR1 a n1 vss rppd w=0.5u l={length} b=0 ; 0.5u wide as the main taps
XR2 n1 n2 vss rppd w=0.5u l={length} b=0 ; as XR1
XR3 n2 n3 vss rppd w=0.5u l={length} b=0 ; as XR1
XR4 n3 n4 vss rppd w=0.5u l={length} b=0 ; as XR1
XR5 n4 n5 vss rppd w=0.5u l={length} b=0 ; as XR1
XR6 n5 n6 vss rppd w=0.5u l={length} b=0 ; as XR1
XR7 n6 n7 vss rppd w=0.5u l={length} b=0 ; as XR1
XR8 n7 b vss rppd w=0.5u l={length} b=0 ; as XR1
.ends comp_line8
