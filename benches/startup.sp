Integrator start-up with reset closed, from both outputs forced low and forced high

.include spice/ota.sp
.include spice/ota2.sp
.include spice/int1.sp
.include spice/int2.sp

* forced output level of both integrators as a share of vdd, 0 or 1
.param start_share=0
.param tclk=162.7604n

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ibias vdd ibias 10u
* 200 fF of wiring on the reference current's pin. With the diode stack's own
* capacitance alone, the run from both outputs high at ss, 1.08 V, -40 C stopped
* at 4.9 us on a timestep too small at ibias.
Cib ibias 0 200f
Xbias ibias ib1 ib2 vdd 0 bias

* modulator inputs at vcm through 100 Ohm
Rsp vcm inp 100
Rsn vcm inn 100

* reset held, as the top level drives it
Vrstn rst_n 0 0
Xrst rst rst_n vdd 0 sg13g2_inv_1

Xint1 inp inn s1p s1n y1p y1n vcm ib1 rst vdd 0 0 vdd vdd 0 int1
Xint2 y1p y1n inp inn s2p s2n y2p y2n vcm ib2 rst vdd 0 int2

* main DAC at the reset word 0101..., half its taps on each rail
XRdac1p s1p vcm 0 rppd w=2u l=94.9u b=3 $ 50 kOhm, twelve 600 kOhm taps in parallel
XRdac1n s1n vcm 0 rppd w=2u l=94.9u b=3 $ as XRdac1p

* compensating DAC at the reset word, taps in parallel and Cd
XRdac2p s2p vcm 0 rppd w=1u l=71.24u b=1 $ 37 kOhm, eleven weighted taps in parallel
XRdac2n s2n vcm 0 rppd w=1u l=71.24u b=1 $ as XRdac2p
XCdp s2p vcm cap_cmim w=18.15u l=18.15u $ Cd, 0.497 pF
XCdn s2n vcm cap_cmim w=18.15u l=18.15u $ as XCdp

* comparator on y2, clocked as in the modulator
Vclk clk_src 0 pulse(0 {vdd} {tclk} 100p 100p {tclk/2 - 100p} {tclk})
Xclkbuf clk clk_src vdd 0 sg13g2_buf_4
Xcmp y2p y2n clk d dn vdd 0 comparator
Cd d 0 10f
Cdn dn 0 10f

* Both outputs of both OTAs are held at 0 V or vdd for the operating point and
* released at t = 0; without uic, so that bias and supplies start settled.
.ic v(y1p)={start_share*vdd} v(y1n)={start_share*vdd} v(y2p)={start_share*vdd} v(y2n)={start_share*vdd}

.save v(y1p) v(y1n) v(y2p) v(y2n) v(vcm)

* A 1 TOhm shunt on every node carries the solver past a step at ibias that
* otherwise stops the typical run from both outputs high.
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1

* An output pair has recovered from the last time either output leaves vcm by
* more than 50 mV. A pair still outside at the end prints no time, and then
* recover_ns, the worst of the four, is not printed either. The run is 6 us,
* past the 5 us that the row allows, so a slow start fails either way.
let recovered = 0
let worst_ns = 0
let run = 0
while run < 2
  if run = 1
    alterparam start_share = 1
    reset
  end
  tran 1n 6u 0 5n
  let last = length(time) - 1
  let pair = 1
  while pair < 3
    if pair = 1
      let ep = abs(v(y1p) - v(vcm))
      let en = abs(v(y1n) - v(vcm))
    else
      let ep = abs(v(y2p) - v(vcm))
      let en = abs(v(y2n) - v(vcm))
    end
    let dev = (ep + en + abs(ep - en))/2
    let start_v = dev[0]
    let final_v = dev[last]
    let cross_s = -1
    meas tran cross_s when dev=0.05 cross=LAST
    if final_v < 0.05 and start_v > 0.05 and cross_s > 0
      let ns = cross_s*1e9
      if pair = 1 and run = 0
        echo "int1_low_recover_ns = $&ns"
      end
      if pair = 2 and run = 0
        echo "int2_low_recover_ns = $&ns"
      end
      if pair = 1 and run = 1
        echo "int1_high_recover_ns = $&ns"
      end
      if pair = 2 and run = 1
        echo "int2_high_recover_ns = $&ns"
      end
      let const.recovered = const.recovered + 1
      if ns > const.worst_ns
        let const.worst_ns = ns
      end
    else
      echo "error: integrator $&pair, start $&run (0 low, 1 high), has not recovered, $&final_v V from vcm at the end"
    end
    let pair = pair + 1
  end
  let run = run + 1
end

let recovered = const.recovered
let worst_ns = const.worst_ns
if recovered = 4
  echo "recover_ns = $&worst_ns"
end
rusage time
.endc
.end
