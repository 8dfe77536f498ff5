* Cascode bias mirror, 10 uA in and two 10 uA outputs sourced from vdd

.subckt bias ibias ib1 ib2 vdd vss

* input, stacked NMOS diodes
XMnc_in ibias ibias ngate vss sg13_lv_nmos w=8u l=1u ng=2   $ W/L 8, like the bottom devices
XMn_in ngate ngate vss vss sg13_lv_nmos w=16u l=2u ng=4     $ W/L 8 keeps vgs above vdss at fast_hot

* NMOS copies
XMn_1 nmid_1 ngate vss vss sg13_lv_nmos w=16u l=2u ng=4     $ 10 uA to the PMOS diode
XMnc_1 pgate ibias nmid_1 vss sg13_lv_nmos w=8u l=1u ng=2   $ same as XMnc_in
XMn_2 pcas ngate vss vss sg13_lv_nmos w=8u l=2u ng=2        $ about 5 uA for the cascode gate

* PMOS input, diode taken from the cascode drain
XMp_in pmid_in pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=4     $ W/L 8, 4u fingers
XMpc_in pgate pcas pmid_in vdd sg13_lv_pmos w=32u l=0.5u ng=8 $ wide and short for low vdss

* PMOS cascode gate
* The PMOS bottom devices need about 0.2 V across them at slow_cold and 0.24 V at fast_hot. That grows
* faster than a resistor drop and slower than a diode offset, so we stack the two.
XRx vdd pxs vss rppd w=0.5u l=48u                        $ about 25 kohm, 0.12 V at 5 uA
XMpx pcas pcas pxs vdd sg13_lv_pmos w=4u l=0.5u          $ four times the current density of the cascodes

* outputs
XMp_1 pmid_1 pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=4      $ same as XMp_in
XMpc_1 ib1 pcas pmid_1 vdd sg13_lv_pmos w=32u l=0.5u ng=8    $ same as XMpc_in
XMp_2 pmid_2 pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=4      $ same as XMp_in
XMpc_2 ib2 pcas pmid_2 vdd sg13_lv_pmos w=32u l=0.5u ng=8    $ same as XMpc_in

.ends bias
