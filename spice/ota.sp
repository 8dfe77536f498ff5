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
XMbp vbp vbp vdd vdd sg13_lv_pmos w=34.8u l=12u ng=6 $ reference for the loads, 5.8u fingers

* tail and input pair
XMt tail ib vss vss sg13_lv_nmos w=44u l=4u ng=11 $ 28 uA, 0.27 V across it at slow_cold
XM1 x1 inp tail vss sg13_lv_nmos w=99u l=3.3u ng=11 $ 327 um2 for 1/f noise, gm/Id 24 at 11.2 uA; a larger pair costs phase margin
XM2 x2 inn tail vss sg13_lv_nmos w=99u l=3.3u ng=11 $ as XM1

* cascodes and their bias
XM1c o1n vbc x1 vss sg13_lv_nmos w=20u l=1u ng=2 $ weak inversion, lifts first-stage gain above the pair's own ro
XM2c o1p vbc x2 vss sg13_lv_nmos w=20u l=1u ng=2 $ as XM1c
XMd vbc vbc tail vss sg13_lv_nmos w=0.5u l=1.5u $ eight times the cascode current density, leaves 0.12 to 0.17 V on the pair
XMdp vbc vbp vdd vdd sg13_lv_pmos w=17.4u l=12u ng=3 $ 1.4 uA through XMd

* loads
XM3f o1n vbp vdd vdd sg13_lv_pmos w=139.2u l=12u ng=24 $ 11.2 uA, the whole load, 1670 um2 for 1/f noise
XM4f o1p vbp vdd vdd sg13_lv_pmos w=139.2u l=12u ng=24 $ as XM3f

* Common-mode control. The CMFB steers current into the tail rather than into
* the loads, so the noise of its devices reaches both sides alike and cancels.
* Keep its share near 4 uA: XMt and XMtc also turn a tail voltage step into a
* common-mode current, and with C1 back to the inputs that path rings at cold.
XMtc tail vcmfb vdd vdd sg13_lv_pmos w=7.5u l=2u $ 2.3 to 5.6 uA over the corners, copy of XMc3

* start-up clamps
XMk1 o1n start vss vss sg13_lv_nmos w=0.5u l=2u $ off in operation, L=2u holds leakage to 15 nA at fast_hot
XMk2 o1p start vss vss sg13_lv_nmos w=0.5u l=2u $ as XMk1

* second stage
XM5 outp o1n vdd vdd sg13_lv_pmos w=64u l=0.35u ng=8 $ 45 uA, low vsg (0.41 V at ss, 1.08 V, 125 C) leaves the cascodes 0.11 V there
XM6 outn o1p vdd vdd sg13_lv_pmos w=64u l=0.35u ng=8 $ as XM5
XM7 outp ib vss vss sg13_lv_nmos w=68u l=4u ng=17 $ 45 uA sink; more current moves the Rz zero down and costs phase at cold
XM8 outn ib vss vss sg13_lv_nmos w=68u l=4u ng=17 $ as XM7

* Miller compensation
XRz1 o1n zp vss rppd w=1u l=16u $ 4.2 kOhm, puts the zero in the left half plane near 50 MHz
XCc1 zp outp cap_cmim w=27.03u l=27.03u $ 1.1 pF, loop crossing near 30 MHz
XRz2 o1p zn vss rppd w=1u l=16u $ as XRz1
XCc2 zn outn cap_cmim w=27.03u l=27.03u $ as XCc1
.ends ota_core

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
