Design failures
===============

Each entry is a failure met while building the modulator, with its cause and
the fix that went in. The first group comes from the first transistor cut,
the second from closing the corners and drawing the tap array.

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
now pulls the first-stage outputs out of that state. The ``startup`` bench
keeps the case: it holds both outputs of both integrators at 0 V and then at
vdd for the operating point, releases them with reset closed and prints the
time until they stay within 50 mV of vcm. The slowest start was 1.40 us (INT1
from high at typ, ``signoff sim signoff/firdac.toml startup`` at typ,
slow_cold, fast_hot and the two crossings). With the detector's inverter cut
in a copy of that run, no integrator recovered and no time was printed.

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

OTA1 common-mode loop out of range at ss, 1.08 V, 125 C
--------------------------------------------------------
The error amplifier's diode load needed 0.67 V of source-gate voltage, which
pulled vcmfb to 0.41 V and put its input device in triode. The high output
common mode came back to the inputs through the DC feedback and squeezed the
cascodes, and the loaded gain fell to 51.7 dB. The CMFB now steers a share of
the tail current through short devices, and a wider, shorter second stage
sits the first-stage outputs higher. The gain there is 71.1 dB.

Short CMFB load devices added flicker noise
-------------------------------------------
With 2 um CMFB devices in OTA1's loads, the noise estimate rose to 17.7 uVrms
at typ and 21.2 uVrms at fast_hot. Steering the CMFB current into the tail
puts its noise in the common mode, where it cancels.

Tail-injected CMFB rang at cold
-------------------------------
C1 carries the output common mode back to the inputs and so to the tail, and
the tail devices close an inner loop. With twice today's CMFB share the loop
gain had a 30 kHz resonance at slow_cold, its phase passed 180 degrees, and
the loop bench printed 431 degrees as a pass. The share is now about 4 uA,
and both loop benches refuse to print a phase margin when the loop phase
passes 180 degrees anywhere the gain is above one.

Wider OTA1 second stage cost phase margin at cold
-------------------------------------------------
More second-stage gm moved the fixed nulling-resistor zero below the
crossing, and the differential margin fell to 50 degrees. XM5 is 64 um by
0.35 um with a 45 uA stage, and Rz and Cc stay as they were.

OTA2 common-mode loop through 8 pF
----------------------------------
With C2 at 8 pF the common-mode loop phase fell to -165 degrees at 200 kHz at
slow_cold. A 0.65 pF Miller capacitor fixed it.

Bias mirror short of saturation at ff, hot
------------------------------------------
In the wide-swing input, the PMOS source-gate voltage of about 0.25 V had to
cover both devices' saturation voltages, and the stacked NMOS diode gave the
copy only its own gate voltage. The input is now a plain PMOS diode with a
denser NMOS cascode diode. The least margin is 77 mV at ff, 1.08 V, 125 C.

Saturation margin read 0 for a missing device
---------------------------------------------
The first version of the bias bench's margin started from a zero vector, so a
device it could not read gave a margin of 0 rather than no figure. It now
prints an error and no figure when any device is not read.

y2 kicked 0.6 V after every tap 0 transition
--------------------------------------------
Doubling C2 halved y2 at the decisions but left a 0.6 V peak right after
each tap 0 edge. Cd handed its charge to INT2's summing node within the
inverter edge, far faster than OTA2 can follow, so the output first moved
the wrong way through C2. A 50 kOhm resistor in series with Cd spreads the
charge over 25 ns (0.16 T). The peak fell to 0.31 V at typ, and the loop
script, which models the lag, loses no measurable SQNR to it.

Weight window past the end of the trace
---------------------------------------
The last slot's end, summed in floating point, landed just past the final
time point, so the taps post refused a good run. The coverage check allows
1e-9 of the trace span.

Cd written as a complex number
------------------------------
Vectors in ngspice's ac plot stay complex, so the values file held
"497.02,0" and the post refused it. The deck takes the real part before it
prints.

Vectors defined before an analysis
----------------------------------
A vector made with ``let`` before an ``ac`` analysis was not visible in the
new plot, and the Cd measure failed with "equals what?". The frequencies are
now written as numbers in the expressions after each analysis.

Loop script reset response
--------------------------
The first version with delays let each tap hold its own reset level until
the first bit arrived. The reset word in fact shifts through the register,
so y1 was off by k1/12 from clock 1. Each tap now takes the shifted word, and
a test holds the result bit for bit to the half-clock loop.

Extracted tap array slow to simulate
------------------------------------
Magic gives every rppd body a floating node of its own, and with the
coupling capacitors on those nodes ngspice's default sparse solver took
312 s for one taps run against 7.5 s on the schematic, and 22 minutes for
the shift register bench. Every deck that includes the array selects KLU
(11 s and 92 s).

Link tracks of unequal length
-----------------------------
Each string's two halves are joined by a Metal3 track whose capacitance sits
at the middle of the string and delays the tap by about 150 kOhm times that
capacitance. With each track at its own length the extracted tap delays ran
from 13 to 31 ns, which fills the FIR nulls to about -40 dB. Every track now
runs the full width, and the delays are equal to 0.4 ns except at the two
outermost tracks.

Links coupled into the output rails
-----------------------------------
The lowest link track sat next to the outn rail and the highest had no
neighbour, and those taps ran 4 to 7 ns early. A shield on outp made it
worse, because capacitance from a link to an output rail carries current
straight to the summing node. Guard tracks on vss now run below the lowest
and above the highest link, and the outer taps are within 2.8 ns of the
others. With the extracted delays the nulls sit at 51 dB or deeper at typ.

Tap array mismatch at typ alone
-------------------------------
The tap array's limits draw the 20 mismatch samples of fir_attenuation at
the typical corner only, because that row lists no corners. The own row
fir_attenuation_corners repeats it at every corner.

In-band noise attempts
----------------------
The noise estimate (int1_noise, 1 Hz to 24 kHz, from .noise) was 14.7 uVrms at
typ and 17.2 uVrms at fast_hot in the first cut, against the 15 uVrms stretch
goal. The attempts, with typ and fast_hot figures from ``signoff sim
signoff/firdac.toml int1_noise``:

.. list-table::
   :header-rows: 1

   * - Change to OTA1
     - typ (uVrms)
     - fast_hot (uVrms)
     - Cost
   * - CMFB moved to the tail, fixed loads 92.8 um by 8 um
     - 13.8
     - 15.9
     -
   * - and loads at L = 12 um
     - 13.45
     - 15.4
     - least pm_diff 62.6 degrees
   * - input pair 126 um by 4.2 um, loads at 8 um
     - 12.5
     - 14.5
     - pm_diff 52 degrees at ff_high_cold_wcs
   * - input pair 180 um by 3 um
     - 12.1
     - 13.9
     - gain 64.5 dB at ss_low_hot_bcs, pm_diff 52.8 degrees
   * - input pair 90 um by 6 um
     - 13.1
     - 15.3
     - pm_diff 47 to 53 degrees
   * - input pair 108 um by 3.6 um, loads at 12 um
     - 12.6
     - 14.5
     - pm_diff 56.8 degrees at ff, cold
   * - input pair 99 um by 3.3 um, loads at 12 um, XM7 68 um (kept)
     - 13.0
     - 14.9
     - none

The kept design meets the stretch goal at the three corners but not at four
crossings (15.0 to 16.1 uVrms, the worst at ss, 1.08 V, 125 C). A larger
input pair needs Rz and Cc retuned to keep the phase margin.

Model, logic and flow
---------------------

These came up while building the real-number model's parameter extraction,
the shift register's testbench and its flow.

Compensating DAC bench stops on a wrong polarity
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The ``comp_dac`` bench quits when a tap has the wrong polarity and reads Cd
as a magnitude, so a cross-wired DAC would have crashed the model's
extraction instead of reaching the model. The extraction keeps that bench's
circuit but runs its own control block, which reads every weight with its
sign and Cd's charge from a signed admittance at the tap 0 drivers.

Testbench slot timer set once
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A ``realtime`` declared with an initial value inside the stimulus loop of a
static ``initial`` block takes that value only once, so every slot after the
first would have had the wrong length. Verilator's IMPLICITSTATIC warning
stopped the build. The variable is now declared once and assigned in the loop.

Reset at time zero not seen
~~~~~~~~~~~~~~~~~~~~~~~~~~~
With ``rst_n`` initialised low, Verilator sees no falling edge, so the
register was never reset and the bench reported six false mismatches. The
bench now starts with reset released and asserts it one slot in.

Mapped outputs without drivers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Yosys' ``check -assert`` reported all 24 outputs undriven because it did not
know the mapped cells' pin directions. The synthesis script now reads the
Liberty with ``read_liberty -lib`` before the RTL.

One clock inverter per flop
~~~~~~~~~~~~~~~~~~~~~~~~~~~
``dfflibmap`` gave each falling-edge flop its own clock inverter (48 cells).
``opt_merge`` after mapping brings it to 31 cells. The stock flow's own
synthesis still places twelve clock inverters, and timing holds with them.

Scratch files outside the run folder
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Yosys caches Liberty files under ``$TMPDIR`` and the flow's image step
creates ``XDG_RUNTIME_DIR``, so both wrote into /tmp. The flow script and
``make synth`` point both into their own output folder.

Model step boundaries computed two ways
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The end of a model step was ``index*h + h`` in one place and ``(index+1)*h``
in another, so with 12 steps a clock an edge on a boundary fell into
different steps for the register and the taps, and one tap missed a whole
clock. Both ends are now computed one way, and a 12-step test checks it.

Clipping charge depended on the step size
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
While the output was clamped at the step ends, the linear step had already
run it past the rail, so the node leak was wrong and y1 from reset moved by
6 mV with the step size. The model now takes an exact step in rail mode, and
8 and 64 steps a clock agree within 0.1 mV.

Model noise never advanced
~~~~~~~~~~~~~~~~~~~~~~~~~~
Verilator treated the random-number state, updated by a blocking assignment
in ``always_ff``, as a local variable, so every step drew the same number.
The generator is now a pure function and its state advances by a
non-blocking assignment.

Model messages in the sample stream
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
``$fatal`` printed on stdout, where the binary writes its samples. The
harness now keeps stdout for samples and sends every message to stderr.

Phase margin past 90 degrees
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
INT2's differential margin is 90.05 degrees at slow_cold, lifted by OTA2's
compensation zero, and the model refused it because two poles cannot show
it. The model now places the second pole from at most 89.5 degrees, which
puts it far past the unity-gain frequency.

A latched loop crashed the SNDR
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the compensating DAC cross-wired, the model's bitstream stuck and the
SNDR measurement stopped on a never-toggling record, so the model bench
crashed instead of failing its row. A stuck record carries no signal, and
the model now reports it at a floor of -100 dB.

Model clipped at the 3 dB range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first model clipped each integrator at ``out_range_v``, where the OTA's
incremental gain is 3 dB down. From reset at +0.5 FS the transistors take y1
to 0.97 V at fast_hot, but the model held it at 0.73 V, and y2 then differed
by 114 mV RMS before the bitstreams parted. ``int1_loop`` and ``int2_loop``
now also print ``out_swing_v``, where the gain is 40 dB down, and the model
clips there.

Model started its integrators at zero
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
During reset the input current flows through the closed reset switch, so
C1 and C2 hold that current times the switch resistance at the release. The
model started from zero, and y2 at the first decision was 41 mV low at
slow_cold. ``model_passives`` now measures both switches, and the model
starts each integrator from that drop.

Ideal FIR loop 1.4 dB below the review at 1 ns of jitter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The ideal FIR loop gives 77.3 dB at 1 ns against the review's 78.7 dB. The
compensating DAC shares the jittered falling edge, and its tap 0, which
switches on every bit change, puts a charge error into INT2 comparable in
band to the main DAC's (78.3 dB with the compensating taps held still). The
model keeps the shared edge, because that is the circuit, and the test stays
a listed expected failure. The locked 72 dB row holds by 4.5 dB.

Review repairs
--------------

Outermost taps early in the drawn array
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Each link track between a string's halves coupled about 33 fF to the tracks
of its neighbours, while the two outermost tracks saw a vss guard instead. The
taps with those tracks arrived 2.2 to 2.9 ns early at every corner, and with
the measured delays the FIR nulls were only 49.7 dB deep. A vss shield now
runs between every pair of tracks. At a 1 um track pitch each link carried
157 fF, more than twice its former load, so the shields went to a 2 um pitch,
where each link carries 64 to 67 fF. With the shields in place
the outermost links still carried 9 fF more than the inner ones, because
each link's Metal2 climbed only to its own track, and their taps ran 1.3 ns
late (57.2 dB). Every climb now runs up to the highest track, the delays at
typ lie between 21.5 and 21.8 ns, and the timed nulls are 63.5 dB deep at
worst over 20 samples at every corner (``signoff run
signoff/tap_array.toml``, slow_cold sample 13).

Synthesis hung on every attempt in a clean-clone run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the reruns in place, a clean-clone CI run with an empty environment had
all three synthesis attempts hang in ABC for their 300 s limits. The flow
script gave Yosys the run folder as TMPDIR, 66 characters long, and TERM was
unset; with a 7-character TMPDIR the same synthesis passed in 12 s. Synthesis
now gets a private scratch folder under /tmp with a short name, removed
afterwards, and the whole flow passed there with TERM unset in a folder of
the same length (setup slack 31.26 ns, hold slack 0.145 ns, no violations).

Fill blockage and Magic's extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The kit's fill blockage layers (x/23) were first drawn over the whole row and
its tracks. Magic reads them as obstruction types. Activ's blockage takes the
plane of the rppd body, so LVS found no resistor at all, and each metal's
blockage fills the gaps between wires, so the extraction lost their sidewall
capacitance (on the layout with a 1 um track pitch, the 4.1 pF of wiring
capacitance off the resistor bodies fell to 0.3 pF, and the timed
attenuation read high). Only the GatPoly blockage is drawn now, which costs
the extraction 64 fF of coupling between neighbouring resistor bodies, 2 % of
the body capacitance that Magic leaves on floating nodes. Activ fill keeps
1.1 um from poly, so none lands between the units, but metal fill over the
tracks is not blocked.

Agreement counted the trajectory after a tie
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first version of the tie rule skipped a differing decision taken within
three times the y2 RMS difference of zero and counted the next one. After a
tie the two loops have fed back different bits, so the next decision differs
clearly as a consequence, and the figure only moved by one clock (17 and 19
at typ, 8 at slow_cold and -0.5 FS, where the tie fell at clock 7). The
model now takes a forced bit at any clock, and at a tie the agreement runs
it again with the transistors' bit forced there. The first clear difference
then lay at clock 36 or later at typ and slow_cold for both inputs.

Comparator layout
-----------------

Drawing written to a file named dn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The layout script's loop over the two halves first named its bit variable
``output``, which replaced the path that ``klayout -rd output=...`` sets. The
drawing went to a file called ``dn`` in the project root, klayout exited 0
and ``make gds`` went on without a comparator GDS. The loop variable now has
another name.

Port pins past their metal
~~~~~~~~~~~~~~~~~~~~~~~~~~
The first drawing failed the kit's Pin.e and Pin.f rules, because the vdd pin
started at the edge of the well tie, where its Metal1 is inset, and the d and
dn pins stuck out of their short tracks. Centring the d pin between two strips
then put it on a 2.5 nm point, off the 5 nm grid. Every pin now sits inside
its metal at a fixed offset from a via.

Compensating DAC layout
-----------------------

These came up while drawing the compensating DAC and signing it off
extracted.

Fill blockage hid the resistors from LVS
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A ``NoFillerStack`` over the whole block made Magic lose every rppd and split
each tap inverter's gate into two nets, so LVS failed. Active blockage
(``Activ.nofill``) alone does this, while blockage on the metals does not.
The kit's deck also limits a GatPoly blockage to 400 by 400 µm (GFil.i), and
the block is 872 µm tall. The block is drawn without fill blockage.

KLU stalled the bench on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The extracted block needs KLU (13 s for the ``comp_dac`` bench at typ against
50 s without it), but with KLU the schematic stopped at the first tap 0 edge
with "timestep too small", whatever the tolerances. A shunt of 1e15 ohm on
every node (``rshunt``) lets both run and moves the weight error by about
1e-6 %.

Cd read 10 fF high on the drawn block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The bench drove its ac test from vrefp, which also moves the n strings of
taps 1 to 10, and in the drawn block their wires and bodies couple to outp.
Cd read 507 fF against 497 fF on the schematic, and tap 0's delay, which has
Cd's charge taken out, read 1.68 ns instead of 0.71 ns. Test currents into
the tap 0 drivers alone now read 499 fF.

Decimator
---------

These came up while adding the decimator to the digital block and taking the
block through the flow.

Routing off the cells' grid
~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first flow run of ``firdac_digital`` took 617 s. Pin access in global
routing took 2.5 minutes and five detailed routing passes 6.5 minutes,
because the platform's Metal1 to Metal5 tracks miss the cells' 0.48 µm site
and 0.42 µm row pitch. ``flow/make_tracks.tcl`` now puts those tracks on the
cells' grid and ``flow/fastroute.tcl`` sets a layer adjustment of 0.3. The
same run then took 283 s, with the slack within 25 ps of the first run and no
route violations.

Chopped first integrator
------------------------

These came up while putting the choppers into OTA1, the chop clock and the
reset synchroniser into the digital block, and chopping into the model. The
OTA figures are from ``int1_loop``, ``int1_noise`` and ``int1_chop`` on the
schematic, run with ``signoff sim signoff/firdac.toml BENCH --corner CORNER``.

Chopper phase cost at slow_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first cut (pair 30u x 1u, transmission gates of 10 um and 6 um at
L = 0.3 um, Rz 4.2 kOhm, Cc 1.1 pF) lost 13.2 degrees of differential phase
margin to the choppers at slow_cold. The gates are weakest at ss, 1.08 V,
-40 C (about 28.7 kOhm um), the Rz zero had pushed the slow_cold crossing up
to 60 MHz, and the output chopper's own capacitance sits on the first-stage
node. Wider output switches made it worse (21 degrees at typ with 60 um).
Rz of 1.3 kOhm, which brings the slow_cold crossing down to 26 MHz, Cc of
1.2 pF and 10 um cascodes gave 6.07 degrees at slow_cold and 2.7 to 3.4
degrees everywhere else. Further attempts: pair areas of 21, 32, 42, 60 and
80 um2 cost 5.5, 6.0, 6.1, 6.7 and 9.8 degrees at slow_cold; Cc of 1.4 pF
5.25 degrees and 1.6 pF 5.14 degrees, with the loop crossing down to 12.8
MHz at ss, 1.08 V, 125 C; gates with more PMOS 8.2 degrees; longer gates
worse. The 5 degree row stays open in ``signoff/pending`` with 6.07 degrees.

Unchopped noise against phase margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A pair of 14u x 0.5u with 23u x 2u loads kept the chopper cost at 4.7
degrees or less, but its 1/f noise put the unchopped estimate at 53.5 uVrms
at typ and 61 uVrms at fast_hot, which would take the unchopped SNDR below
80 dB. The pair is 28u x 1.5u (42 um2, was 327 um2) and the loads 46.4u x
4u (186 um2, was 1670 um2). The specification's unchopped estimate rose from
13.0, 11.7 and 14.9 uVrms (typ, slow_cold, fast_hot) to 26.2, 23.3 and 30.5
uVrms, and 31 to 33 uVrms at the crossings, so the stretch row inband_noise
is now missed. That is the trade of chopping: the chopped estimate, the white
part of the same fit, reads 9.1 to 13.0 uVrms, and the unchopped SNDR on the
model is held at 80 dB at every corner and crossing by its own rows.

Residual offset at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~
The chopped INT1 first read up to 130 uV of residual input offset at
fast_hot (4 of 20 samples over 50 uV). The start-up clamps on the second
stage side of the output chopper leak at 125 C, and their mismatch is not
chopped. The clamps now sit on the first-stage drains inside the chopper, and
the worst sample reads 47.2 uV.

Chopped bench run time
~~~~~~~~~~~~~~~~~~~~~~
The first ``int1_chop`` took 105 s a run, and it runs 60 times in CI. A DC
feedback resistor of 2 Rin across C1, a settling time of 35 clocks and one
whole chop period, and a ``.nodeset`` on the chop driver bring it to 45 to
56 s.

Loop benches without an operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With two loops in one deck (the OTA with and without choppers)
``int1_loop`` lost its operating point at ff, 1.08 V, 125 C, and in some
sizings its first transient step failed with the 1 H feedback inductors. A
``.nodeset`` and 1 mH for the operating-point transient fixed both. The
``startup`` bench then stopped with "timestep too small" at the bias input at
typ, which ``rshunt`` of 1e12 ohm fixed.

Verilator starts every flop at zero
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The synchronised reset then starts low without any falling edge, and no
flop resets until a clock edge comes. The testbenches run clock edges in
reset before they start checking.

Reset test that passed a broken decimator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the decimator's phase counter left out of reset, Icarus took the
unknown comparison as false, so ``valid`` stayed low but known and the test
passed. The reset test now also counts flagged words and fails when none
arrive.

Aliasing record too short
~~~~~~~~~~~~~~~~~~~~~~~~~
At 2^18 decisions the aliasing figure scattered by 0.15 dB over four tone
phases, because the aliased noise adds to the in-band noise bin by bin. The
bench runs 2^22 decisions, where the scatter is 0.047 dB.

Logic tests spent their time compiling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
``tests/test_logic.py`` took 7 min 17 s, almost all of it C++ compilation:
the decimator testbench's triple loop for its weights unrolled into 10 MB of
C++. It now builds the weights with three moving sums, Verilator's runtime is
compiled once for all tests, and the builds run two at a time, which brings
the file to 1 min 13 s with every case kept.

Tap benches at both edges
~~~~~~~~~~~~~~~~~~~~~~~~~
Timing the falling edge of every tap as well as the rising one at
``reltol`` 1e-6 made the ``taps`` run take 30.3 s instead of 16.1 s. At 1e-5
it takes 11.1 s, and against 1e-6 the weights move by less than 4e-7 of
their value, the delays by less than 0.6 ps and every row's figure by less
than 0.01 dB (typ, slow_cold and two mismatch samples).

Model offset test
~~~~~~~~~~~~~~~~~
The first expected value of the chopped offset test left out the step of y1
by twice the offset at each chop edge, where the summing node's offset turns
over. The step is real, and the expected value now includes it.

Decision timed against the wrong clock edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The chopped modulator at fast_hot (``doc/corners_chopped.rst``) stopped in
its post with "a comparator decision comes after the falling clock edge".
The comparator decides in 1.1 to 1.3 ns there, so one decision and its clock
edge fell between the same two time points of the trace, and interpolation
put d's crossing 0.07 ns ahead of the clock's, against the edge before. A
crossing up to 2 % of a period ahead of an edge now counts from that edge.
Read again from the same trace (``SIGNOFF_DIR=build/corners/modulator_chopped/spec/modulator/fast_hot_chop_en_1.0_vin_0.5
python3 benches/modulator_post.py``), the run gives a mean error of
0.00096 FS, a y2 peak of 0.341 V, switch edges 5.83 to 6.42 ns after the
rising edge and a slowest decision of 1.32 ns.

Start-up run stopped by the solver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The clean-clone CI run of commit e5472fd failed the ``startup`` row: at
slow_cold the run from both outputs high stopped at 4.88 us with "timestep
too small" at ``ibias``, long after both integrators had recovered (689 ns),
so the run gave no value. The ideal 10 uA source drove the bias mirror's
diode stack with only the devices' own capacitance on that node. The bench
now puts 200 fF of pin wiring on ``ibias``; the same deck then runs to 6 us
at every corner and crossing, 689 ns at slow_cold and 895 ns at worst
(``signoff sim signoff/firdac.toml startup``, fast_hot).
