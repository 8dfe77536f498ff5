* Fully differential two-stage Miller OTA, first integrator

* The amplifier and its common-mode loop are separate cells so that the loop
* benches can open the CMFB path at vcmfb. Those benches wire the two halves
* themselves, so a change to the wiring below must be made there too.
.subckt ota inp inn outp outn vcm ib chs chsb chx chxb vdd vss
Xcore inp inn outp outn ib vcmfb start chs chsb chx chxb vdd vss ota_core
Xcmfb outp outn vcm ib vcmfb start vdd vss ota_cmfb
.ends ota
