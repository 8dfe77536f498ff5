* First-integrator OTA amplifier with its input and output choppers

.subckt ota_core inp inn outp outn ib vcmfb start chs chsb chx chxb vdd vss

* bias input
XMb0 ib ib vss vss sg13_lv_nmos w=16u l=4u ng=4 $ 10 uA, 0.15 V Vdsat on the NMOS mirrors, 4u fingers on every copy that must track

* PMOS bias
XMbn vbp ib vss vss sg13_lv_nmos w=4u l=4u $ 2.8 uA into the PMOS diode
XMbp vbp vbp vdd vdd sg13_lv_pmos w=11.6u l=4u ng=2 $ reference for the loads, 5.8u fingers

* Input chopper. The transmission gates sit in series with the pair's gate
* capacitance inside INT1's loop, so they are sized for on-resistance at
* vcm and 1.08 V, where both devices have the least drive.
XSsp inp chs gp vss sg13_lv_nmos w=16u l=0.3u ng=2 $ straight, 1.8 kOhm with XSspb at ss, 1.08 V, -40 C; wider adds more gate-node capacitance than it saves
XSspb inp chsb gp vdd sg13_lv_pmos w=16u l=0.3u ng=2 $ as XSsp
XSsn inn chs gn vss sg13_lv_nmos w=16u l=0.3u ng=2 $ as XSsp
XSsnb inn chsb gn vdd sg13_lv_pmos w=16u l=0.3u ng=2 $ as XSsp
XSxp inp chx gn vss sg13_lv_nmos w=16u l=0.3u ng=2 $ crossed, as XSsp
XSxpb inp chxb gn vdd sg13_lv_pmos w=16u l=0.3u ng=2 $ as XSsp
XSxn inn chx gp vss sg13_lv_nmos w=16u l=0.3u ng=2 $ as XSsp
XSxnb inn chxb gp vdd sg13_lv_pmos w=16u l=0.3u ng=2 $ as XSsp

* tail and input pair
XMt tail ib vss vss sg13_lv_nmos w=44u l=4u ng=11 $ 28 uA, 0.24 V across it at slow_cold
XM1 x1 gp tail vss sg13_lv_nmos w=28u l=1.5u ng=4 $ chopped, yet 42 um2 holds the unchopped in-band noise near 30 uVrms; more area loads the input chopper
XM2 x2 gn tail vss sg13_lv_nmos w=28u l=1.5u ng=4 $ as XM1

* cascodes and their bias
XM1c d1 vbc x1 vss sg13_lv_nmos w=10u l=1u $ weak inversion, lifts first-stage gain above the pair's own ro; narrow for a small drain capacitance
XM2c d2 vbc x2 vss sg13_lv_nmos w=10u l=1u $ as XM1c
XMd vbc vbc tail vss sg13_lv_nmos w=0.5u l=1.5u $ eight times the cascode current density, leaves 0.10 to 0.13 V on the pair
XMdp vbc vbp vdd vdd sg13_lv_pmos w=5.8u l=4u $ 1.4 uA through XMd

* loads
XM3f d1 vbp vdd vdd sg13_lv_pmos w=46.4u l=4u ng=8 $ 11.2 uA, the whole load; narrow for the output chopper's node, long for gain and 1/f noise
XM4f d2 vbp vdd vdd sg13_lv_pmos w=46.4u l=4u ng=8 $ as XM3f

* Output chopper at the first stage's output, ahead of the second stage, so
* that OTA1's outputs and Miller capacitors never turn over.
XSo1 d1 chs o1n vss sg13_lv_nmos w=6u l=0.3u $ straight, 4.8 kOhm with XSo1b at ss, 1.08 V, -40 C; its own capacitance on the first-stage node limits the width
XSo1b d1 chsb o1n vdd sg13_lv_pmos w=6u l=0.3u $ as XSo1
XSo2 d2 chs o1p vss sg13_lv_nmos w=6u l=0.3u $ as XSo1
XSo2b d2 chsb o1p vdd sg13_lv_pmos w=6u l=0.3u $ as XSo1
XSo3 d1 chx o1p vss sg13_lv_nmos w=6u l=0.3u $ crossed, as XSo1
XSo3b d1 chxb o1p vdd sg13_lv_pmos w=6u l=0.3u $ as XSo1
XSo4 d2 chx o1n vss sg13_lv_nmos w=6u l=0.3u $ as XSo1
XSo4b d2 chxb o1n vdd sg13_lv_pmos w=6u l=0.3u $ as XSo1

* Common-mode control. The CMFB steers current into the tail rather than into
* the loads, so the noise of its devices reaches both sides alike and cancels.
* Keep its share near 4 uA: XMt and XMtc also turn a tail voltage step into a
* common-mode current, and with C1 back to the inputs that path rings at cold.
XMtc tail vcmfb vdd vdd sg13_lv_pmos w=7.5u l=2u $ 2.3 to 5.6 uA over the corners, copy of XMc3

* Start-up clamps, inside the output chopper. Their leakage at fast_hot is
* tens of nA and mismatched, and on the second stage's side it read as up to
* 130 uV of chopped offset; here the chopper turns it over with the rest.
XMk1 d1 start vss vss sg13_lv_nmos w=0.5u l=2u $ off in operation, L=2u holds leakage to 15 nA at fast_hot
XMk2 d2 start vss vss sg13_lv_nmos w=0.5u l=2u $ as XMk1

* second stage
XM5 outp o1n vdd vdd sg13_lv_pmos w=64u l=0.35u ng=8 $ 45 uA, low vsg (0.41 V at ss, 1.08 V, 125 C) leaves the cascodes 0.11 V there
XM6 outn o1p vdd vdd sg13_lv_pmos w=64u l=0.35u ng=8 $ as XM5
XM7 outp ib vss vss sg13_lv_nmos w=68u l=4u ng=17 $ 45 uA sink; more current moves the Rz zero down and costs phase at cold
XM8 outn ib vss vss sg13_lv_nmos w=68u l=4u ng=17 $ as XM7

* Miller compensation
XRz1 o1n zp vss rppd w=1u l=5u $ 1.3 kOhm; a larger Rz lifts the loop crossing at slow_cold, where the choppers cost the most phase
XCc1 zp outp cap_cmim w=28.2u l=28.2u $ 1.2 pF, loop crossing near 23 MHz at typ and 26 MHz at slow_cold
XRz2 o1p zn vss rppd w=1u l=5u $ as XRz1
XCc2 zn outn cap_cmim w=28.2u l=28.2u $ as XCc1
.ends ota_core
