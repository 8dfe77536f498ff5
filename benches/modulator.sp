* giebel-firdac modulator, 160 clocks from the synchronised reset at DC input vin (FS)
.include spice/firdac.sp

.param vin=0.5
.param tclk=162.7604n
.param full_scale=0.8
.param chop_en=0
.param chop_at=1n

* supplies and references
Vdd vdd 0 {vdd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Vcm vcm 0 {vcm}
Ibias vdd ibias 10u

* differential input on vcm, full_scale is the differential peak, 100 Ohm source each side
Vinp srcp 0 {vcm + full_scale/2*vin}
Vinn srcn 0 {vcm - full_scale/2*vin}
Rsp srcp inp 100
Rsn srcn inn 100

* Clock rises at n tclk. rst_n is released at 2.3 tclk, inside the high
* phase and on no edge, as from a port not timed to the clock; the
* synchroniser releases the loop after the falling edge at 3.5 tclk.
Vclk clk_src 0 pulse(0 {vdd} {tclk} 100p 100p {tclk/2 - 100p} {tclk})
Xclkbuf clk clk_src vdd 0 sg13g2_buf_4
Vrst rst_src 0 pwl(0 0 {2.3*tclk} 0 {2.3*tclk + 100p} {vdd})
Xrstbuf rst_n rst_src vdd 0 sg13g2_buf_1

* chopping mode, raised at chop_at when chop_en is 1
Vchop chop_src 0 pwl(0 0 {chop_at} 0 {chop_at + 100p} {chop_en*vdd})
Xchopbuf chop_en chop_src vdd 0 sg13g2_buf_1

Xdut inp inn clk rst_n chop_en dout vrefp vrefn vcm ibias vdd 0 firdac
Cdout dout 0 20f

.save v(clk) v(rst_n) v(xdut.rst_sync_n) v(dout) v(xdut.d) v(xdut.chs) v(xdut.chx) v(vdd) v(vrefp) v(vrefn) v(srcp) v(srcn) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
.save i(vdd) i(vrefp) i(vrefn)

* KLU, because the extracted tap array's coupling capacitors to its floating
* rppd body nodes make the default sparse solver about 30 times slower
.option klu

.control
set num_threads=1
* XSPICE devices cut trtol to 1, which put 340 time points in every clock;
* xtrtol=7 restores the usual tolerance and the run takes a third of the time.
option method=gear xtrtol=7
shell ln -sf $ROOT/build/cosim/firdac_sr_cosim.vvp firdac_sr_cosim.vvp
tran 1n 27.14u 0 8n
set wr_singlescale
set wr_vecnames
wrdata modulator.dat v(clk) v(rst_n) v(xdut.rst_sync_n) v(dout) v(xdut.d) v(xdut.chs) v(xdut.chx) v(vdd) v(srcp) v(srcn) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) i(vdd) i(vrefp) i(vrefn) v(vrefp) v(vrefn)
rusage time elapsed tranpoints totiter
.endc
.end
