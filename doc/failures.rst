Design failures
===============

Each entry is a failure met while building the first transistor cut, with
its cause and the fix that went in.

OTA first stage without cascodes
--------------------------------
The first OTA1 draft, a plain NMOS pair into PMOS loads, gave about 33 dB of
first-stage gain because the long-L lv devices still have a low intrinsic
gain at the currents used. NMOS cascodes on the input pair brought OTA1 to
79.6 dB with its integrator load at typical.

OTA outputs stuck near ground with reset closed
-----------------------------------------------
With the reset switch closed, the OTA has a second stable state with both
outputs near 0 V, and a DC solve landed in it. A small detector in each OTA
now pulls the first-stage outputs out of that state. Forced low and high
starts recover at every corner.

Tap inverter too slow at slow_cold
----------------------------------
A 1 um tap NMOS gave a 0.62 ns fall at the tap drive node at slow_cold,
beyond the 0.5 ns edge budget. It is 1.5 um wide now.

Comparator latch output near a false set
----------------------------------------
At slow_cold the losing StrongARM node dips to 0.48 V during regeneration,
which nearly set the SR latch through ordinary inverters. Low-threshold
inverters between the latch and the NAND pair fixed it.

Bias cascode headroom
---------------------
Neither a resistor alone nor a diode alone could bias the PMOS output
cascodes into saturation at both slow_cold and fast_hot, because the needed
drop grows faster than a resistor drop and slower than a diode offset. The
cascode gate is now a 25 kOhm rppd in series with a diode.

Co-simulation path lower-cased
------------------------------
ngspice lower-cases the d_cosim model line, so an absolute path to the
compiled shift register failed in any folder with capitals, and the register
then ran with dead outputs. The model now names the file relative to the run
folder, and every deck links ``build/cosim/firdac_sr_cosim.vvp`` there before
its first analysis.

Modulator run too slow
----------------------
The first 160-clock run at typical took 13.9 CPU minutes and 75,051 time
points, about 340 a clock, almost all of them at the two clock edges. ngspice
cuts the truncation tolerance to 1 whenever XSPICE devices are present, and
the deck also set reltol to 1e-4. With ``xtrtol=7`` and the default reltol
the run takes about 4.7 CPU minutes and 20,100 points.

Loop script started from the wrong state
----------------------------------------
The loop script first started from the complement of the shift register's
reset word, with y2 referenced as if Cd held no charge at reset, and without
the half clock between the reset release and the first decision. Its start-up
then disagreed with the transistor runs (settling by clock 15 at +0.5 FS
against 24). Starting from the reset word 1010_1010_1010, with Cd's reset
charge and the half clock, the script gives the same first 40 bits as the
transistor run at +0.5 FS and settles by clock 24, as the transistors do.
