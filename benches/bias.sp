Cascode bias mirror, output currents and compliance

.include spice/bias.sp

* nominal load, the receiving OTA's input diode on each output
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias ib1 ib2 vdd 0 bias
Vsense1 ib1 load1 0
Vsense2 ib2 load2 0
XMload1 load1 load1 0 0 sg13_lv_nmos w=16u l=4u ng=4
XMload2 load2 load2 0 0 sg13_lv_nmos w=16u l=4u ng=4

* compliance copy, both outputs ramped from 0.3 V to vdd - 0.35 V
* The ramp takes 1 ms, so displacement currents in the output nodes are negligible.
Vdd_sweep vdd_sweep 0 {vdd}
Ibias_sweep vdd_sweep ibias_sweep 10u
Xsweep ibias_sweep out1 out2 vdd_sweep 0 bias
Vout1 out1 0 PWL(0 0.3 20u 0.3 1.02m {vdd-0.35})
Vout2 out2 0 PWL(0 0.3 20u 0.3 1.02m {vdd-0.35})

.tran 0.1u 1.02m 0 1u

.control
set num_threads=1

* Saturation margin, vds - vdsat from the PSP operating point, of every mirror
* device that is not diode-connected. The sentinels are negative, so a device
* that cannot be read leaves the figure unprinted.
op
let vds = vector(7)*0 - 1
let vdsat = vector(7)*0 - 1
let vds[0] = abs(@n.xbias.xmn_1.nsg13_lv_nmos[vds])
let vdsat[0] = abs(@n.xbias.xmn_1.nsg13_lv_nmos[vdss])
let vds[1] = abs(@n.xbias.xmnc_1.nsg13_lv_nmos[vds])
let vdsat[1] = abs(@n.xbias.xmnc_1.nsg13_lv_nmos[vdss])
let vds[2] = abs(@n.xbias.xmn_2.nsg13_lv_nmos[vds])
let vdsat[2] = abs(@n.xbias.xmn_2.nsg13_lv_nmos[vdss])
let vds[3] = abs(@n.xbias.xmp_1.nsg13_lv_pmos[vds])
let vdsat[3] = abs(@n.xbias.xmp_1.nsg13_lv_pmos[vdss])
let vds[4] = abs(@n.xbias.xmpc_1.nsg13_lv_pmos[vds])
let vdsat[4] = abs(@n.xbias.xmpc_1.nsg13_lv_pmos[vdss])
let vds[5] = abs(@n.xbias.xmp_2.nsg13_lv_pmos[vds])
let vdsat[5] = abs(@n.xbias.xmp_2.nsg13_lv_pmos[vdss])
let vds[6] = abs(@n.xbias.xmpc_2.nsg13_lv_pmos[vds])
let vdsat[6] = abs(@n.xbias.xmpc_2.nsg13_lv_pmos[vdss])
let read_failed = 0
if vecmin(vds) <= 0 or vecmin(vdsat) <= 0
  let read_failed = 1
end
let margin_mv = vecmin(vds - vdsat)*1e3
set read_failed = $&read_failed
set margin_mv = $&margin_mv

run
let ib1_avg = -1
let ib2_avg = -1
let supply_avg = 1
meas tran ib1_avg avg i(vsense1) from=15u to=20u
meas tran ib2_avg avg i(vsense2) from=15u to=20u
meas tran supply_avg avg i(vdd) from=15u to=20u
let out1_min = -1
let out1_max = -1
let out2_min = -1
let out2_max = -1
let out1_avg = -1
let out2_avg = -1
meas tran out1_min min i(vout1) from=20u to=1.02m
meas tran out1_max max i(vout1) from=20u to=1.02m
meas tran out1_avg avg i(vout1) from=20u to=1.02m
meas tran out2_min min i(vout2) from=20u to=1.02m
meas tran out2_max max i(vout2) from=20u to=1.02m
meas tran out2_avg avg i(vout2) from=20u to=1.02m
* an empty window gives 0 rather than a failure, so zero counts as missing too
if ib1_avg <= 0 or ib2_avg <= 0 or supply_avg >= 0 or out1_min <= 0 or out1_max <= 0 or out1_avg <= 0 or out2_min <= 0 or out2_max <= 0 or out2_avg <= 0
  echo "error: a measurement did not run"
else
  let ib1_ua = ib1_avg*1e6
  let ib2_ua = ib2_avg*1e6
  let spread1 = 100*(out1_max - out1_min)/out1_avg
  let spread2 = 100*(out2_max - out2_min)/out2_avg
  let ib_spread_pct = max(spread1, spread2)
  let idd_ua = (-supply_avg - 10e-6 - ib1_avg - ib2_avg)*1e6
  echo "ib1_ua = $&ib1_ua"
  echo "ib2_ua = $&ib2_ua"
  echo "ib_spread_pct = $&ib_spread_pct"
  echo "idd_ua = $&idd_ua"
end
if $read_failed = 0
  echo "cascode_margin_mv = $margin_mv"
else
  echo "error: a saturation margin was not read"
end
.endc

.end
