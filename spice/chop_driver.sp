* Non-overlapping chopper phases for OTA1, kit standard cells only

.subckt chop_driver chop chs chsb chx chxb vdd vss

* The comparator decides up to 2.85 ns after the rising clock edge that also
* moves chop, so the switches wait for it: they move 5.5 ns after that edge at
* fast_hot and up to 8.8 ns at slow_cold. One kit delay cell gives about
* 0.35 ns at typ, hence the chain.
Xd1 c1 chop vdd vss sg13g2_dlygate4sd3_1
Xd2 c2 c1 vdd vss sg13g2_dlygate4sd3_1
Xd3 c3 c2 vdd vss sg13g2_dlygate4sd3_1
Xd4 c4 c3 vdd vss sg13g2_dlygate4sd3_1
Xd5 c5 c4 vdd vss sg13g2_dlygate4sd3_1
Xd6 c6 c5 vdd vss sg13g2_dlygate4sd3_1
Xd7 c7 c6 vdd vss sg13g2_dlygate4sd3_1
Xd8 c8 c7 vdd vss sg13g2_dlygate4sd3_1
Xd9 c9 c8 vdd vss sg13g2_dlygate4sd3_1
Xd10 c10 c9 vdd vss sg13g2_dlygate4sd3_1
Xd11 c11 c10 vdd vss sg13g2_dlygate4sd3_1
Xd12 c12 c11 vdd vss sg13g2_dlygate4sd3_1
Xd13 c13 c12 vdd vss sg13g2_dlygate4sd3_1
Xd14 c14 c13 vdd vss sg13g2_dlygate4sd3_1
Xd15 c15 c14 vdd vss sg13g2_dlygate4sd3_1
Xd16 late c15 vdd vss sg13g2_dlygate4sd3_1
Xinv late_n late vdd vss sg13g2_inv_1

* Break before make. Each phase turns on only after the other phase's slower
* output (the buffer, one stage behind the inverter) has fallen, plus a delay
* cell of margin, so the two transmission gates never conduct together.
Xnors straight late crossed_on vdd vss sg13g2_nor2_1
Xnorx crossed late_n straight_on vdd vss sg13g2_nor2_1
Xfbs straight_on chs vdd vss sg13g2_dlygate4sd1_1
Xfbx crossed_on chx vdd vss sg13g2_dlygate4sd1_1

* switch gate drivers
Xbs chs straight vdd vss sg13g2_buf_2
Xis chsb straight vdd vss sg13g2_inv_2
Xbx chx crossed vdd vss sg13g2_buf_2
Xix chxb crossed vdd vss sg13g2_inv_2
.ends chop_driver
