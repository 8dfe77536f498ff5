* First integrator, active RC around ota

.subckt int1 inp inn sump sumn y1p y1n vcm ib rst chs chsb chx chxb vdd vss
Xnet inp inn sump sumn y1p y1n rst vss int1_net
Xota sump sumn y1p y1n vcm ib chs chsb chx chxb vdd vss ota
.ends int1

* The OTA stays outside the network so that the loop benches can open the
* integrator loop at the OTA outputs.
.subckt int1_net inp inn sump sumn y1p y1n rst vss

* input resistors
XRin1 inp sump vss rppd w=2u l=94.9u b=3 $ 50.0 kOhm at typ, 2u wide for matching
XRin2 inn sumn vss rppd w=2u l=94.9u b=3 $ as XRin1

* integrating capacitors
XC1a sump y1n cap_cmim w=65.77u l=65.77u $ 6.50 pF with the perimeter term
XC1b sumn y1p cap_cmim w=65.77u l=65.77u $ as XC1a

* Reset switches. The gate sits 0.6 V below the channel when off, so a plain
* NMOS stays above 9 GOhm at fast_hot.
XMr1 sump rst y1n vss sg13_lv_nmos w=8u l=1u ng=2 $ 3.6 kOhm at slow_cold, C1 clears within one clock
XMr2 sumn rst y1p vss sg13_lv_nmos w=8u l=1u ng=2 $ as XMr1

* wire estimate
Cw1 sump vss 50f
Cw2 sumn vss 50f
Cw3 y1p vss 50f
Cw4 y1n vss 50f
.ends int1_net
