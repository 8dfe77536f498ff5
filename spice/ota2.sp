* Fully differential two-stage Miller OTA, second integrator

* Same amplifier as ota at about half the current and without choppers. Its
* noise and offset are divided by the first integrator's gain, so the pair is
* small, and the CMFB acts on the loads, where its short devices cost nothing
* that matters here. int2_loop wires the two halves itself, so a change to the
* wiring below must be made there too.
.subckt ota2 inp inn outp outn vcm ib vdd vss
Xcore inp inn outp outn ib vcmfb start vdd vss ota2_core
Xcmfb outp outn vcm ib vcmfb start vdd vss ota2_cmfb
.ends ota2
