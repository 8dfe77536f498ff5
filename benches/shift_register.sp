FIR DAC shift register: reset word, twelve-stage shift and clock-to-output

.include spice/shift_register.sp
.include spice/tap_array.sp
.include spice/comp_dac.sp
.include sg13g2_stdcell.spice

.param period=162.76n

Vdd vdd 0 {vdd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}

* clock through a kit buffer, rising at (n + 1/2) T and falling at n T
Vclk clk_ideal 0 PULSE(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
Xclk clk clk_ideal vdd 0 sg13g2_buf_2

* reset over the first two falling edges, released 5 ns after the second
Vrst rst_n 0 PWL(0 0 {2*period+5n} 0 {2*period+5.1n} {vdd})

* decisions 1101000111011001010011, each 2 ns after its rising edge as from the comparator
Vd d 0 PWL(0 0
+ 83.38n 0 83.48n {vdd}
+ 408.90n {vdd} 409.00n 0
+ 571.66n 0 571.76n {vdd}
+ 734.42n {vdd} 734.52n 0
+ 1222.70n 0 1222.80n {vdd}
+ 1710.98n {vdd} 1711.08n 0
+ 1873.74n 0 1873.84n {vdd}
+ 2199.26n {vdd} 2199.36n 0
+ 2524.78n 0 2524.88n {vdd}
+ 2687.54n {vdd} 2687.64n 0
+ 2850.30n 0 2850.40n {vdd}
+ 3013.06n {vdd} 3013.16n 0
+ 3338.58n 0 3338.68n {vdd})

Xdut clk rst_n d q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10 qn11 vdd 0 shift_register

* every pin loaded by the gates it drives in the modulator
Xmain q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10 qn11 main_outp main_outn vrefp vrefn vdd 0 tap_array
Xcomp q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10 qn11 comp_outp comp_outn vrefp vrefn vdd 0 comp_dac
Vmain_outp main_outp 0 {vcm}
Vmain_outn main_outn 0 {vcm}
Vcomp_outp comp_outp 0 {vcm}
Vcomp_outn comp_outn 0 {vcm}

* KLU, because the extracted tap array's coupling capacitors to its floating
* rppd body nodes make the default sparse solver about 30 times slower
.option klu
.tran 10p {21*period} 0 500p

.control
set num_threads=1
shell ln -sf $ROOT/build/cosim/firdac_sr_cosim.vvp firdac_sr_cosim.vvp
run

let period = 162.76e-9
let supply = v(vdd)[0]
let half = supply/2
let errors = 0
let missing = 0
let worst = 0
let measured = 0
let unmeasured = 0

* settled level of a pin: mean over 2 ns around the sample time
* reset word while rst_n is low: q[k] = k mod 2
let t_sample = 1.5*period
let sel = (time gt t_sample - 1n) * (time lt t_sample + 1n)
let share = mean(sel)
if share = 0
  let missing = missing + 1
  let share = 1
end
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let expected = $k % 2
  let level_q = mean(v(q$k)*sel)/share
  let level_qn = mean(v(qn$k)*sel)/share
  if expected = 1
    if level_q < 0.9*supply or level_qn > 0.1*supply
      let errors = errors + 1
    end
  else
    if level_q > 0.1*supply or level_qn < 0.9*supply
      let errors = errors + 1
    end
  end
end

* falling edges 3 to 20 shift. After edge m, q[k] holds d of edge m - k,
* or bit k - m + 2 of the reset word while m - k < 3.
let m = 3
while m <= 20
  let t_sample = (m + 0.25)*period
  let sel = (time gt t_sample - 1n) * (time lt t_sample + 1n)
  let share = mean(sel)
  if share = 0
    let missing = missing + 1
    let share = 1
  end
  let t_from = m*period - 5n
  let sel_before = (time gt t_from - 2n) * (time lt t_from)
  let share_before = mean(sel_before)
  if share_before = 0
    let missing = missing + 1
    let share_before = 1
  end
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11
    let edge = m - $k
    if edge >= 3
      let t_edge = edge*period
      let sel_d = (time gt t_edge - 1n) * (time lt t_edge)
      let share_d = mean(sel_d)
      if share_d = 0
        let missing = missing + 1
        let share_d = 1
      end
      let expected = mean(v(d)*sel_d)/share_d gt half
    else
      let expected = ($k - m + 2) % 2
    end
    let level_q = mean(v(q$k)*sel)/share
    let level_qn = mean(v(qn$k)*sel)/share
    if expected = 1
      if level_q < 0.9*supply or level_qn > 0.1*supply
        let errors = errors + 1
      end
    else
      if level_q > 0.1*supply or level_qn < 0.9*supply
        let errors = errors + 1
      end
    end

* clock to output wherever this stage changes at edge m
    let before = mean(v(q$k)*sel_before)/share_before gt half
    if before ne expected
      let delay_q = -1
      let delay_qn = -1
      meas tran delay_q trig v(clk) val=$&half fall=1 td=$&t_from targ v(q$k) val=$&half cross=1 td=$&t_from
      meas tran delay_qn trig v(clk) val=$&half fall=1 td=$&t_from targ v(qn$k) val=$&half cross=1 td=$&t_from
      if delay_q < 0 or delay_qn < 0
        let unmeasured = unmeasured + 1
      else
        let worst = max(worst, max(delay_q, delay_qn))
        let measured = measured + 1
      end
    end
  end
  let m = m + 1
end

if missing > 0
  echo "error: $&missing sample windows hold no time points"
else
  echo "sr_errors = $&errors"
end
if measured = 0 or unmeasured > 0
  echo "error: $&unmeasured output edges were not found, and $&measured were"
else
  let clk_to_q_ns = worst*1e9
  echo "clk_to_q_ns = $&clk_to_q_ns"
end
.endc

.end
