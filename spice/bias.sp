* Cascode bias mirror, 10 uA in and two 10 uA outputs sourced from vdd

.subckt bias ibias ib1 ib2 vdd vss

* input, stacked NMOS diodes
* XMnc_in runs at twice the current density of XMnc_1, so XMn_1's drain sits a
* step above ngate that grows with temperature. That keeps XMn_1 saturated at
* fast_hot, where the diode's own vgs is barely above its vdsat.
XMnc_in ibias ibias ngate vss sg13_lv_nmos w=4u l=1u          $ half the width of XMnc_1
XMn_in ngate ngate vss vss sg13_lv_nmos w=16u l=2u ng=4       $ W/L 8 keeps the diode above 4 kT/q at fast_hot

* NMOS copies
XMn_1 nmid_1 ngate vss vss sg13_lv_nmos w=16u l=2u ng=4       $ 10 uA to the PMOS diode
XMnc_1 pgate ibias nmid_1 vss sg13_lv_nmos w=8u l=1u ng=2     $ 25 mV more drain than XMn_in at slow_cold, 67 mV at fast_hot
XMn_2 pcas ngate vss vss sg13_lv_nmos w=8u l=2u ng=2          $ 5 uA for the cascode gate

* PMOS input diode
XMp_in pgate pgate vdd vdd sg13_lv_pmos w=64u l=2u ng=16      $ W/L 32, low vsg leaves room for XMnc_1 at slow_cold

* PMOS cascode gate
* The output devices get 0.22 V across them at slow_cold and 0.27 V at fast_hot, about 0.1 V above
* vdsat at both. That grows faster than a resistor drop and slower than a diode offset, so we stack the two.
XRx vdd pxs vss rppd w=0.5u l=56u                             $ about 29 kOhm, 0.15 V at 5 uA
XMpx pcas pcas pxs vdd sg13_lv_pmos w=4u l=0.5u               $ four times the current density of the cascodes

* outputs
XMp_1 pmid_1 pgate vdd vdd sg13_lv_pmos w=64u l=2u ng=16      $ same as XMp_in
XMpc_1 ib1 pcas pmid_1 vdd sg13_lv_pmos w=32u l=0.5u ng=8     $ wide and short for low vdsat
XMp_2 pmid_2 pgate vdd vdd sg13_lv_pmos w=64u l=2u ng=16      $ same as XMp_in
XMpc_2 ib2 pcas pmid_2 vdd sg13_lv_pmos w=32u l=0.5u ng=8     $ same as XMpc_1

.ends bias
