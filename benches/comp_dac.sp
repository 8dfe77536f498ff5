FIR DAC compensating taps: weights, delays and direct capacitance

.include spice/comp_dac.sp

* Tap 10 is a line of about 2 us RC at wcs passives, so each slot is 4 us to
* let its current settle to well below 0.1% before the next tap steps.
.param slot=4u
.param edge=100p

Vdd vdd 0 {vdd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}

* second-integrator virtual grounds
Voutp outp 0 {vcm}
Voutn outn 0 {vcm}

* slot 0 has q0 low and q1 to q10 high, slot k+1 flips q[k] and slot k+12 flips it back
Vq0 source_q0 0 PULSE(0 {vdd} {slot} {edge} {edge} {11*slot-edge} {40*slot})
Vqn0 source_qn0 0 PULSE({vdd} 0 {slot} {edge} {edge} {11*slot-edge} {40*slot})
Vq1 source_q1 0 PULSE({vdd} 0 {2*slot} {edge} {edge} {11*slot-edge} {40*slot})
Vqn1 source_qn1 0 PULSE(0 {vdd} {2*slot} {edge} {edge} {11*slot-edge} {40*slot})
Vq2 source_q2 0 PULSE({vdd} 0 {3*slot} {edge} {edge} {11*slot-edge} {40*slot})
Vqn2 source_qn2 0 PULSE(0 {vdd} {3*slot} {edge} {edge} {11*slot-edge} {40*slot})
Vq3 source_q3 0 PULSE({vdd} 0 {4*slot} {edge} {edge} {11*slot-edge} {40*slot})
Vqn3 source_qn3 0 PULSE(0 {vdd} {4*slot} {edge} {edge} {11*slot-edge} {40*slot})
Vq4 source_q4 0 PULSE({vdd} 0 {5*slot} {edge} {edge} {11*slot-edge} {40*slot})
Vqn4 source_qn4 0 PULSE(0 {vdd} {5*slot} {edge} {edge} {11*slot-edge} {40*slot})
Vq5 source_q5 0 PULSE({vdd} 0 {6*slot} {edge} {edge} {11*slot-edge} {40*slot})
Vqn5 source_qn5 0 PULSE(0 {vdd} {6*slot} {edge} {edge} {11*slot-edge} {40*slot})
Vq6 source_q6 0 PULSE({vdd} 0 {7*slot} {edge} {edge} {11*slot-edge} {40*slot})
Vqn6 source_qn6 0 PULSE(0 {vdd} {7*slot} {edge} {edge} {11*slot-edge} {40*slot})
Vq7 source_q7 0 PULSE({vdd} 0 {8*slot} {edge} {edge} {11*slot-edge} {40*slot})
Vqn7 source_qn7 0 PULSE(0 {vdd} {8*slot} {edge} {edge} {11*slot-edge} {40*slot})
Vq8 source_q8 0 PULSE({vdd} 0 {9*slot} {edge} {edge} {11*slot-edge} {40*slot})
Vqn8 source_qn8 0 PULSE(0 {vdd} {9*slot} {edge} {edge} {11*slot-edge} {40*slot})
Vq9 source_q9 0 PULSE({vdd} 0 {10*slot} {edge} {edge} {11*slot-edge} {40*slot})
Vqn9 source_qn9 0 PULSE(0 {vdd} {10*slot} {edge} {edge} {11*slot-edge} {40*slot})
Vq10 source_q10 0 PULSE({vdd} 0 {11*slot} {edge} {edge} {11*slot-edge} {40*slot})
Vqn10 source_qn10 0 PULSE(0 {vdd} {11*slot} {edge} {edge} {11*slot-edge} {40*slot})
Vq11 source_q11 0 0
Vqn11 source_qn11 0 {vdd}

* gate series resistance
Rq0 source_q0 q0 100
Rqn0 source_qn0 qn0 100
Rq1 source_q1 q1 100
Rqn1 source_qn1 qn1 100
Rq2 source_q2 q2 100
Rqn2 source_qn2 qn2 100
Rq3 source_q3 q3 100
Rqn3 source_qn3 qn3 100
Rq4 source_q4 q4 100
Rqn4 source_qn4 qn4 100
Rq5 source_q5 q5 100
Rqn5 source_qn5 qn5 100
Rq6 source_q6 q6 100
Rqn6 source_qn6 qn6 100
Rq7 source_q7 q7 100
Rqn7 source_qn7 qn7 100
Rq8 source_q8 q8 100
Rqn8 source_qn8 qn8 100
Rq9 source_q9 q9 100
Rqn9 source_qn9 qn9 100
Rq10 source_q10 q10 100
Rqn10 source_qn10 qn10 100
Rq11 source_q11 q11 100
Rqn11 source_qn11 qn11 100

Xdut q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10 qn11 outp outn vrefp vrefn vdd 0 comp_dac

* Test currents for Cd go into the tap 0 drivers alone. An ac source on
* vrefp also moved the n strings of taps 1 to 10, which couple to outp in
* the drawn block, and read 8 fF too much Cd.
Itest_p 0 xdut.drive_p0 dc 0 ac 0
Itest_n 0 xdut.drive_n0 dc 0 ac 0

* reltol 1e-5 keeps the weights within 3e-6 and the delays within 3 ps of a
* run at 1e-6, which takes 1.4 times as long for the two edges of every tap.
.option reltol=1e-5 abstol=1e-15 vntol=1e-9

* KLU, because the extracted block's coupling capacitors to its floating
* rppd body nodes make the default sparse solver four times slower. KLU
* alone stalls the schematic at the first tap 0 edge (timestep too small);
* a 1e15 ohm shunt on every node, under 1 fA, lets both run.
.option klu rshunt=1e15

.control
set num_threads=1
set numdgt=12

* per-side tap resistances of the loop design, tap 0 to 10
compose resistance values 118.7e3 496.6e3 522.8e3 620.8e3 662.2e3 827.7e3 903.0e3 1.242e6 1.419e6 2.483e6 3.311e6
let slot_s = 4e-6
let edge_s = 100e-12

tran 10n 92u 0 20n

* trace for the charge integration of comp_dac_post.py
set wr_singlescale
set wr_vecnames
wrdata comp_trace.dat i(voutp) i(voutn) v(xdut.drive_p0) v(xdut.drive_n0)

* settled values: average over the last 200 ns of each slot
let window = 0.2e-6
let ip_end = vector(12)
let in_end = vector(12)
let missing = 0
let k = 0
while k < 12
  let t_end = (k + 1)*slot_s
  let sel = (time gt t_end - window) * (time lt t_end)
  let share = mean(sel)
  if share = 0
    let missing = missing + 1
    let share = 1
  end
  let ip_end[k] = mean(i(voutp)*sel)/share
  let in_end[k] = mean(i(voutn)*sel)/share
  let k = k + 1
end
if missing > 0
  echo "error: $&missing slot windows hold no time points"
  quit 1
end

* the differential current into outp minus outn falls when a q rises,
* and slot k+1 raises q0 but lowers q1 to q10
let weights = vector(11)
let reversed = 0
let k = 0
while k < 11
  let change = (ip_end[k] - in_end[k]) - (ip_end[k + 1] - in_end[k + 1])
  if k > 0
    let change = -change
  end
  if change le 0
    let reversed = reversed + 1
  end
  let weights[k] = change
  let k = k + 1
end
if reversed > 0
  echo "error: $&reversed taps have the wrong polarity"
  quit 1
end

let worst = 0
let k = 1
while k < 11
  let error_pct = 100*abs((weights[k]/weights[0])/(resistance[0]/resistance[k]) - 1)
  let worst = max(worst, error_pct)
  let k = k + 1
end
set weight_error_pct = $&worst

* direct capacitance, from the tap 0 drivers in the slot 0 state
op
let vp_drive = v(xdut.drive_p0)
let vn_drive = v(xdut.drive_n0)
let vp_other = v(xdut.drive_p1)
if vp_drive < v(vrefp) - 0.05 or vn_drive > v(vrefn) + 0.05 or vp_other > v(vrefn) + 0.05
  echo "error: operating point is not the slot 0 state"
  quit 1
end
* Cd sits behind its series resistor Rd, beside tap 0's string, so the
* admittance seen from the tap 0 drivers is G0 + jwC/(1 + jw tau). At 10 kHz
* it gives G0 and C, and the real part added by 5 MHz gives tau.
alter Itest_p acmag=1
ac lin 1 10k 10k
let y_low = i(voutp)/v(xdut.drive_p0)
let cd_p = abs(imag(y_low))/(2*pi*10e3)
let g_p = real(y_low)
set cd_p_farad = $&cd_p
set g_p_siemens = $&g_p
ac lin 1 5meg 5meg
let y_high = i(voutp)/v(xdut.drive_p0)
let tau_p = (real(y_high) - $g_p_siemens)/(2*pi*5e6*imag(y_high))
set tau_p_s = $&tau_p
alter Itest_p acmag=0
alter Itest_n acmag=1
ac lin 1 10k 10k
let y_low = i(voutn)/v(xdut.drive_n0)
let cd_n = abs(imag(y_low))/(2*pi*10e3)
let g_n = real(y_low)
set cd_n_farad = $&cd_n
set g_n_siemens = $&g_n
ac lin 1 5meg 5meg
let y_high = i(voutn)/v(xdut.drive_n0)
let tau_n = (real(y_high) - $g_n_siemens)/(2*pi*5e6*imag(y_high))
let cd_n = $cd_n_farad
let cd_ff = 1e15*($cd_p_farad + cd_n)/2
let cd_delay_ns = 1e9*($tau_p_s + tau_n)/2
if cd_delay_ns le 0
  echo "error: Cd's path shows no lag"
  quit 1
end

* slot timing and direct capacitance for comp_dac_post.py
let cd_p_ff = 1e15*$cd_p_farad
let cd_n_ff = 1e15*real(cd_n)
echo "* comp_dac bench values" > comp_values.txt
print slot_s >> comp_values.txt
print edge_s >> comp_values.txt
print cd_p_ff >> comp_values.txt
print cd_n_ff >> comp_values.txt
print cd_delay_ns >> comp_values.txt

echo "comp_weight_ratio_max_err_pct = $weight_error_pct"
echo "cd_ff = $&cd_ff"
.endc

.end
