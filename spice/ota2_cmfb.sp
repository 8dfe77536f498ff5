* Common-mode feedback of the second-integrator OTA

.subckt ota2_cmfb outp outn vcm ib vcmfb start vdd vss

* output common-mode sense
XRs1a outp s1a vss rppd w=0.5u l=163.5u b=2 $ 1 MOhm in four 250 kOhm segments
XRs1b s1a s1b vss rppd w=0.5u l=163.5u b=2 $ as XRs1a
XRs1c s1b s1c vss rppd w=0.5u l=163.5u b=2 $ as XRs1a
XRs1d s1c sense vss rppd w=0.5u l=163.5u b=2 $ as XRs1a
XRs2a outn s2a vss rppd w=0.5u l=163.5u b=2 $ as XRs1a
XRs2b s2a s2b vss rppd w=0.5u l=163.5u b=2 $ as XRs1a
XRs2c s2b s2c vss rppd w=0.5u l=163.5u b=2 $ as XRs1a
XRs2d s2c sense vss rppd w=0.5u l=163.5u b=2 $ as XRs1a
XCs1 outp sense cap_cmim w=11.5u l=11.5u $ 0.2 pF, keeps the sense doublet below the CMFB crossing
XCs2 outn sense cap_cmim w=11.5u l=11.5u $ as XCs1

* error amplifier
XMct ctail ib vss vss sg13_lv_nmos w=8u l=4u ng=2 $ 5 uA
XMc1 vcmfb sense ctail vss sg13_lv_nmos w=8u l=1u $ gm 60 uS
XMc2 cref vcm ctail vss sg13_lv_nmos w=8u l=1u $ as XMc1
XMc3 vcmfb vcmfb vdd vdd sg13_lv_pmos w=4u l=2u $ L=2u keeps the vcmfb pole far above the CMFB crossing
XMc4 cref cref vdd vdd sg13_lv_pmos w=4u l=2u $ balances XMc3

* start-up detector, as in ota
XMsp alive vcmfb vdd vdd sg13_lv_pmos w=0.5u l=2u $ 1/8 copy of XMc3
XMsn alive ib vss vss sg13_lv_nmos w=0.3u l=8u $ 0.12 uA, trips when XMc1 falls below 1 uA
XMip start alive vdd vdd sg13_lv_pmos w=0.5u l=1u $ minimum inverter
XMin start alive vss vss sg13_lv_nmos w=0.5u l=1u $ minimum inverter
.ends ota2_cmfb
