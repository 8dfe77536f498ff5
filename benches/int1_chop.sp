First integrator chopped: residual input offset, chop-edge charge and switch timing

.include spice/ota.sp
.include spice/int1.sp
.include spice/chop_driver.sp

.param tclk=162.7604n
.param tchop={24*tclk}

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Iib vdd ib 10u
Vrst rst 0 0

* inputs at vcm through 100 Ohm
Rsp vcm inp 100
Rsn vcm inn 100

Xint inp inn sump sumn y1p y1n vcm ib rst chs chsb chx chxb vdd 0 int1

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

* A pure integrator has no DC operating point, and in the modulator the DAC
* holds it. Here Rf = 2 Rin across each C1 holds y1 at 2 (vin + offset), so
* the residual offset reads as a DC level, while the summing nodes still see
* Rin and Rdac as in the modulator. Rf is two Rin units, so the ratio is
* exact, and Rf C1 = 0.65 us settles well within two chop periods.
* Rf is fed with the differential y1 alone, around vcm, so the summing nodes
* carry no common-mode current and sit at vcm as in the modulator; y1 itself
* sits up to 35 mV below vcm at fast_hot.
Efbp fbp vcm y1p y1n 0.5
Efbn fbn vcm y1n y1p 0.5
XRfp1 fbn rfp 0 rppd w=2u l=94.9u b=3 $ one Rin unit
XRfp2 rfp sump 0 rppd w=2u l=94.9u b=3 $ as XRfp1
XRfn1 fbp rfn 0 rppd w=2u l=94.9u b=3 $ as XRfp1
XRfn2 rfn sumn 0 rppd w=2u l=94.9u b=3 $ as XRfp1

* Chop state as the digital block gives it: toggles every 12 clocks, about
* 0.25 ns after a rising clock edge, through a kit buffer. Chop edge k follows
* the clock edge at (12 k - 10) tclk.
Vchop chop_src 0 pulse(0 {vdd} {2*tclk + 50p} 100p 100p {12*tclk - 100p} {tchop})
Xchopbuf chop chop_src vdd 0 sg13g2_buf_1
Xdrv chop chs chsb chx chxb vdd 0 chop_driver

* phase wires from the digital edge to OTA1, as in the top level
Cchs chs 0 30f
Cchsb chsb 0 30f
Cchx chx 0 30f
Cchxb chxb 0 30f

.save v(y1p) v(y1n) v(chs) v(chsb) v(chx) v(chxb) v(vdd)

* The operating point converges in a third of the iterations from the
* straight state of the chop driver.
.nodeset v(chop)=0 v(xdrv.c1)=0 v(xdrv.c2)=0 v(xdrv.c3)=0 v(xdrv.c4)=0 v(xdrv.c5)=0 v(xdrv.c6)=0 v(xdrv.c7)=0 v(xdrv.c8)=0 v(xdrv.c9)=0 v(xdrv.c10)=0 v(xdrv.c11)=0 v(xdrv.c12)=0 v(xdrv.c13)=0 v(xdrv.c14)=0 v(xdrv.c15)=0 v(xdrv.late)=0 v(xdrv.late_n)={vdd}
.nodeset v(xdrv.straight)={vdd} v(xdrv.crossed)=0 v(xdrv.straight_on)={vdd} v(xdrv.crossed_on)=0 v(chs)={vdd} v(chsb)=0 v(chx)=0 v(chxb)={vdd}

.option method=gear reltol=1e-4

.control
set num_threads=1
set failed = 0
let tclk = 162.7604e-9
let c1 = 6.5e-12
let rf_over_rin = 2

* chopping from 2 tclk, 35 tclk (nine Rf C1) to settle, then one chop period
tran 0.5n 10.35u 0 8n
let y1d = v(y1p) - v(y1n)
let half = 0.5*v(vdd)[0]

* residual offset over one whole chop period
let y1_mean = 1e3
let window_start = 37*tclk
let window_end = 61*tclk
meas tran y1_mean avg y1d from=$&window_start to=$&window_end
if abs(y1_mean) > 100
  echo "error: the y1 average was not measured"
  set failed = 1
end
let offset_v = y1_mean/rf_over_rin
let residual_offset_uv = abs(offset_v)*1e6
let residual_offset_signed_uv = offset_v*1e6

* Switch gate edges, from the clock edge of chop edge k. Odd edges turn
* straight to crossed, even edges back.
let edges = 6
let first_ns = 1e3
let last_ns = -1e3
let gap_ns = 1e3
let rise_sum = 0
let rise_count = 0
let fall_sum = 0
let fall_count = 0
let k = 1
while k <= edges
  let t_chs = -1
  let t_chsb = -1
  let t_chx = -1
  let t_chxb = -1
  meas tran t_chs when v(chs)=half cross=$&k
  meas tran t_chsb when v(chsb)=half cross=$&k
  meas tran t_chx when v(chx)=half cross=$&k
  meas tran t_chxb when v(chxb)=half cross=$&k
  if t_chs < 0 or t_chsb < 0 or t_chx < 0 or t_chxb < 0
    echo "error: chop edge $&k did not move every switch gate"
    set failed = 1
    break
  end
  let t_clk = (12*k - 10)*tclk
  let times = vector(4)
  let times[0] = t_chs - t_clk
  let times[1] = t_chsb - t_clk
  let times[2] = t_chx - t_clk
  let times[3] = t_chxb - t_clk
  if vecmin(times)*1e9 < first_ns
    let first_ns = vecmin(times)*1e9
  end
  if vecmax(times)*1e9 > last_ns
    let last_ns = vecmax(times)*1e9
  end
  let straight_last = max(t_chs, t_chsb)
  let straight_first = min(t_chs, t_chsb)
  let crossed_last = max(t_chx, t_chxb)
  let crossed_first = min(t_chx, t_chxb)
  if k % 2 = 1
    let gap = crossed_first - straight_last
  else
    let gap = straight_first - crossed_last
  end
  if gap*1e9 < gap_ns
    let gap_ns = gap*1e9
  end

  * Step of y1 at the edge: each side extrapolated to the edge by a parabola
  * through three points, because Rf C1 bends the ramps between edges.
  if k >= 3
    let te = t_chs
    let yb1 = 1e3
    let yb2 = 1e3
    let yb3 = 1e3
    let ya1 = 1e3
    let ya2 = 1e3
    let ya3 = 1e3
    let at_b1 = te - 60e-9
    let at_b2 = te - 40e-9
    let at_b3 = te - 20e-9
    let at_a1 = te + 100e-9
    let at_a2 = te + 150e-9
    let at_a3 = te + 200e-9
    meas tran yb1 find y1d at=$&at_b1
    meas tran yb2 find y1d at=$&at_b2
    meas tran yb3 find y1d at=$&at_b3
    meas tran ya1 find y1d at=$&at_a1
    meas tran ya2 find y1d at=$&at_a2
    meas tran ya3 find y1d at=$&at_a3
    if abs(yb1) > 100 or abs(yb2) > 100 or abs(yb3) > 100 or abs(ya1) > 100 or abs(ya2) > 100 or abs(ya3) > 100
      echo "error: y1 around chop edge $&k was not measured"
      set failed = 1
      break
    end
    let before = 3*yb3 - 3*yb2 + yb1
    let after = 6*ya1 - 8*ya2 + 3*ya3
    let charge_fc = (after - before)*c1*1e15
    if k % 2 = 1
      let rise_sum = rise_sum + charge_fc
      let rise_count = rise_count + 1
    else
      let fall_sum = fall_sum + charge_fc
      let fall_count = fall_count + 1
    end
  end
  let k = k + 1
end

if $failed = 0
  let edge_charge_rise_fc = rise_sum/rise_count
  let edge_charge_fall_fc = fall_sum/fall_count
  echo "residual_offset_uv = $&residual_offset_uv"
  echo "residual_offset_signed_uv = $&residual_offset_signed_uv"
  echo "edge_charge_rise_fc = $&edge_charge_rise_fc"
  echo "edge_charge_fall_fc = $&edge_charge_fall_fc"
  echo "chop_switch_first_ns = $&first_ns"
  echo "chop_switch_last_ns = $&last_ns"
  echo "chop_nonoverlap_ns = $&gap_ns"
end
rusage time
.endc

.end
