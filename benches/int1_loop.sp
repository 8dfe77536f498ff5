First integrator loop: OTA gain, phase margins with and without the choppers, output range

.include spice/ota.sp
.include spice/int1.sp

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Iib vdd ib 10u
Vrst rst 0 0

* differential input through 100 Ohm
Vin vin 0 dc 0 ac 0
Einp src_p vcm vin 0 0.5
Einn src_n vcm vin 0 -0.5
Rsp src_p inp 100
Rsn src_n inn 100

Xnet inp inn sump sumn yp yn rst 0 int1_net
Xload sump sumn yp yn vcm int1_load

* The OTA is built from its two cells, ota_core and ota_cmfb, so that the
* common-mode loop can be opened between them. The choppers are held straight.
Xcore sump sumn outp outn ib cmfb_load start vdd 0 0 vdd vdd 0 ota_core
Xcmfb outp outn vcm ib cmfb_drive start vdd 0 ota_cmfb

* loop probes, Tian's method
Vtp outp yp dc 0 ac 0
Vtn outn yn dc 0 ac 0
Itp 0 yp dc 0 ac 0
Itn 0 yn dc 0 ac 0
Vtc cmfb_drive cmfb_load dc 0 ac 0
Itc 0 cmfb_load dc 0 ac 0

* DC-only feedback across C1; the sweep source sets the differential output
Vsweep sweep 0 dc 0
Esweepp fbp yn sweep 0 0.5
Esweepn fbn yp sweep 0 -0.5
Lfbp sump fbp 1e12
Lfbn sumn fbn 1e12

* The same loop around the amplifier without its choppers, for their cost in
* phase margin. It shares the inputs and the sweep, has its own supply and
* bias current, and its CMFB stays closed.
Vddu vddu 0 {vdd}
Iibu vddu ibu 10u
Rsup src_p inpu 100
Rsun src_n innu 100
Xnetu inpu innu sumpu sumnu ypu ynu rst 0 int1_net
Xloadu sumpu sumnu ypu ynu vcm int1_load
Xcoreu sumpu sumnu outpu outnu ibu vcmfbu startu vddu 0 ota_core_bare
Xcmfbu outpu outnu vcm ibu vcmfbu startu vddu 0 ota_cmfb
Vtpu outpu ypu dc 0 ac 0
Vtnu outnu ynu dc 0 ac 0
Itpu 0 ypu dc 0 ac 0
Itnu 0 ynu dc 0 ac 0
Esweeppu fbpu ynu sweep 0 0.5
Esweepnu fbnu ypu sweep 0 -0.5
Lfbpu sumpu fbpu 1e12
Lfbnu sumnu fbnu 1e12

* main DAC at mid-scale, and the second integrator's input: R2 and Cff into a virtual ground
.subckt int1_load sump sumn yp yn vcm
XRdacp sump vcm 0 rppd w=2u l=94.9u b=3 $ 50 kOhm, twelve 600 kOhm taps in parallel
XRdacn sumn vcm 0 rppd w=2u l=94.9u b=3 $ as XRdacp
XR2p1 yp r2p1 0 rppd w=1u l=100.09u b=1 $ 207.3 kOhm in four segments, as in int2
XR2p2 r2p1 r2p2 0 rppd w=1u l=100.09u b=1 $ as XR2p1
XR2p3 r2p2 r2p3 0 rppd w=1u l=100.09u b=1 $ as XR2p1
XR2p4 r2p3 vcm 0 rppd w=1u l=100.09u b=1 $ as XR2p1
XR2n1 yn r2n1 0 rppd w=1u l=100.09u b=1 $ as XR2p1
XR2n2 r2n1 r2n2 0 rppd w=1u l=100.09u b=1 $ as XR2p1
XR2n3 r2n2 r2n3 0 rppd w=1u l=100.09u b=1 $ as XR2p1
XR2n4 r2n3 vcm 0 rppd w=1u l=100.09u b=1 $ as XR2p1
XCffp yp vcm cap_cmim w=11.38u l=11.38u $ 0.196 pF
XCffn yn vcm cap_cmim w=11.38u l=11.38u $ as XCffp
.ends int1_load

* ota_core with its choppers left out, devices as in the cell
.subckt ota_core_bare inp inn outp outn ib vcmfb start vdd vss

* bias input
XMb0 ib ib vss vss sg13_lv_nmos w=16u l=4u ng=4 $ 10 uA, 0.15 V Vdsat on the NMOS mirrors, 4u fingers on every copy that must track

* PMOS bias
XMbn vbp ib vss vss sg13_lv_nmos w=4u l=4u $ 2.8 uA into the PMOS diode
XMbp vbp vbp vdd vdd sg13_lv_pmos w=11.6u l=4u ng=2 $ reference for the loads, 5.8u fingers

* tail and input pair
XMt tail ib vss vss sg13_lv_nmos w=44u l=4u ng=11 $ 28 uA, 0.24 V across it at slow_cold
XM1 x1 inp tail vss sg13_lv_nmos w=28u l=1.5u ng=4 $ chopped, yet 42 um2 holds the unchopped in-band noise near 30 uVrms; more area loads the input chopper
XM2 x2 inn tail vss sg13_lv_nmos w=28u l=1.5u ng=4 $ as XM1

* cascodes and their bias
XM1c o1n vbc x1 vss sg13_lv_nmos w=10u l=1u $ weak inversion, lifts first-stage gain above the pair's own ro; narrow for a small drain capacitance
XM2c o1p vbc x2 vss sg13_lv_nmos w=10u l=1u $ as XM1c
XMd vbc vbc tail vss sg13_lv_nmos w=0.5u l=1.5u $ eight times the cascode current density, leaves 0.10 to 0.13 V on the pair
XMdp vbc vbp vdd vdd sg13_lv_pmos w=5.8u l=4u $ 1.4 uA through XMd

* loads
XM3f o1n vbp vdd vdd sg13_lv_pmos w=46.4u l=4u ng=8 $ 11.2 uA, the whole load; narrow for the output chopper's node, long for gain and 1/f noise
XM4f o1p vbp vdd vdd sg13_lv_pmos w=46.4u l=4u ng=8 $ as XM3f

* Common-mode control. The CMFB steers current into the tail rather than into
* the loads, so the noise of its devices reaches both sides alike and cancels.
* Keep its share near 4 uA: XMt and XMtc also turn a tail voltage step into a
* common-mode current, and with C1 back to the inputs that path rings at cold.
XMtc tail vcmfb vdd vdd sg13_lv_pmos w=7.5u l=2u $ 2.3 to 5.6 uA over the corners, copy of XMc3

* Start-up clamps, inside the output chopper. Their leakage at fast_hot is
* tens of nA and mismatched, and on the second stage's side it read as up to
* 130 uV of chopped offset; here the chopper turns it over with the rest.
XMk1 o1n start vss vss sg13_lv_nmos w=0.5u l=2u $ off in operation, L=2u holds leakage to 15 nA at fast_hot
XMk2 o1p start vss vss sg13_lv_nmos w=0.5u l=2u $ as XMk1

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
.ends ota_core_bare

* Two loops in one deck lose the operating point at ff, 1.08 V, 125 C unless
* the solver starts from the summing nodes and outputs at vcm.
.nodeset v(yp)=0.6 v(yn)=0.6 v(sump)=0.6 v(sumn)=0.6 v(ypu)=0.6 v(ynu)=0.6 v(sumpu)=0.6 v(sumnu)=0.6

.option method=gear reltol=1e-4

.control
set num_threads=1
set failed = 0

* Operating point and supply current. The feedback inductors are made small
* for the transient only, because at 1e12 H the solver fails at the first step,
* and with the choppers in place it fails at 1 H too at some corners.
alter Lfbp 1m
alter Lfbn 1m
alter Lfbpu 1m
alter Lfbnu 1m
tran 1n 2u
alter Lfbp 1e12
alter Lfbn 1e12
alter Lfbpu 1e12
alter Lfbnu 1e12
meas tran supply_a avg i(vdd) from=1u to=2u
let outp_dc = -1
let outn_dc = -1
let supply_ua = -1
if length(time) > 10
  let outp_dc = v(outp)[length(time)-1]
  let outn_dc = v(outn)[length(time)-1]
  let supply_ua = -supply_a*1e6
end
if outp_dc < 0.4 or outp_dc > 0.8 or outn_dc < 0.4 or outn_dc > 0.8 or supply_ua < 0
  echo "error: no valid operating point (outputs at $&outp_dc and $&outn_dc V)"
  set failed = 1
end
set supply_ua = $&supply_ua

* open-loop gain with the integrator loads
alter Vin acmag=1
ac dec 10 1 10
let dc_gain_db = -1000
let gain = (v(outp)-v(outn))/(v(sump)-v(sumn))
let dc_gain_db = db(gain[0])
if dc_gain_db < -999
  echo "error: open-loop gain not measured"
  set failed = 1
end
set dc_gain_db = $&dc_gain_db
alter Vin acmag=0

* differential loop, voltage then current injection
alter Vtp acmag=1
alter Vtn acmag=1
alter Vtn acphase=180
ac dec 50 1k 1g
alter Vtp acmag=0
alter Vtn acmag=0
alter Itp acmag=1
alter Itn acmag=1
alter Itn acphase=180
ac dec 50 1k 1g
alter Itp acmag=0
alter Itn acmag=0
let v1 = (ac2.v(yp)-ac2.v(yn))/2
let i1 = (ac2.i(vtp)-ac2.i(vtn))/2
let v2 = (ac3.v(yp)-ac3.v(yn))/2
let i2 = (ac3.i(vtp)-ac3.i(vtn))/2
let tv = -(1+v1)/v1
let ti = -i2/(1+i2)
let loop_diff = (tv*ti-1)/(tv+ti+2)
let loop_diff_mag = mag(loop_diff)
let loop_diff_phase = 180/pi*cph(loop_diff)
let ugb_hz = -1
let phase_diff = -1000
meas ac ugb_hz when loop_diff_mag=1 fall=last
meas ac phase_diff find loop_diff_phase when loop_diff_mag=1 fall=last
if ugb_hz < 0 or phase_diff < -999
  echo "error: no unity crossing of the differential loop gain"
  set failed = 1
end
let pm_diff_deg = 180 + phase_diff

* The phase is unwrapped from 1 kHz up. Wherever the loop gain is above one it
* must stay within 180 degrees, or the crossing's margin means nothing.
let above_one = loop_diff_mag >= 1
if vecmin(loop_diff_phase*above_one) <= -180 or vecmax(loop_diff_phase*above_one) >= 180
  echo "error: differential loop phase passes 180 degrees where its gain is above one"
  set failed = 1
end
let ugb_mhz = ugb_hz/1e6
set pm_diff_deg = $&pm_diff_deg
set ugb_mhz = $&ugb_mhz

* common-mode loop, opened inside the CMFB path
alter Vtc acmag=1
ac dec 50 1k 1g
alter Vtc acmag=0
alter Itc acmag=1
ac dec 50 1k 1g
alter Itc acmag=0
let v1 = ac4.v(cmfb_load)
let i1 = ac4.i(vtc)
let v2 = ac5.v(cmfb_load)
let i2 = ac5.i(vtc)
let tv = -(1+v1)/v1
let ti = -i2/(1+i2)
let loop_cm = (tv*ti-1)/(tv+ti+2)
let loop_cm_mag = mag(loop_cm)
let loop_cm_phase = 180/pi*cph(loop_cm)
let ugb_cm_hz = -1
let phase_cm = -1000
meas ac ugb_cm_hz when loop_cm_mag=1 fall=last
meas ac phase_cm find loop_cm_phase when loop_cm_mag=1 fall=last
if ugb_cm_hz < 0 or phase_cm < -999
  echo "error: no unity crossing of the common-mode loop gain"
  set failed = 1
end
let pm_cm_deg = 180 + phase_cm
let above_one = loop_cm_mag >= 1
if vecmin(loop_cm_phase*above_one) <= -180 or vecmax(loop_cm_phase*above_one) >= 180
  echo "error: common-mode loop phase passes 180 degrees where its gain is above one"
  set failed = 1
end
let ugb_cm_mhz = ugb_cm_hz/1e6
set pm_cm_deg = $&pm_cm_deg
set ugb_cm_mhz = $&ugb_cm_mhz

* differential loop without the choppers, as above
alter Vtpu acmag=1
alter Vtnu acmag=1
alter Vtnu acphase=180
ac dec 50 1k 1g
alter Vtpu acmag=0
alter Vtnu acmag=0
alter Itpu acmag=1
alter Itnu acmag=1
alter Itnu acphase=180
ac dec 50 1k 1g
alter Itpu acmag=0
alter Itnu acmag=0
let v1 = (ac6.v(ypu)-ac6.v(ynu))/2
let i1 = (ac6.i(vtpu)-ac6.i(vtnu))/2
let v2 = (ac7.v(ypu)-ac7.v(ynu))/2
let i2 = (ac7.i(vtpu)-ac7.i(vtnu))/2
let tv = -(1+v1)/v1
let ti = -i2/(1+i2)
let loop_bare = (tv*ti-1)/(tv+ti+2)
let loop_bare_mag = mag(loop_bare)
let loop_bare_phase = 180/pi*cph(loop_bare)
let phase_bare = -1000
meas ac phase_bare find loop_bare_phase when loop_bare_mag=1 fall=last
if phase_bare < -999
  echo "error: no unity crossing of the differential loop gain without choppers"
  set failed = 1
end
let above_one = loop_bare_mag >= 1
if vecmin(loop_bare_phase*above_one) <= -180 or vecmax(loop_bare_phase*above_one) >= 180
  echo "error: differential loop phase without choppers passes 180 degrees where its gain is above one"
  set failed = 1
end
let pm_diff_unchopped_deg = 180 + phase_bare
let chopper_pm_cost_deg = pm_diff_unchopped_deg - $pm_diff_deg
set pm_diff_unchopped_deg = $&pm_diff_unchopped_deg
set chopper_pm_cost_deg = $&chopper_pm_cost_deg

* Output range: the differential output over which the incremental gain
* d(vout)/d(vin) at the OTA pins stays within 3 dB of its peak.
dc Vsweep -1.4 1.4 5m
let vout = v(outp)-v(outn)
let vin_ota = v(sump)-v(sumn)
let incremental = abs(deriv(vout)/deriv(vin_ota))
let peak = vecmax(incremental)
let floor_gain = peak/sqrt(2)
let points = length(vout)
let index_peak = 0
let k = 0
while k < points
  if incremental[k] >= peak
    let index_peak = k
  end
  let k = k + 1
end
let upper = -1
let k = index_peak
while k < points
  if incremental[k] < floor_gain
    let upper = vout[k-1]
    break
  end
  let k = k + 1
end
let lower = 1
let k = index_peak
while k >= 0
  if incremental[k] < floor_gain
    let lower = vout[k+1]
    break
  end
  let k = k - 1
end
if upper < 0 or lower > 0
  echo "error: output range edges not found inside the sweep"
  set failed = 1
end
let out_range_v = upper
if -lower < upper
  let out_range_v = -lower
end
set out_range_v = $&out_range_v

* Swing: the differential output at which the incremental gain has fallen
* 40 dB below its peak. The OTA still integrates well past the 3 dB range,
* so the model clips its integrators at the swing instead.
let floor_swing = peak/100
let swing_upper = -1
let k = index_peak
while k < points
  if incremental[k] < floor_swing
    let swing_upper = vout[k-1]
    break
  end
  let k = k + 1
end
let swing_lower = 1
let k = index_peak
while k >= 0
  if incremental[k] < floor_swing
    let swing_lower = vout[k+1]
    break
  end
  let k = k - 1
end
if swing_upper < 0 or swing_lower > 0
  echo "error: output swing edges not found inside the sweep"
  set failed = 1
end
let out_swing_v = swing_upper
if -swing_lower < swing_upper
  let out_swing_v = -swing_lower
end
set out_swing_v = $&out_swing_v

if $failed = 0
  echo "dc_gain_db = $dc_gain_db"
  echo "pm_diff_deg = $pm_diff_deg"
  echo "pm_cm_deg = $pm_cm_deg"
  echo "pm_diff_unchopped_deg = $pm_diff_unchopped_deg"
  echo "chopper_pm_cost_deg = $chopper_pm_cost_deg"
  echo "ugb_mhz = $ugb_mhz"
  echo "ugb_cm_mhz = $ugb_cm_mhz"
  echo "out_range_v = $out_range_v"
  echo "out_swing_v = $out_swing_v"
  echo "supply_ua = $supply_ua"
end
.endc

.end
