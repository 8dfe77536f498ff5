* Common-mode feedback of the first-integrator OTA

.subckt ota_cmfb outp outn vcm ib vcmfb start vdd vss

* output common-mode sense
XRs1a outp s1a vss rppd w=0.5u l=163.5u b=2 $ 1 MOhm in four 250 kOhm segments, light load next to R2
XRs1b s1a s1b vss rppd w=0.5u l=163.5u b=2 $ as XRs1a
XRs1c s1b s1c vss rppd w=0.5u l=163.5u b=2 $ as XRs1a
XRs1d s1c sense vss rppd w=0.5u l=163.5u b=2 $ as XRs1a
XRs2a outn s2a vss rppd w=0.5u l=163.5u b=2 $ as XRs1a
XRs2b s2a s2b vss rppd w=0.5u l=163.5u b=2 $ as XRs1a
XRs2c s2b s2c vss rppd w=0.5u l=163.5u b=2 $ as XRs1a
XRs2d s2c sense vss rppd w=0.5u l=163.5u b=2 $ as XRs1a
XCs1 outp sense cap_cmim w=11.5u l=11.5u $ 0.2 pF, swamps the rppd and gate capacitance on sense
XCs2 outn sense cap_cmim w=11.5u l=11.5u $ as XCs1

* error amplifier
XMct ctail ib vss vss sg13_lv_nmos w=16u l=4u ng=4 $ 10 uA
XMc1 vcmfb sense ctail vss sg13_lv_nmos w=16u l=1u ng=2 $ gm 100 uS; short, since its gate load slows the sense node
XMc2 cref vcm ctail vss sg13_lv_nmos w=16u l=1u ng=2 $ as XMc1
XMc3 vcmfb vcmfb vdd vdd sg13_lv_pmos w=7.5u l=2u $ L=2u keeps the vcmfb pole far above the 2.5 MHz CMFB crossing
XMc4 cref cref vdd vdd sg13_lv_pmos w=7.5u l=2u $ balances XMc3

* Start-up detector. When reset ties the outputs to the inputs, a state with
* both outputs low keeps the pair off and the loads pull o1 to vdd. XMc1 then
* starves, alive falls and the clamps pull o1 down until the loop recovers.
XMsp alive vcmfb vdd vdd sg13_lv_pmos w=1u l=2u $ 1/7.5 copy of XMc3
XMsn alive ib vss vss sg13_lv_nmos w=0.3u l=4u $ 0.2 uA, trips when XMc1 falls below 1.5 uA
XMip start alive vdd vdd sg13_lv_pmos w=0.5u l=1u $ minimum inverter
XMin start alive vss vss sg13_lv_nmos w=0.5u l=1u $ minimum inverter
.ends ota_cmfb
