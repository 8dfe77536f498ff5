Integrator passives for the model: Rin, C1, Rff, R2, Cff, C2 and the closed reset switches

.include spice/int1.sp
.include spice/int2.sp

Vcm vcm 0 {vcm}
Vrst rst 0 0
Vrsth rst_on 0 {vdd}

* Every pin sits on vcm through its own test source. A source on an input
* steps or swings it, and the one on the summing node reads the current.

* first integrator network
Vt_inp in1p vcm dc 0 ac 0
Vt_inn in1n vcm dc 0 ac 0
Vt_s1p s1p vcm dc 0 ac 0
Vt_s1n s1n vcm dc 0 ac 0
Vt_y1p y1p vcm dc 0 ac 0
Vt_y1n y1n vcm dc 0 ac 0
Xint1 in1p in1n s1p s1n y1p y1n rst 0 int1_net

* second integrator network
Vt_a2p a2p vcm dc 0 ac 0
Vt_a2n a2n vcm dc 0 ac 0
Vt_i2p i2p vcm dc 0 ac 0
Vt_i2n i2n vcm dc 0 ac 0
Vt_s2p s2p vcm dc 0 ac 0
Vt_s2n s2n vcm dc 0 ac 0
Vt_y2p y2p vcm dc 0 ac 0
Vt_y2n y2n vcm dc 0 ac 0
Xint2 a2p a2n i2p i2n s2p s2n y2p y2n rst 0 int2_net

* both networks again with reset asserted, for the switch resistance
Vt_r1s1p r1s1p vcm dc 0
Vt_r1s1n r1s1n vcm dc 0
Vt_r1y1p r1y1p vcm dc 0
Vt_r1y1n r1y1n vcm dc 0
Xint1r vcm vcm r1s1p r1s1n r1y1p r1y1n rst_on 0 int1_net
Vt_r2s2p r2s2p vcm dc 0
Vt_r2s2n r2s2n vcm dc 0
Vt_r2y2p r2y2p vcm dc 0
Vt_r2y2n r2y2n vcm dc 0
Xint2r vcm vcm vcm vcm r2s2p r2s2n r2y2p r2y2n rst_on 0 int2_net

.control
set num_threads=1
set numdgt=10

* Resistors: a 100 mV step across each, read as the change of current into
* the summing node, so leakage and offsets cancel.
dc Vt_inp -0.05 0.05 0.1
let value = 0.1/(i(vt_s1p)[1] - i(vt_s1p)[0])
set rin_p_ohm = $&value
dc Vt_inn -0.05 0.05 0.1
let value = 0.1/(i(vt_s1n)[1] - i(vt_s1n)[0])
set rin_n_ohm = $&value
dc Vt_i2p -0.05 0.05 0.1
let value = 0.1/(i(vt_s2p)[1] - i(vt_s2p)[0])
set rff_p_ohm = $&value
dc Vt_i2n -0.05 0.05 0.1
let value = 0.1/(i(vt_s2n)[1] - i(vt_s2n)[0])
set rff_n_ohm = $&value
dc Vt_a2p -0.05 0.05 0.1
let value = 0.1/(i(vt_s2p)[1] - i(vt_s2p)[0])
set r2_p_ohm = $&value
dc Vt_a2n -0.05 0.05 0.1
let value = 0.1/(i(vt_s2n)[1] - i(vt_s2n)[0])
set r2_n_ohm = $&value

* Reset switches: C1 and C2 are open at DC, so a step of the output against
* its summing node reads the switch alone
dc Vt_r1y1n -0.05 0.05 0.1
let value = 0.1/(i(vt_r1s1p)[1] - i(vt_r1s1p)[0])
set int1_reset_p_ohm = $&value
dc Vt_r1y1p -0.05 0.05 0.1
let value = 0.1/(i(vt_r1s1n)[1] - i(vt_r1s1n)[0])
set int1_reset_n_ohm = $&value
dc Vt_r2y2n -0.05 0.05 0.1
let value = 0.1/(i(vt_r2s2p)[1] - i(vt_r2s2p)[0])
set int2_reset_p_ohm = $&value
dc Vt_r2y2p -0.05 0.05 0.1
let value = 0.1/(i(vt_r2s2n)[1] - i(vt_r2s2n)[0])
set int2_reset_n_ohm = $&value

* Capacitors: the imaginary part of the current into the summing node at
* 100 kHz. Cff's reading keeps R2's small line lag, which acts on the loop
* as a capacitance of the opposite sign.
alter Vt_y1n acmag=1
ac lin 1 100k 100k
let value = imag(i(vt_s1p))/(2*pi*100e3)
set c1_p_f = $&value
alter Vt_y1n acmag=0
alter Vt_y1p acmag=1
ac lin 1 100k 100k
let value = imag(i(vt_s1n))/(2*pi*100e3)
set c1_n_f = $&value
alter Vt_y1p acmag=0
alter Vt_y2n acmag=1
ac lin 1 100k 100k
let value = imag(i(vt_s2p))/(2*pi*100e3)
set c2_p_f = $&value
alter Vt_y2n acmag=0
alter Vt_y2p acmag=1
ac lin 1 100k 100k
let value = imag(i(vt_s2n))/(2*pi*100e3)
set c2_n_f = $&value
alter Vt_y2p acmag=0
alter Vt_a2p acmag=1
ac lin 1 100k 100k
let value = imag(i(vt_s2p))/(2*pi*100e3)
set cff_p_f = $&value
alter Vt_a2p acmag=0
alter Vt_a2n acmag=1
ac lin 1 100k 100k
let value = imag(i(vt_s2n))/(2*pi*100e3)
set cff_n_f = $&value
alter Vt_a2n acmag=0

echo "rin_p_ohm = $rin_p_ohm"
echo "rin_n_ohm = $rin_n_ohm"
echo "rff_p_ohm = $rff_p_ohm"
echo "rff_n_ohm = $rff_n_ohm"
echo "r2_p_ohm = $r2_p_ohm"
echo "r2_n_ohm = $r2_n_ohm"
echo "c1_p_f = $c1_p_f"
echo "c1_n_f = $c1_n_f"
echo "c2_p_f = $c2_p_f"
echo "c2_n_f = $c2_n_f"
echo "cff_p_f = $cff_p_f"
echo "cff_n_f = $cff_n_f"
echo "int1_reset_p_ohm = $int1_reset_p_ohm"
echo "int1_reset_n_ohm = $int1_reset_n_ohm"
echo "int2_reset_p_ohm = $int2_reset_p_ohm"
echo "int2_reset_n_ohm = $int2_reset_n_ohm"
.endc

.end
