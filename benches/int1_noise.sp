First integrator input-referred noise, 1 Hz to 24 kHz

.include spice/ota.sp
.include spice/int1.sp

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Iib vdd ib 10u
Vrst rst 0 0

* differential input through 100 Ohm
Vin vin 0 dc 0 ac 1
Einp src_p vcm vin 0 0.5
Einn src_n vcm vin 0 -0.5
Rsp src_p inp 100
Rsn src_n inn 100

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

* DC-only feedback across C1
Lfbp sump y1n 1e12
Lfbn sumn y1p 1e12

* An input resistor on its own, and an ideal resistor that is set to the same
* value, to compare the rppd noise with 4kTR.
Itest 0 rtest dc 1u ac 0
XRtest rtest 0 0 rppd w=2u l=94.9u b=3 $ same as XRin1
Iref 0 rref dc 0 ac 0
Rref rref 0 50k

.control
set num_threads=1
set failed = 0

op
let y1p_dc = v(y1p)
let y1n_dc = v(y1n)
let rtest_ohm = v(rtest)/1u
if y1p_dc < 0.4 or y1p_dc > 0.8 or y1n_dc < 0.4 or y1n_dc > 0.8
  echo "error: no valid operating point (outputs at $&y1p_dc and $&y1n_dc V)"
  set failed = 1
end
set rtest_ohm = $&rtest_ohm

noise v(y1p,y1n) Vin dec 20 1 24k
let noise_v2 = -1
let noise_v2 = inoise_total^2
if noise_v2 < 0
  echo "error: noise integration did not run"
  set failed = 1
end
let noise_uvrms = inoise_total*1e6
set noise_uvrms = $&noise_uvrms

* Density for the post, which fits white plus 1/f and gives the white part
* alone as the chopped estimate. It is an estimate: chopping also folds the
* noise near multiples of fch into the band, which .noise cannot show.
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.dat inoise_spectrum
setplot noise2

* resistor check at 10 kHz, with no DC current through the rppd
alter Itest dc=0
alter Rref resistance=$rtest_ohm
noise v(rtest) Itest dec 10 1k 100k
noise v(rref) Iref dec 10 1k 100k
let ratio = noise3.onoise_spectrum[10]/noise5.onoise_spectrum[10]
set resistor_noise_ok = 0
if ratio > 0.95 and ratio < 1.05
  set resistor_noise_ok = 1
end

if $failed = 0
  echo "noise_uvrms = $noise_uvrms"
  echo "resistor_noise_ok = $resistor_noise_ok"
end
.endc

.end
