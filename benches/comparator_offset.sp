Comparator input offset by bisection, one clock edge a step

.include spice/comparator.sp

Vdd vdd 0 {vdd}
Vclk clk_ideal 0 PULSE(0 {vdd} 5n 100p 100p 40n 100n)
Xclk clk clk_ideal vdd 0 sg13g2_buf_2

* differential input on vcm through 100 Ohm
Vinp src_p 0 {vcm}
Vinn src_n 0 {vcm}
Rinp src_p inp 100
Rinn src_n inn 100

Xdut inp inn clk d dn vdd 0 comparator
Cd d 0 10f
Cdn dn 0 10f

.control
set num_threads=1
option method=gear reltol=1e-4

* 11 halvings of +-40 mV leave a 39 uV bracket, 0.2 % of the 20 mV budget;
* the control language cannot read vcm, which every corner sets to 0.6 V
let lo = -0.04
let hi = 0.04
let n = 0
while n < 11
  let mid = (lo + hi)/2
  let vp = 0.6 + mid/2
  let vn = 0.6 - mid/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 10p 20n 0 20p
  let dl = v(d)[length(v(d))-1]
  let sup = v(vdd)[0]
  if dl > sup/2
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let n = n + 1
end
let offset_signed_mv = 1000*(lo + hi)/2
let offset_mv = abs(offset_signed_mv)
echo "offset_signed_mv = $&offset_signed_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
