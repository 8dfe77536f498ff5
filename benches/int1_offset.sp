First integrator offset, held in reset

.include spice/ota.sp
.include spice/int1.sp

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Iib vdd ib 10u
Vrst rst 0 {vdd}

* inputs at vcm through 100 Ohm
Rsp vcm inp 100
Rsn vcm inn 100

* choppers held straight
Xint inp inn sump sumn y1p y1n vcm ib rst vdd 0 0 vdd vdd 0 int1

* main DAC at mid-scale
XRdacp sump vcm 0 rppd w=2u l=94.9u b=3 $ 50 kOhm, twelve 600 kOhm taps in parallel
XRdacn sumn vcm 0 rppd w=2u l=94.9u b=3 $ as XRdacp

* second integrator input
XR2p1 y1p r2p1 0 rppd w=1u l=100.09u b=1 $ 207.3 kOhm in four segments, as in int2
XR2p2 r2p1 r2p2 0 rppd w=1u l=100.09u b=1 $ as XR2p1
XR2p3 r2p2 r2p3 0 rppd w=1u l=100.09u b=1 $ as XR2p1
XR2p4 r2p3 vcm 0 rppd w=1u l=100.09u b=1 $ as XR2p1
XR2n1 y1n r2n1 0 rppd w=1u l=100.09u b=1 $ as XR2p1
XR2n2 r2n1 r2n2 0 rppd w=1u l=100.09u b=1 $ as XR2p1
XR2n3 r2n2 r2n3 0 rppd w=1u l=100.09u b=1 $ as XR2p1
XR2n4 r2n3 vcm 0 rppd w=1u l=100.09u b=1 $ as XR2p1
XCffp y1p vcm cap_cmim w=11.38u l=11.38u $ 0.196 pF
XCffn y1n vcm cap_cmim w=11.38u l=11.38u $ as XCffp

.option method=gear reltol=1e-4

.control
set num_threads=1
tran 2n 3u
let y1_diff = v(y1p)-v(y1n)
let y1_cm = (v(y1p)+v(y1n))/2
let offset_v = 1e9
let cm_v = -1
meas tran offset_v avg y1_diff from=2.5u to=3u
meas tran cm_v avg y1_cm from=2.5u to=3u
if cm_v < 0.4 or cm_v > 0.8 or offset_v > 1e8
  echo "error: no valid operating point (output common mode $&cm_v V)"
else
  let offset_mv = abs(offset_v)*1e3
  let offset_signed_mv = offset_v*1e3
  echo "offset_mv = $&offset_mv"
  echo "offset_signed_mv = $&offset_signed_mv"
end
.endc

.end
