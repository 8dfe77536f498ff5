FIR DAC shift register: reset word, synchronised release, twelve-stage shift, chop clock and clock-to-output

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

* Reset released 20 ns after the rising edge at 1.5 T, away from both edges, so the register
* leaves reset on the second falling edge after it (3 T) and shifts from edge 4. It is asserted
* again at 29.4 T, between the edges.
Vrst rst_n 0 PWL(0 0 {1.62*period} 0 {1.62*period+0.1n} {vdd} {29.4*period} {vdd} {29.4*period+0.1n} 0)

* Chopping enabled during reset and disabled at 24.3 T. The chop clock leaves reset on the rising
* edge at 3.5 T, so chop rises at 17.5 T and the disable holds it low from 26.5 T.
Vchop_en chop_en 0 PWL(0 0 {0.8*period} 0 {0.8*period+0.1n} {vdd} {24.3*period} {vdd} {24.3*period+0.1n} 0)

* decisions 11010001110110010100110110100, each 2 ns after its rising edge as from the comparator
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
+ 3338.58n 0 3338.68n {vdd}
+ 3664.10n {vdd} 3664.20n 0
+ 3826.86n 0 3826.96n {vdd}
+ 4152.38n {vdd} 4152.48n 0
+ 4315.14n 0 4315.24n {vdd}
+ 4477.90n {vdd} 4478.00n 0)

Xdut clk rst_n chop_en d q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10 qn11
+ rst_sync_n chop vdd 0 shift_register

* every pin loaded by the gates it drives in the modulator
Xmain q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10 qn11 main_outp main_outn vrefp vrefn vdd 0 tap_array
Xcomp q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10 qn11 comp_outp comp_outn vrefp vrefn vdd 0 comp_dac
Xrst rst rst_sync_n vdd 0 sg13g2_inv_1
Xchop_load chop_buffered chop vdd 0 sg13g2_buf_1
Vmain_outp main_outp 0 {vcm}
Vmain_outn main_outn 0 {vcm}
Vcomp_outp comp_outp 0 {vcm}
Vcomp_outn comp_outn 0 {vcm}

* KLU, because the extracted tap array's coupling capacitors to its floating
* rppd body nodes make the default sparse solver about 30 times slower
.option klu
.tran 10p {31*period} 0 500p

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
* reset word while rst_n is low, and again after it is asserted at 29.4 T: q[k] = k mod 2
foreach t_reset 1.5 30.25
  let t_sample = $t_reset*period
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
end

* falling edges 4 to 29 shift. After edge m, q[k] holds d of edge m - k,
* or bit k - m + 3 of the reset word while m - k < 4.
let m = 4
while m <= 29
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
    if edge >= 4
      let t_edge = edge*period
      let sel_d = (time gt t_edge - 1n) * (time lt t_edge)
      let share_d = mean(sel_d)
      if share_d = 0
        let missing = missing + 1
        let share_d = 1
      end
      let expected = mean(v(d)*sel_d)/share_d gt half
    else
      let expected = ($k - m + 3) % 2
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

* Synchronised reset and chop, a quarter period after each edge from 1 T to 30.5 T.
* rst_sync_n is high from the falling edge at 3 T until rst_n falls at 29.4 T; chop is
* high from the rising edge at 17.5 T to the one at 26.5 T.
let n = 2
while n <= 61
  let t_edge = n*period/2
  let t_sample = t_edge + period/4
  let sel = (time gt t_sample - 1n) * (time lt t_sample + 1n)
  let share = mean(sel)
  if share = 0
    let missing = missing + 1
    let share = 1
  end
  let expected_rst = (n ge 6) * (n le 58)
  let expected_chop = (n ge 35) * (n lt 53)
  let level_rst = mean(v(rst_sync_n)*sel)/share
  let level_chop = mean(v(chop)*sel)/share
  if expected_rst = 1
    if level_rst < 0.9*supply
      let errors = errors + 1
    end
  else
    if level_rst > 0.1*supply
      let errors = errors + 1
    end
  end
  if expected_chop = 1
    if level_chop < 0.9*supply
      let errors = errors + 1
    end
  else
    if level_chop > 0.1*supply
      let errors = errors + 1
    end
  end
  let n = n + 1
end

* edge times of the synchronised reset and the chop clock
let t_from = 3*period - 5n
let release_delay = -1
meas tran release_delay trig v(clk) val=$&half fall=1 td=$&t_from targ v(rst_sync_n) val=$&half rise=1 td=$&t_from
let t_from = 29.4*period - 5n
let assert_delay = -1
meas tran assert_delay trig v(rst_n) val=$&half fall=1 td=$&t_from targ v(rst_sync_n) val=$&half fall=1 td=$&t_from
let t_from = 17.5*period - 5n
let chop_rise = -1
meas tran chop_rise trig v(clk) val=$&half rise=1 td=$&t_from targ v(chop) val=$&half rise=1 td=$&t_from
let t_from = 26.5*period - 5n
let chop_fall = -1
meas tran chop_fall trig v(clk) val=$&half rise=1 td=$&t_from targ v(chop) val=$&half fall=1 td=$&t_from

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
if release_delay < 0 or release_delay > 5n or assert_delay < 0 or assert_delay > 5n
  echo "error: rst_sync_n edges not found within 5 ns"
else
  let clk_to_rst_sync_ns = release_delay*1e9
  let rst_to_rst_sync_ns = assert_delay*1e9
  echo "clk_to_rst_sync_ns = $&clk_to_rst_sync_ns"
  echo "rst_to_rst_sync_ns = $&rst_to_rst_sync_ns"
end
if chop_rise < 0 or chop_rise > 5n or chop_fall < 0 or chop_fall > 5n
  echo "error: chop edges not found within 5 ns"
else
  let clk_to_chop_ns = max(chop_rise, chop_fall)*1e9
  echo "clk_to_chop_ns = $&clk_to_chop_ns"
end
.endc

.end
