* Fully differential two-stage Miller OTA, first integrator

* The OTA is split into its amplifier and its common-mode loop so that the
* loop benches can open the CMFB path at vcmfb. Those benches wire the two
* halves themselves, so a change to the wiring below must be made there too.
.subckt ota inp inn outp outn vcm ib vdd vss
Xcore inp inn outp outn ib vcmfb start vdd vss ota_core
Xcmfb outp outn vcm ib vcmfb start vdd vss ota_cmfb
.ends ota

.subckt ota_core inp inn outp outn ib vcmfb start vdd vss

* bias input
XMb0 ib ib vss vss sg13_lv_nmos w=16u l=4u ng=4 $ 10 uA, 0.15 V Vdsat on the NMOS mirrors, 4u fingers on every copy that must track

* PMOS bias
XMbn vbp ib vss vss sg13_lv_nmos w=4u l=4u $ 2.8 uA into the PMOS diode
XMbp vbp vbp vdd vdd sg13_lv_pmos w=11.6u l=8u ng=2 $ reference for the fixed loads, 5.8u fingers

* tail and input pair
XMt tail ib vss vss sg13_lv_nmos w=36u l=4u ng=9 $ 23 uA, 0.29 V across it at slow_cold
XM1 x1 inp tail vss sg13_lv_nmos w=90u l=3u ng=10 $ 270 um2 for 1/f noise and offset, gm/Id 24 at 10.7 uA
XM2 x2 inn tail vss sg13_lv_nmos w=90u l=3u ng=10 $ as XM1

* cascodes and their bias
XM1c o1n vbc x1 vss sg13_lv_nmos w=20u l=1u ng=2 $ weak inversion, lifts first-stage gain above the pair's own ro
XM2c o1p vbc x2 vss sg13_lv_nmos w=20u l=1u ng=2 $ as XM1c
XMd vbc vbc tail vss sg13_lv_nmos w=0.5u l=1.5u $ eight times the cascode current density, leaves 0.12 to 0.17 V on the pair
XMdp vbc vbp vdd vdd sg13_lv_pmos w=5.8u l=8u $ 1.4 uA through XMd

* loads, fixed and under common-mode control
XM3f o1n vbp vdd vdd sg13_lv_pmos w=34.8u l=8u ng=6 $ 8.3 uA, 78 % of the load, long L for 1/f noise and matching
XM4f o1p vbp vdd vdd sg13_lv_pmos w=34.8u l=8u ng=6 $ as XM3f
XM3c o1n vcmfb vdd vdd sg13_lv_pmos w=3.6u l=4u $ 2.4 uA CMFB share, small so vcmfb stays fast
XM4c o1p vcmfb vdd vdd sg13_lv_pmos w=3.6u l=4u $ as XM3c

* start-up clamps
XMk1 o1n start vss vss sg13_lv_nmos w=0.5u l=2u $ off in operation, L=2u holds leakage to 15 nA at fast_hot
XMk2 o1p start vss vss sg13_lv_nmos w=0.5u l=2u $ as XMk1

* second stage
XM5 outp o1n vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6 $ 52 uA, gm 0.73 mS for the non-dominant pole
XM6 outn o1p vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6 $ as XM5
XM7 outp ib vss vss sg13_lv_nmos w=76u l=4u ng=19 $ 52 uA sink, L=4u for ro against the R2 load
XM8 outn ib vss vss sg13_lv_nmos w=76u l=4u ng=19 $ as XM7

* Miller compensation
XRz1 o1n zp vss rppd w=1u l=16u $ 4.2 kOhm, puts the zero in the left half plane near 50 MHz
XCc1 zp outp cap_cmim w=27.03u l=27.03u $ 1.1 pF, loop crossing near 30 MHz
XRz2 o1p zn vss rppd w=1u l=16u $ as XRz1
XCc2 zn outn cap_cmim w=27.03u l=27.03u $ as XCc1
.ends ota_core

.subckt ota_cmfb outp outn vcm ib vcmfb start vdd vss

* output common-mode sense
XRs1 outp sense vss rppd w=0.5u l=196.2u b=9 $ 1 MOhm, light load next to R2
XRs2 outn sense vss rppd w=0.5u l=196.2u b=9 $ as XRs1
XCs1 outp sense cap_cmim w=11.5u l=11.5u $ 0.2 pF, swamps the rppd and gate capacitance on sense
XCs2 outn sense cap_cmim w=11.5u l=11.5u $ as XCs1

* error amplifier
XMct ctail ib vss vss sg13_lv_nmos w=16u l=4u ng=4 $ 10 uA
XMc1 vcmfb sense ctail vss sg13_lv_nmos w=8u l=2u $ gm 85 uS sets the common-mode accuracy
XMc2 cref vcm ctail vss sg13_lv_nmos w=8u l=2u $ as XMc1
XMc3 vcmfb vcmfb vdd vdd sg13_lv_pmos w=7.5u l=4u $ XM3c runs at half its current
XMc4 cref cref vdd vdd sg13_lv_pmos w=7.5u l=4u $ balances XMc3

* Start-up detector. When reset ties the outputs to the inputs, a state with
* both outputs low keeps the pair off and the loads pull o1 to vdd. XMc1 then
* starves, alive falls and the clamps pull o1 down until the loop recovers.
XMsp alive vcmfb vdd vdd sg13_lv_pmos w=1u l=4u $ 1/7.5 copy of XMc3
XMsn alive ib vss vss sg13_lv_nmos w=0.3u l=4u $ 0.2 uA, trips when XMc1 falls below a third of its current
XMip start alive vdd vdd sg13_lv_pmos w=0.5u l=1u $ minimum inverter
XMin start alive vss vss sg13_lv_nmos w=0.5u l=1u $ minimum inverter
.ends ota_cmfb
