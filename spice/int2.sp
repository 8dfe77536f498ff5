* Second integrator, active RC around ota2

.subckt int2 y1p y1n inp inn sump sumn y2p y2n vcm ib rst vdd vss
Xnet y1p y1n inp inn sump sumn y2p y2n rst vss int2_net
Xota sump sumn y2p y2n vcm ib vdd vss ota2
.ends int2

* The OTA stays outside the network so that the loop benches can open the
* integrator loop at the OTA outputs.
.subckt int2_net y1p y1n inp inn sump sumn y2p y2n rst vss

* R2 from the first integrator, 207.3 kOhm at typ in four segments so that its RC delay is simulated
XR2a1 y1p r2p1 vss rppd w=1u l=100.09u b=1 $ 51.8 kOhm
XR2a2 r2p1 r2p2 vss rppd w=1u l=100.09u b=1 $ as XR2a1
XR2a3 r2p2 r2p3 vss rppd w=1u l=100.09u b=1 $ as XR2a1
XR2a4 r2p3 sump vss rppd w=1u l=100.09u b=1 $ as XR2a1
XR2b1 y1n r2n1 vss rppd w=1u l=100.09u b=1 $ as XR2a1
XR2b2 r2n1 r2n2 vss rppd w=1u l=100.09u b=1 $ as XR2a1
XR2b3 r2n2 r2n3 vss rppd w=1u l=100.09u b=1 $ as XR2a1
XR2b4 r2n3 sumn vss rppd w=1u l=100.09u b=1 $ as XR2a1

* feedforward capacitors
XCffa y1p sump cap_cmim w=11.38u l=11.38u $ 0.196 pF
XCffb y1n sumn cap_cmim w=11.38u l=11.38u $ as XCffa

* Rff from the modulator inputs
XRffa inp sump vss rppd w=2u l=94.9u b=3 $ 50.0 kOhm at typ
XRffb inn sumn vss rppd w=2u l=94.9u b=3 $ as XRffa

* integrating capacitors
XC2a sump y2n cap_cmim w=72.98u l=72.98u $ 8.00 pF with the perimeter term, keeps the y2 peak near 0.36 V
XC2b sumn y2p cap_cmim w=72.98u l=72.98u $ as XC2a

* reset switches, as in int1
XMr1 sump rst y2n vss sg13_lv_nmos w=8u l=1u ng=2 $ 3.6 kOhm at slow_cold, 29 ns against 8 pF
XMr2 sumn rst y2p vss sg13_lv_nmos w=8u l=1u ng=2 $ as XMr1

* wire estimate
Cw1 sump vss 50f
Cw2 sumn vss 50f
Cw3 y2p vss 50f
Cw4 y2n vss 50f

* route from the compensating DAC's output rails, which its own extraction leaves out
Cw5 sump vss 10f $ about 150 um of Metal3 at 0.07 fF/um
Cw6 sumn vss 10f $ as Cw5
.ends int2_net
