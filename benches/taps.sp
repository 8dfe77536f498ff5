FIR DAC tap array: DC tap weights and inverter on-resistance

.include spice/tap_array.sp

.param slot=1u

Vdd vdd 0 {vdd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}

* first-integrator virtual grounds
Voutp outp 0 {vcm}
Voutn outn 0 {vcm}

* every q low in slot 0, then q[k] alone high in slot k+1
Vq0 source_q0 0 PULSE(0 {vdd} {1*slot} 100p 100p {slot-100p} {20*slot})
Vqn0 source_qn0 0 PULSE({vdd} 0 {1*slot} 100p 100p {slot-100p} {20*slot})
Vq1 source_q1 0 PULSE(0 {vdd} {2*slot} 100p 100p {slot-100p} {20*slot})
Vqn1 source_qn1 0 PULSE({vdd} 0 {2*slot} 100p 100p {slot-100p} {20*slot})
Vq2 source_q2 0 PULSE(0 {vdd} {3*slot} 100p 100p {slot-100p} {20*slot})
Vqn2 source_qn2 0 PULSE({vdd} 0 {3*slot} 100p 100p {slot-100p} {20*slot})
Vq3 source_q3 0 PULSE(0 {vdd} {4*slot} 100p 100p {slot-100p} {20*slot})
Vqn3 source_qn3 0 PULSE({vdd} 0 {4*slot} 100p 100p {slot-100p} {20*slot})
Vq4 source_q4 0 PULSE(0 {vdd} {5*slot} 100p 100p {slot-100p} {20*slot})
Vqn4 source_qn4 0 PULSE({vdd} 0 {5*slot} 100p 100p {slot-100p} {20*slot})
Vq5 source_q5 0 PULSE(0 {vdd} {6*slot} 100p 100p {slot-100p} {20*slot})
Vqn5 source_qn5 0 PULSE({vdd} 0 {6*slot} 100p 100p {slot-100p} {20*slot})
Vq6 source_q6 0 PULSE(0 {vdd} {7*slot} 100p 100p {slot-100p} {20*slot})
Vqn6 source_qn6 0 PULSE({vdd} 0 {7*slot} 100p 100p {slot-100p} {20*slot})
Vq7 source_q7 0 PULSE(0 {vdd} {8*slot} 100p 100p {slot-100p} {20*slot})
Vqn7 source_qn7 0 PULSE({vdd} 0 {8*slot} 100p 100p {slot-100p} {20*slot})
Vq8 source_q8 0 PULSE(0 {vdd} {9*slot} 100p 100p {slot-100p} {20*slot})
Vqn8 source_qn8 0 PULSE({vdd} 0 {9*slot} 100p 100p {slot-100p} {20*slot})
Vq9 source_q9 0 PULSE(0 {vdd} {10*slot} 100p 100p {slot-100p} {20*slot})
Vqn9 source_qn9 0 PULSE({vdd} 0 {10*slot} 100p 100p {slot-100p} {20*slot})
Vq10 source_q10 0 PULSE(0 {vdd} {11*slot} 100p 100p {slot-100p} {20*slot})
Vqn10 source_qn10 0 PULSE({vdd} 0 {11*slot} 100p 100p {slot-100p} {20*slot})
Vq11 source_q11 0 PULSE(0 {vdd} {12*slot} 100p 100p {slot-100p} {20*slot})
Vqn11 source_qn11 0 PULSE({vdd} 0 {12*slot} 100p 100p {slot-100p} {20*slot})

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

Xdut q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10 qn11 outp outn vrefp vrefn vdd 0 tap_array

* mismatch moves the weights in the fourth digit, so tight tolerances
.option reltol=1e-6 abstol=1e-15 vntol=1e-9
.tran 10n {13*slot} 0 20n

.control
set num_threads=1
set numdgt=12
echo "* tap weights in A, on-resistances and string resistances in ohm" > taps_values.txt
run

* settled values: average over the last 200 ns of each slot
let slot = 1e-6
let window = 0.2e-6
let missing = 0

let sel_ref = (time gt slot - window) * (time lt slot)
let share_ref = mean(sel_ref)
if share_ref = 0
  echo "error: no time points in the reference window"
  shell rm -f taps_values.txt
  quit 1
end
let vrefp_level = mean(v(vrefp)*sel_ref)/share_ref
let vrefn_level = mean(v(vrefn)*sel_ref)/share_ref
let vcm_level = mean(v(outp)*sel_ref)/share_ref
let ip_ref = mean(i(voutp)*sel_ref)/share_ref
let in_ref = mean(i(voutn)*sel_ref)/share_ref

foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let t_end = ($k + 2)*slot
  let sel_tap = (time gt t_end - window) * (time lt t_end)
  let share_tap = mean(sel_tap)
  if share_tap = 0
    let missing = missing + 1
    let share_tap = 1
  end
  let ip_tap = mean(i(voutp)*sel_tap)/share_tap
  let in_tap = mean(i(voutn)*sel_tap)/share_tap
  let vp_ref = mean(v(xdut.drive_p$k)*sel_ref)/share_ref
  let vp_tap = mean(v(xdut.drive_p$k)*sel_tap)/share_tap
  let vn_ref = mean(v(xdut.drive_n$k)*sel_ref)/share_ref
  let vn_tap = mean(v(xdut.drive_n$k)*sel_tap)/share_tap

* the differential current into outp minus outn falls when q[k] rises
  let weight_$k = (ip_ref - in_ref) - (ip_tap - in_tap)

* string resistance from the swing of its driver node and of its current
  let string_p$k = (vp_ref - vp_tap)/(ip_ref - ip_tap)
  let string_n$k = (vn_tap - vn_ref)/(in_tap - in_ref)

* pmos conducts on the outp side while q is low, nmos while it is high, and the reverse on outn
  let ron_pmos_p$k = (vrefp_level - vp_ref)/((vp_ref - vcm_level)/string_p$k)
  let ron_nmos_p$k = (vp_tap - vrefn_level)/((vcm_level - vp_tap)/string_p$k)
  let ron_nmos_n$k = (vn_ref - vrefn_level)/((vcm_level - vn_ref)/string_n$k)
  let ron_pmos_n$k = (vrefp_level - vn_tap)/((vn_tap - vcm_level)/string_n$k)

  print weight_$k >> taps_values.txt
  print string_p$k >> taps_values.txt
  print string_n$k >> taps_values.txt
  print ron_pmos_p$k >> taps_values.txt
  print ron_nmos_p$k >> taps_values.txt
  print ron_nmos_n$k >> taps_values.txt
  print ron_pmos_n$k >> taps_values.txt
end

if missing > 0
  echo "error: $&missing tap windows hold no time points"
  shell rm -f taps_values.txt
  quit 1
end
echo "tap values written to taps_values.txt"
.endc

.end
