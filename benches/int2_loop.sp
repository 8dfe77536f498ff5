Second integrator loop: OTA gain, differential and common-mode phase margin, output range

.include spice/ota2.sp
.include spice/int2.sp

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Iib vdd ib 10u
Vrst rst 0 0

* first-integrator outputs through 100 Ohm, carrying the differential test input
Vin vin 0 dc 0 ac 0
Ey1p src_p vcm vin 0 0.5
Ey1n src_n vcm vin 0 -0.5
Rsp src_p y1p 100
Rsn src_n y1n 100

* modulator inputs at vcm through 100 Ohm
Rmp vcm inp 100
Rmn vcm inn 100

Xnet y1p y1n inp inn sump sumn yp yn rst 0 int2_net

* compensating DAC at mid-scale, taps in parallel and Cd
XRdacp sump vcm 0 rppd w=1u l=71.24u b=1 $ 37 kOhm, eleven weighted taps in parallel
XRdacn sumn vcm 0 rppd w=1u l=71.24u b=1 $ as XRdacp
XCdp sump vcm cap_cmim w=18.15u l=18.15u $ Cd, 0.497 pF
XCdn sumn vcm cap_cmim w=18.15u l=18.15u $ as XCdp

* comparator inputs
Ccmpp yp 0 30f
Ccmpn yn 0 30f

* The OTA is built from its two cells, ota2_core and ota2_cmfb, so that the
* common-mode loop can be opened between the error amplifier and the loads.
Xcore sump sumn outp outn ib cmfb_load start vdd 0 ota2_core
Xcmfb outp outn vcm ib cmfb_drive start vdd 0 ota2_cmfb

* loop probes, Tian's method
Vtp outp yp dc 0 ac 0
Vtn outn yn dc 0 ac 0
Itp 0 yp dc 0 ac 0
Itn 0 yn dc 0 ac 0
Vtc cmfb_drive cmfb_load dc 0 ac 0
Itc 0 cmfb_load dc 0 ac 0

* DC-only feedback across C2; the sweep source sets the differential output
Vsweep sweep 0 dc 0
Esweepp fbp yn sweep 0 0.5
Esweepn fbn yp sweep 0 -0.5
Lfbp sump fbp 1e12
Lfbn sumn fbn 1e12

.option method=gear reltol=1e-4

.control
set num_threads=1
set failed = 0

* Operating point and supply current. The feedback inductors are made small
* for the transient only, because at 1e12 H the solver fails at the first step.
alter Lfbp 1
alter Lfbn 1
tran 1n 2u
alter Lfbp 1e12
alter Lfbn 1e12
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
  echo "ugb_mhz = $ugb_mhz"
  echo "ugb_cm_mhz = $ugb_cm_mhz"
  echo "out_range_v = $out_range_v"
  echo "out_swing_v = $out_swing_v"
  echo "supply_ua = $supply_ua"
end
.endc

.end
