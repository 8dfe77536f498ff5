FIR DAC tap array: tap weights, delays and inverter on-resistance

.include spice/tap_array.sp

* Each line settles to well below 1e-3 within 200 ns, so half-microsecond
* slots fit all 24 edges into 12.5 us.
.param slot=0.5u
.param edge=100p

Vdd vdd 0 {vdd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}

* first-integrator virtual grounds
Voutp outp 0 {vcm}
Voutn outn 0 {vcm}

* every q low in slot 0, q[k] rises at the start of slot k+1 and falls at the start of slot k+13
Vq0 source_q0 0 PULSE(0 {vdd} {1*slot} {edge} {edge} {12*slot-edge} {40*slot})
Vqn0 source_qn0 0 PULSE({vdd} 0 {1*slot} {edge} {edge} {12*slot-edge} {40*slot})
Vq1 source_q1 0 PULSE(0 {vdd} {2*slot} {edge} {edge} {12*slot-edge} {40*slot})
Vqn1 source_qn1 0 PULSE({vdd} 0 {2*slot} {edge} {edge} {12*slot-edge} {40*slot})
Vq2 source_q2 0 PULSE(0 {vdd} {3*slot} {edge} {edge} {12*slot-edge} {40*slot})
Vqn2 source_qn2 0 PULSE({vdd} 0 {3*slot} {edge} {edge} {12*slot-edge} {40*slot})
Vq3 source_q3 0 PULSE(0 {vdd} {4*slot} {edge} {edge} {12*slot-edge} {40*slot})
Vqn3 source_qn3 0 PULSE({vdd} 0 {4*slot} {edge} {edge} {12*slot-edge} {40*slot})
Vq4 source_q4 0 PULSE(0 {vdd} {5*slot} {edge} {edge} {12*slot-edge} {40*slot})
Vqn4 source_qn4 0 PULSE({vdd} 0 {5*slot} {edge} {edge} {12*slot-edge} {40*slot})
Vq5 source_q5 0 PULSE(0 {vdd} {6*slot} {edge} {edge} {12*slot-edge} {40*slot})
Vqn5 source_qn5 0 PULSE({vdd} 0 {6*slot} {edge} {edge} {12*slot-edge} {40*slot})
Vq6 source_q6 0 PULSE(0 {vdd} {7*slot} {edge} {edge} {12*slot-edge} {40*slot})
Vqn6 source_qn6 0 PULSE({vdd} 0 {7*slot} {edge} {edge} {12*slot-edge} {40*slot})
Vq7 source_q7 0 PULSE(0 {vdd} {8*slot} {edge} {edge} {12*slot-edge} {40*slot})
Vqn7 source_qn7 0 PULSE({vdd} 0 {8*slot} {edge} {edge} {12*slot-edge} {40*slot})
Vq8 source_q8 0 PULSE(0 {vdd} {9*slot} {edge} {edge} {12*slot-edge} {40*slot})
Vqn8 source_qn8 0 PULSE({vdd} 0 {9*slot} {edge} {edge} {12*slot-edge} {40*slot})
Vq9 source_q9 0 PULSE(0 {vdd} {10*slot} {edge} {edge} {12*slot-edge} {40*slot})
Vqn9 source_qn9 0 PULSE({vdd} 0 {10*slot} {edge} {edge} {12*slot-edge} {40*slot})
Vq10 source_q10 0 PULSE(0 {vdd} {11*slot} {edge} {edge} {12*slot-edge} {40*slot})
Vqn10 source_qn10 0 PULSE({vdd} 0 {11*slot} {edge} {edge} {12*slot-edge} {40*slot})
Vq11 source_q11 0 PULSE(0 {vdd} {12*slot} {edge} {edge} {12*slot-edge} {40*slot})
Vqn11 source_qn11 0 PULSE({vdd} 0 {12*slot} {edge} {edge} {12*slot-edge} {40*slot})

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

* Mismatch moves the weights in the fourth digit. reltol 1e-5 reads them to
* six digits and the delays to 1 ps, as 1e-6 does, in less than half the run time.
.option reltol=1e-5 abstol=1e-15 vntol=1e-9

* KLU, because on the extracted array the coupling capacitors to the floating
* rppd body nodes make the default sparse solver about 30 times slower
.option klu
.tran 10n {25*slot} 0 20n

.control
set num_threads=1
set numdgt=12
let slot_s = 0.5e-6
let edge_s = 100e-12
run

* trace for the charge integration of taps_post.py
set wr_singlescale
set wr_vecnames
wrdata taps_trace.dat i(voutp) i(voutn)

echo "* slot timing in s, on-resistances and string resistances in ohm" > taps_values.txt
print slot_s >> taps_values.txt
print edge_s >> taps_values.txt

* settled values: average over the last 200 ns of each slot
let window = 0.2e-6
let missing = 0

let sel_ref = (time gt slot_s - window) * (time lt slot_s)
let share_ref = mean(sel_ref)
if share_ref = 0
  echo "error: no time points in the reference window"
  shell rm -f taps_values.txt
  quit 1
end
let vrefp_level = mean(v(vrefp)*sel_ref)/share_ref
let vrefn_level = mean(v(vrefn)*sel_ref)/share_ref
let vcm_level = mean(v(outp)*sel_ref)/share_ref

* tap k steps between the end of slot k and the end of slot k+1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let t_before = ($k + 1)*slot_s
  let t_after = ($k + 2)*slot_s
  let sel_before = (time gt t_before - window) * (time lt t_before)
  let sel_after = (time gt t_after - window) * (time lt t_after)
  let share_before = mean(sel_before)
  let share_after = mean(sel_after)
  if share_before = 0 or share_after = 0
    let missing = missing + 1
    let share_before = 1
    let share_after = 1
  end
  let ip_before = mean(i(voutp)*sel_before)/share_before
  let ip_after = mean(i(voutp)*sel_after)/share_after
  let in_before = mean(i(voutn)*sel_before)/share_before
  let in_after = mean(i(voutn)*sel_after)/share_after
  let vp_before = mean(v(xdut.drive_p$k)*sel_before)/share_before
  let vp_after = mean(v(xdut.drive_p$k)*sel_after)/share_after
  let vn_before = mean(v(xdut.drive_n$k)*sel_before)/share_before
  let vn_after = mean(v(xdut.drive_n$k)*sel_after)/share_after

* string resistance from the swing of its driver node and of its current
  let string_p$k = (vp_before - vp_after)/(ip_before - ip_after)
  let string_n$k = (vn_after - vn_before)/(in_after - in_before)

* pmos conducts on the outp side while q is low, nmos while it is high, and the reverse on outn
  let ron_pmos_p$k = (vrefp_level - vp_before)/((vp_before - vcm_level)/string_p$k)
  let ron_nmos_p$k = (vp_after - vrefn_level)/((vcm_level - vp_after)/string_p$k)
  let ron_nmos_n$k = (vn_before - vrefn_level)/((vcm_level - vn_before)/string_n$k)
  let ron_pmos_n$k = (vrefp_level - vn_after)/((vn_after - vcm_level)/string_n$k)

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
