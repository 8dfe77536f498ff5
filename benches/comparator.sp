StrongARM comparator, decisions at 1 mV overdrive

.include spice/comparator.sp
.include sg13g2_stdcell.spice

.param period=162.76n overdrive=1m
.param t_first={period/2}

Vdd vdd 0 {vdd}

* clock through a kit buffer for real edges
Vclk clk_ideal 0 PULSE(0 {vdd} {t_first} 100p 100p {period/2-100p} {period})
Xclk clk clk_ideal vdd 0 sg13g2_buf_2

* inputs change at the falling clock edge, so the rising edges see -, +, -, +, -, +
Vinp src_p 0 PULSE({vcm-overdrive/2} {vcm+overdrive/2} {t_first+period/2} 100p 100p {period-100p} {2*period})
Vinn src_n 0 PULSE({vcm+overdrive/2} {vcm-overdrive/2} {t_first+period/2} 100p 100p {period-100p} {2*period})
Rinp src_p inp 100
Rinn src_n inn 100

Xdut inp inn clk d dn vdd 0 comparator
Cd d 0 10f
Cdn dn 0 10f

.option method=gear reltol=1e-4
.tran 10p {t_first+5.5*period} 0 20p

.control
set num_threads=1
run
let supply = v(vdd)[0]
let half = supply/2
let period = 162.76e-9
let t_first = period/2
let worst = 0
let wrong = 0
let missing = 0
let k = 0
while k < 6
  let t_edge = t_first + k*period
  let t_look = t_edge + 40e-9
  let sign = 2*(k % 2) - 1
  let level_d = -1
  let level_dn = -1
  meas tran level_d find v(d) at=$&t_look
  meas tran level_dn find v(dn) at=$&t_look
  if level_d < 0 or level_dn < 0
    let missing = missing + 1
  end
  if sign > 0
    if level_d < 0.9*supply or level_dn > 0.1*supply
      let wrong = wrong + 1
    end
  else
    if level_d > 0.1*supply or level_dn < 0.9*supply
      let wrong = wrong + 1
    end
  end
  if k > 0
    let t_from = t_edge - 1e-9
    let delay_d = -1
    let delay_dn = -1
    if sign > 0
      meas tran delay_d trig v(clk) val=$&half rise=1 td=$&t_from targ v(d) val=$&half rise=1 td=$&t_from
      meas tran delay_dn trig v(clk) val=$&half rise=1 td=$&t_from targ v(dn) val=$&half fall=1 td=$&t_from
    else
      meas tran delay_d trig v(clk) val=$&half rise=1 td=$&t_from targ v(d) val=$&half fall=1 td=$&t_from
      meas tran delay_dn trig v(clk) val=$&half rise=1 td=$&t_from targ v(dn) val=$&half rise=1 td=$&t_from
    end
    if delay_d < 0 or delay_dn < 0
      let missing = missing + 1
    end
    let worst = max(worst, max(delay_d, delay_dn))
  end
  let k = k + 1
end
if missing > 0
  echo "error: $&missing measurements did not run"
else
  let delay_ns = worst*1e9
  echo "delay_ns = $&delay_ns"
  if wrong > 0
    echo "decision_ok = 0"
  else
    echo "decision_ok = 1"
  end
end
.endc

.end
