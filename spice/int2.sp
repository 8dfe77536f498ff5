* Second integrator, active RC around ota2

.subckt int2 y1p y1n inp inn sump sumn y2p y2n vcm ib rst vdd vss
Xnet y1p y1n inp inn sump sumn y2p y2n rst vss int2_net
Xota sump sumn y2p y2n vcm ib vdd vss ota2
.ends int2

* The OTA stays outside the network so that the loop benches can open the
* integrator loop at the OTA outputs.
.subckt int2_net y1p y1n inp inn sump sumn y2p y2n rst vss

* R2 from the first integrator
XR2a y1p sump vss rppd w=1u l=99.72u b=7 $ 207.3 kOhm at typ
XR2b y1n sumn vss rppd w=1u l=99.72u b=7 $ as XR2a

* feedforward capacitors
XCffa y1p sump cap_cmim w=11.38u l=11.38u $ 0.196 pF
XCffb y1n sumn cap_cmim w=11.38u l=11.38u $ as XCffa

* Rff from the modulator inputs
XRffa inp sump vss rppd w=2u l=94.9u b=3 $ 50.0 kOhm at typ
XRffb inn sumn vss rppd w=2u l=94.9u b=3 $ as XRffa

* integrating capacitors
XC2a sump y2n cap_cmim w=51.59u l=51.59u $ 4.00 pF with the perimeter term
XC2b sumn y2p cap_cmim w=51.59u l=51.59u $ as XC2a

* reset switches, as in int1
XMr1 sump rst y2n vss sg13_lv_nmos w=8u l=1u ng=2 $ 3.6 kOhm at slow_cold against 4 pF
XMr2 sumn rst y2p vss sg13_lv_nmos w=8u l=1u ng=2 $ as XMr1

* wire estimate
Cw1 sump vss 50f
Cw2 sumn vss 50f
Cw3 y2p vss 50f
Cw4 y2n vss 50f
.ends int2_net
