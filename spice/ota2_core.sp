* Second-integrator OTA amplifier

.subckt ota2_core inp inn outp outn ib vcmfb start vdd vss

* bias input
XMb0 ib ib vss vss sg13_lv_nmos w=16u l=4u ng=4 $ 10 uA, 0.15 V Vdsat on the NMOS mirrors, 4u fingers on every copy that must track

* PMOS bias
XMbn vbp ib vss vss sg13_lv_nmos w=4u l=4u $ 2.8 uA into the PMOS diode
XMbp vbp vbp vdd vdd sg13_lv_pmos w=11.6u l=8u ng=2 $ reference for the fixed loads, 5.8u fingers

* tail and input pair
XMt tail ib vss vss sg13_lv_nmos w=24u l=4u ng=6 $ 15 uA, 0.25 V across it at slow_cold
XM1 x1 inp tail vss sg13_lv_nmos w=20u l=1u ng=2 $ gm/Id 24 at 6.9 uA, small input capacitance on the summing node
XM2 x2 inn tail vss sg13_lv_nmos w=20u l=1u ng=2 $ as XM1

* cascodes and their bias
XM1c o1n vbc x1 vss sg13_lv_nmos w=10u l=1u $ same current density as in ota
XM2c o1p vbc x2 vss sg13_lv_nmos w=10u l=1u $ as XM1c
XMd vbc vbc tail vss sg13_lv_nmos w=0.5u l=1.5u $ leaves 0.12 to 0.17 V on the pair
XMdp vbc vbp vdd vdd sg13_lv_pmos w=5.8u l=8u $ 1.4 uA through XMd

* loads, fixed and under common-mode control
XM3f o1n vbp vdd vdd sg13_lv_pmos w=17.4u l=8u ng=3 $ 4.1 uA, 60 % of the load
XM4f o1p vbp vdd vdd sg13_lv_pmos w=17.4u l=8u ng=3 $ as XM3f
XM3c o1n vcmfb vdd vdd sg13_lv_pmos w=4.4u l=2u $ 2.4 to 3.0 uA over the corners, 1.1 times XMc3
XM4c o1p vcmfb vdd vdd sg13_lv_pmos w=4.4u l=2u $ as XM3c

* start-up clamps
XMk1 o1n start vss vss sg13_lv_nmos w=0.5u l=2u $ off in operation
XMk2 o1p start vss vss sg13_lv_nmos w=0.5u l=2u $ as XMk1

* second stage
XM5 outp o1n vdd vdd sg13_lv_pmos w=40u l=0.35u ng=5 $ 25 uA, low vsg and vdsat give 0.53 V of output range at 1.08 V, 125 C
XM6 outn o1p vdd vdd sg13_lv_pmos w=40u l=0.35u ng=5 $ as XM5
XM7 outp ib vss vss sg13_lv_nmos w=36u l=4u ng=9 $ 25 uA sink
XM8 outn ib vss vss sg13_lv_nmos w=36u l=4u ng=9 $ as XM7

* Miller compensation. Cc is larger than the differential loop needs. C2
* carries the output common mode back to the inputs and so to the tail, and
* with 0.5 pF that inner loop pushed the CMFB phase to -165 degrees at cold.
XRz1 o1n zp vss rppd w=1u l=28u $ 7.3 kOhm, about 3/gm of XM5
XCc1 zp outp cap_cmim w=20.8u l=20.8u $ 0.65 pF, loop crossing near 31 MHz
XRz2 o1p zn vss rppd w=1u l=28u $ as XRz1
XCc2 zn outn cap_cmim w=20.8u l=20.8u $ as XCc1
.ends ota2_core
