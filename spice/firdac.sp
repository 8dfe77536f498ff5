* giebel-firdac top level
.include spice/ota.sp
.include spice/ota2.sp
.include spice/int1.sp
.include spice/int2.sp
.include spice/shift_register.sp
.include spice/chop_driver.sp

.subckt firdac inp inn clk rst_n chop_en dout vrefp vrefn vcm ibias vdd vss

* bias
Xbias ibias ib1 ib2 vdd vss bias

* loop filter
Xint1 inp inn s1p s1n y1p y1n vcm ib1 rst chs chsb chx chxb vdd vss int1
Xint2 y1p y1n inp inn s2p s2n y2p y2n vcm ib2 rst vdd vss int2

* quantizer
Xcmp y2p y2n clk d dn vdd vss comparator

* digital block: shift register with q0 the modulator bit, reset synchroniser, chop control
Xsr clk rst_n chop_en d dout q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10 qn11 rst_sync_n chop vdd vss shift_register

* chopper phases for OTA1
Xchop chop chs chsb chx chxb vdd vss chop_driver

* feedback DACs
Xtaps dout q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10 qn11 s1p s1n vrefp vrefn vdd vss tap_array
Xcomp dout q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10 qn11 s2p s2n vrefp vrefn vdd vss comp_dac

* integrator reset, active high, from the synchronised release
Xrst rst rst_sync_n vdd vss sg13g2_inv_1

* wire estimates: y1 crosses to INT2, y2 to the comparator, clk and rst span the block,
* the chopper phases run from the digital edge to OTA1
Cy1p y1p vss 30f
Cy1n y1n vss 30f
Cy2p y2p vss 20f
Cy2n y2n vss 20f
Cclk clk vss 50f
Crst rst vss 40f
Cchs chs vss 30f
Cchsb chsb vss 30f
Cchx chx vss 30f
Cchxb chxb vss 30f
.ends firdac
