Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the
specification and by small numerical models of the ideal loop. A second
reading of the plan added the cases R1 and R2. Each finding below names the
run or test that now covers it. Nothing in the specification was eased to
close a finding.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The compensating DAC puts its weight sum times the mean bit into INT2 at
       DC, so without help y1 carries about 7.5 times the input and clips at
       -3 dBFS with any sensible C1.
     - blocks the function
     - Input feedforward Rff into INT2's summing nodes, weighted with the sum
       of the compensating weights. At this design point Rff equals Ru.
     - ``make loop`` prints peak y1 and y2 at +0.5 FS, -0.5 FS and -3 dBFS over
       the integrator gain span; the ``modulator`` bench prints ``y1_peak_v``
       and ``y2_peak_v``; ``tests/test_loop.py`` checks that y1 has no DC.
   * - DR2
     - With C1 and C2 open at DC both OTAs start on a rail and recover inside
       the mean window.
     - misses mean_pos
     - Reset switches across C1 and C2 on ``rst_n``, the shift register loads
       0101..., and the benches release reset just after a falling edge.
     - The ``modulator`` bench prints ``y1_settle_clock``, the first clock
       from which y1 stays within 0.15 V. The review expected 16 clocks, but
       the ideal loop started from the same reset word needs 24 at +0.5 FS
       (15 at -0.5 FS), because the FIR DAC takes 12 clocks to follow a step
       from mid-scale (``make loop``). The own row ``y1_settle`` holds it to
       32, so y1 is settled when the mean window opens at clock 33.
   * - DR3
     - A signed mean error with only a maximum passes a dead modulator.
     - a row that cannot fail
     - The mean error is absolute, and the post script refuses a short or
       never-toggling bitstream.
     - ``tests/test_measure.py`` and ``tests/test_waveform.py``: all zeros at
       +0.5 FS and all ones at -0.5 FS give 1.5, offsets of +0.02 and -0.02 FS
       give 0.02, short and dead records fail.
   * - DR4
     - A model that takes the compensating weights from the loop script cannot
       see a cross-wired compensating DAC.
     - CI fails
     - The model must extract the signed compensating weights, Cd/C2, Cff/C2,
       R2 C2, Rin C1 and Rff from the netlist at its corner.
     - The ``model`` bench measures every parameter with the block benches at
       its corner through signoff's netlist (``firdac/extract.py``), and
       nothing comes from the loop script. ``tests/test_extract.py`` flips one
       compensating tap in a copy and sees only its weight change sign. Under
       ``make signoff`` the fault ``comp_crosswired`` fails ``sndr``. Since
       the compensating DAC is drawn, that fault is a patch to its layout
       script that takes the strings of taps 1 to 10 to the other side's
       output rail; run by hand at typ the model printed ``sndr_db = 9.0``,
       and ``signoff/comp_dac.toml`` catches the same patch in LVS.
   * - DR5
     - One tap string two units short gives 41.7 dB and passes, so it is no
       fault; a schematic patch cannot reach an extracted array.
     - CI fails
     - The circuit faults are OTA1's Miller capacitor to the wrong output and
       cross-wired compensating taps (drawn into the compensating DAC's
       layout since it is drawn); the layout fault is a string four units
       short.
     - ``tests/test_measure.py`` checks that such a string gives 33.8 dB. The
       faults ``miller_cap_wrong_output`` and ``comp_crosswired`` are caught
       in ``signoff/firdac.toml``, ``short_string`` in
       ``signoff/tap_array.toml``.
   * - DR6
     - Tap on-resistance is worst at ss, 1.08 V, 125 C with bcs passives,
       outside the locked corners.
     - misses the 1% requirement inside the range
     - Size the tap devices at that crossing.
     - The ``taps`` bench at the crossing ``ss_low_hot_bcs`` in ``make corners``
       (``doc/corners.rst``).
   * - DR7
     - A model whose integrators never clip stays wrong for hundreds of clocks
       after an overload.
     - degrades model records above 0.9 FS
     - Clip each model integrator at the linear range that ``int1_loop`` and
       ``int2_loop`` print as ``out_range_v``.
     - Clipping at ``out_range_v`` (the 3 dB point of the incremental gain)
       held y1 at 0.73 V at fast_hot while the transistors reach 0.97 V from
       reset, and y2 then differed by 114 mV RMS. The same sweep now also
       prints ``out_swing_v``, where the gain has fallen 40 dB, and the model
       clips there. Against the transistors at +0.95 FS at typ
       (``signoff sim signoff/firdac.toml agreement --corner typ --at
       vin=0.95``) the means differ by 0.0024 FS and the bitstreams first
       differ at clock 114 (clock 78 with the old clip). An overload step was
       not run.
   * - DR8
     - The RC spread was labelled backwards and left out the rppd temperature
       coefficient.
     - degrades margin
     - The loop must be stable and within 3 dB of its nominal SQNR for
       integrator gains from 0.81 to 1.25.
     - ``make loop`` prints pole radius and SQNR over that span, the SQNR as
       the power mean of eight records with the tone at spread phases. The
       ideal loop gives 82.3 dB at gain 0.81 against 85.9 dB nominal, so the
       3 dB aim is missed by 0.6 dB at the low end. The binding figure is the
       model's SNDR, 83.2 dB at worst (slow_cold, passives wcs).
   * - DR9
     - Nobody had timed a 160-clock transistor run.
     - CI time
     - Only the measured nodes saved, and KLU once the extracted tap array is
       in the deck.
     - The README records the CPU time and step count of a typical run and
       the wall time of CI.
   * - R1
     - Every row runs on the schematic in a configuration of kind models, so
       an extracted tap array with one string drawn at 8 Ru (33.8 dB) would
       never be checked.
     - misses fir_attenuation unseen
     - The drawn tap array gets its own configuration of kind analog with
       DRC, LVS and the ``taps`` bench on the extracted netlist at every
       corner with 20 mismatch samples, held to 40 dB.
     - ``signoff/tap_array.toml``: DRC, LVS, extraction and the ``taps``
       bench on the extracted array, 20 samples at every corner (the own row
       ``fir_attenuation_corners``, because the locked row samples at typ
       alone). ``signoff/firdac.toml`` simulates the same extracted array.
   * - R2
     - No bench applied mismatch to the amplifiers, so an untrimmed OTA1
       offset (doubled at the input by 1 + Rin/Rdac) could break the 0.03 FS
       mean unseen.
     - misses mean_pos unseen
     - The ``int1_offset`` bench measures OTA1 offset under 20 fixed-seed
       mismatch samples at every corner, held to 7.5 mV by the own row
       ``ota1_offset``. The ``comparator_offset`` bench does the same for the
       comparator, held to its 20 mV budget, and the model must take the
       sampled comparator offset from it.
     - ``ota1_offset``, and ``comparator_offset``, which since the comparator
       is drawn runs in ``signoff/comparator.toml`` on the extracted block.
       The model takes the signed offsets of OTA1 and the comparator from
       ``int1_offset`` and ``comparator_offset`` at its corner and sample.

Second round
------------

After the first transistor cut landed, its netlists and waveforms were read
against the remaining plan. Every finding was checked by a run before the
plan was fixed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR10
     - At ss, 1.08 V, 125 C OTA1's common-mode loop ran out of range and its
       loaded gain fell to 51.7 dB, with output ranges of 0.37 V (OTA1) and
       0.43 V (OTA2). At ff, 1.08 V, 125 C OTA1 kept 61.5 dB.
     - misses ota1_gain inside the range
     - OTA1's CMFB steers a share of the tail current, its loads are fixed,
       and its second stage is wider and shorter. OTA2's CMFB devices are
       short and its Miller capacitor larger. OTA1 now keeps 71.1 dB there.
     - Own rows ``ota1_gain_crossed``, ``int1_pm_diff_crossed``,
       ``int1_pm_cm_crossed``, ``int1_range_crossed``, ``int2_gain_crossed``,
       ``int2_pm_diff_crossed``, ``int2_pm_cm_crossed`` and
       ``int2_range_crossed`` run slow_cold and fast_hot at 1.08 V and 125 C
       in CI. ``make corners`` runs the five crossings of the plan.
   * - DR11
     - y2 peaked at 0.64 to 0.72 V in the mean window, above OTA2's range.
     - degrades margin
     - C2 is 8 pF, which halves y2 with every other INT2 component unchanged.
       That left a 0.6 V kick after each tap 0 transition, because Cd handed
       its charge to INT2 within the inverter edge. A 50 kOhm resistor in
       series with Cd spreads it over 25 ns, and the peak fell to 0.31 V.
     - Own rows ``int2_range`` and ``int2_range_crossed`` (at least 0.45 V)
       and ``y2_peak`` (at most 0.36 V, at every corner).
   * - DR12
     - The kit's rppd model shows no line delay, so the loop's tap delays
       were never simulated.
     - the loop's delay is not simulated
     - Main strings are twelve drawn units, R2 four segments, the
       compensating taps four or eight segments, the CMFB sense resistors
       four. The benches measure each tap's delay, and ``make loop`` takes
       them, with Cd's lag, into the loop.
     - ``taps`` and ``comp_dac`` print every delay. On the schematic the
       delays cost 0.5 dB of SQNR at nominal and the largest pole is 0.86,
       inside the 1 dB and 0.9 bounds, so the loop was not reshaped.
   * - DR13
     - 1 us slots read the 3.3 MOhm tap 3% low once it is segmented.
     - CI fails; the model reads a wrong weight
     - 4 us slots, and weight and delay by charge integration.
     - ``tests/test_measure.py``: a distributed RC line gives its DC weight
       to 1e-10 and its delay RC/6; ``comp_weights`` and
       ``comp_weights_crossed``.
   * - DR14
     - Under a layout fault only labelled nets can be probed.
     - a check that cannot show its figure
     - Every port and every inverter output is labelled on metal in the top
       cell.
     - The layout fault ``short_string`` fails lvs; run by hand at typ, its
       ``taps`` bench printed 33.83 dB.
   * - DR15
     - A DC mean cannot see the loop's dynamics.
     - the agreement check cannot fail for errors the SNDR rows depend on
     - Own rows from the agreement runs: first differing clock and RMS
       difference of y2.
     - ``agreement_first_clock`` (at least 14) and ``agreement_y2`` (at most
       50 mV, over the clocks up to the first difference, where both loops
       have fed back the same bits) at every corner. On the first typ run,
       halving the compensating weights, dropping compensating tap 0 or Cd,
       or doubling k2 in the model gave a first difference at clock 13 and
       y2 differences of 72 to 410 mV, against 18 and 22 mV as extracted.
       Starting the model's integrators from their reset switches' drop took
       that to 8 to 13 mV at the three corners.
   * - DR16
     - Jitter drawn independently for each tap misses two locked rows.
     - misses sndr_jitter_1ns and nrz_penalty through an unfair model
     - One draw per falling edge shared by every tap and Cd, one per rising
       edge at the comparator.
     - ``tests/test_model.py``: twelve taps on one displaced edge give
       dt/T (d[n] - d[n-12]) / 12 of the full-scale charge, the NRZ tap
       dt/T (d[n] - d[n-1]). The ideal NRZ loop gives 56.1 dB at 1 ns. The
       ideal FIR loop gives 77.3 dB, 1.4 dB below the review's figure,
       because the compensating taps and Cd share the jittered edge; that
       test stays a listed expected failure. The locked rows hold at every
       corner with 76.5 dB and a 20.3 dB penalty at worst.
   * - DR17
     - The power figure took credit for the current that vrefn sinks.
     - understates power
     - Each source's delivered power counts as positive.
     - ``tests/test_waveform.py``: 20 uA more into vrefn raises the figure by
       4 uW; ``power`` in CI.

Third round
-----------

With the specification signed off, the landed design was read again (the
netlists, the typ waveforms, the drawn tap array and its extraction, the
sign-off reports of a clean-clone run), the drawn layout and the model were
checked against the circuit, and the plan for the later work (the sinc-cubed
decimator, the chopped first integrator and further drawn blocks) was read
against the specification. DR21, DR22 and the chopper parts of DR25 and DR27
were closed with the chopped first integrator.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR18
     - In a clean-clone CI run yosys and its ABC process slept on their
       pipes for the whole time limit, and the flow rows had no value.
     - CI fails at random
     - ``firdac/flow.py`` runs the synthesis stage on its own in a process
       group with a 300 s limit (it takes 8 to 12 s), kills the group on a
       hang, reruns it at most twice with each rerun logged and fails on a
       third hang. A clean-clone run with an empty environment then hung on
       all three attempts: ABC hangs when TMPDIR is long and TERM unset, and
       the script had set TMPDIR to the run folder. Synthesis now gets a
       short private TMPDIR under /tmp.
     - ``tests/test_logic.py``: a stand-in synthesis that never returns is
       rerun twice and fails, one that returns on its second attempt passes,
       one that fails is not rerun, and the scratch folder is short and
       removed. The ``flow`` bench in CI.
   * - DR19
     - The two outermost link tracks of the drawn tap array saw a vss guard
       while the others coupled to their neighbours, so taps 0 and 11 led
       by 2.2 to 2.9 ns and the timed nulls were 49.7 dB deep.
     - degrades margin; a false claim
     - A vss shield between every pair of link tracks at a 2 um pitch, and
       every link's Metal2 climb run up to the highest track, so every link
       carries the same wiring.
     - Own row ``timed_attenuation`` in ``signoff/tap_array.toml`` (at least
       55 dB, 20 samples at every corner), 63.5 dB at worst. The extracted
       delays at typ lie between 21.5 and 21.8 ns.
   * - DR20
     - Nothing checked the common-centroid placement, the port texts were on
       the pin layers only, and the row had substrate ties under half its
       length, one dummy at each end and no fill blockage.
     - degrades matching silently
     - Port texts on the text layers too, a substrate ring, two dummies at
       each end and a GatPoly fill blockage over the row and its tracks.
       The Activ and metal blockages are not drawn, because Magic reads them
       as obstructions that remove the resistors or the sidewall capacitance
       from the extraction (``signoff/pending``).
     - ``tests/test_layout.py`` traces every string through the drawn GDS
       and checks its centroid; a copy with the right halves of p0 and p1
       exchanged (``tests/cases/tap_array_halves_exchanged.patch``) reads
       offsets of ±8.4 um and fails. The same test checks the blockage. The
       comparator and compensating DAC have placement tests of their own.
   * - DR21
     - The chopper switches in series with OTA1's inputs and first-stage
       outputs form poles inside INT1's loop.
     - misses int1_pm_diff
     - The pair shrinks to 28u x 1.5u, so a transmission gate of 16 um at
       L = 0.3 um keeps its pole far out; Rz of 1.3 kOhm and Cc of 1.2 pF
       keep the slow_cold crossing at 26 MHz. ``int1_loop`` builds the same
       loop around a copy of the core without choppers and prints both
       margins.
     - Own rows ``chopper_pm_cost`` and ``chopper_pm_cost_crossed`` (at most
       5 degrees): 2.7 to 3.4 degrees, but 6.07 at slow_cold, which stays
       open in ``signoff/pending``. The INT1 rows hold with the choppers in
       place at every corner and crossing.
   * - DR22
     - A drawn ``ota`` would extract flat, and the loop benches would keep
       simulating the schematic halves.
     - a row that reports the wrong source
     - ``ota_core`` and ``ota_cmfb`` (and ``ota2_core``, ``ota2_cmfb``) are
       the listed cells, with vcmfb and start as ports; ``ota`` and ``ota2``
       are wrappers that the decks include.
     - ``signoff/firdac.toml``; ``int1_loop`` and ``int2_loop`` open the
       common-mode loop between the two cells.
   * - DR23
     - The SNDR function used the symmetric Hann window, whose leakage reads
       a clean coherent tone on 2048 points as 73.7 dB.
     - a row that fails a correct design
     - The periodic Hann window, and a one-sided decimator row.
     - ``tests/test_measure.py``: a clean coherent tone on 2048 points reads
       above 100 dB, a tone with flat noise of 70 dB SNDR reads within
       0.3 dB. ``decimator_sndr``.
   * - DR24
     - New drawn blocks and chopped runs push CI past 30 minutes.
     - CI time
     - ``make signoff`` runs the configurations side by side, the
       modulator's on every core and each drawn block's on two.
     - CI wall time in the README: 2,081 s on a clean clone, about five
       minutes over the aim, which stays open in ``signoff/pending``.
   * - DR25
     - All-ones runs of 97 clocks reach full scale in only 5 of 32
       alignments of the decimator; the compensating DAC cannot be built
       from whole 50 kOhm units; the chopper fault and the mode change are
       planned wrongly.
     - minor
     - Decimator testbench runs of at least 125 ones and zeros, each
       alignment reached; compensating taps drawn with their own segment
       lengths. The chopper fault shows only while chopping (DR35), and the
       mode change is judged on the y1 and y2 peaks after it.
     - ``benches/firdac_decimator_tb.sv`` counts a phase that never reaches
       full scale as a failure; ``signoff/comp_dac.toml``; the fault
       ``chopper_straight``; the mode change in ``doc/corners_mode_change.rst``.
   * - DR26
     - Against the typ transistor run at -0.5 FS the model first differed at
       clock 12, on a decision a few mV from zero, so agreement_first_clock
       rested on ties.
     - a row that fails a correct model
     - The agreement runs at +0.5 and -0.5 FS at typ. A differing decision
       with either loop's y2 within three times the y2 RMS difference of
       zero is a tie: the model is run again with the transistors' bit
       forced there, so neither the tie nor the trajectory it starts counts.
     - Own rows ``agreement_neg``, ``agreement_first_clock_neg`` and
       ``agreement_y2_neg``; ``tests/test_agreement.py`` with a stand-in
       loop whose only difference is a 4 mV threshold.
   * - DR27
     - The jitter rows rest on the model alone, the taps are timed on rising
       edges only, and clock_hz and full_scale_v were written as extracted
       though they were constants of the Python code.
     - the model's main claims are not correlated
     - The clock and full scale are read from the modulator deck
       (``.param tclk`` and ``full_scale``). The ``edge_shift`` bench moves
       one falling clock edge 3 ns late on transistors and in the model from
       the same reset and compares the y1 and y2 steps. The ``taps`` and
       ``comp_dac`` benches time the rising and the falling edge of every
       tap, and the model applies each tap's rising lag after a 0 to 1 edge
       and its falling lag after a 1 to 0 edge.
     - Own rows ``edge_shift_y1`` and ``edge_shift_y2`` (at most 10 %, first
       run 3.0 and 2.7 %); ``tests/test_extract.py``, ``tests/test_posts.py``
       and ``tests/test_model.py`` with unequal edges in both orders. The
       skew of the register's output buffers is not yet in the model
       (``signoff/pending``).
   * - DR28
     - The agreement's model ran with INT1 noise against a noiseless
       transient, and seven model errors worth up to 1 dB pass the
       agreement.
     - minor
     - The agreement's model runs without noise, and the README says what
       the 160-clock agreement resolves.
     - ``agreement``; the README's model section.

Fourth round
------------

The landed decimator, comparator and compensating DAC were read again with
the plan for the digital interface, the chopped first integrator and the
drawn amplifiers. DR34 and DR39 to DR43 concern the drawn blocks and stay
open with them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR29
     - After reset the decimator flagged its first three words valid,
       though they were partial sums that counted the register's reset bit
       as a decision (3625, 25054, 32761, then 32768 for all ones).
     - a wrong output at start
     - ``valid`` stays low for the first three words after the release, so
       the first flagged word is the fourth, the first whose three windows
       hold only decisions taken after the release.
     - ``benches/firdac_decimator_tb.sv`` checks the first flagged word
       after every reset (row ``decimator_bench``); the testbench fails
       with valid on the third or the fifth word.
   * - DR30
     - With the decimator fed from qn[0] every word was negated, yet every
       sign-off row passed.
     - a wiring error passes sign-off
     - The decimator bench compares every word of the whole digital block
       with an exact sinc-cubed sum of the block's own input bits.
     - Own row ``decimator_words`` (0 differing words);
       ``tests/test_decimator.py`` with negated words.
   * - DR31
     - The capture rule for ``word`` and its 17-bit format stood only in a
       comment of the flow's constraints.
     - an interface that a user can misread
     - The datasheet gives the word interface as a timing table.
     - ``doc/datasheet.rst``, Word interface; ``tests/test_datasheet.py``.
   * - DR32
     - Every flop reset asynchronously and nothing synchronised the release,
       so an rst_n from a pin not timed to clk could release the register
       and the decimator on different edges.
     - a start that depends on the user's timing
     - rst_n is asserted at once and released through two flops on the
       falling edge (``rst_sync_n``, which also drives the integrators'
       reset switches) and one more flop on the rising edge after it for
       the decimator and the chop clock.
     - ``benches/firdac_sr_tb.sv`` and the decimator testbench release
       rst_n at random points of the clock; the Icarus reset test; the
       ``shift_register`` bench on the co-simulated logic.
   * - DR33
     - With the synchroniser the loop starts 1.5 to 2.5 clocks after the
       bench's rst_n, so counting from rst_n shifts every transistor bit
       against the model.
     - breaks signed-off rows
     - The modulator bench saves ``rst_sync_n``, the post and the agreement
       count clock 1 from its release, and the transient runs three clocks
       longer (27.14 us). The bench releases rst_n inside the clock's high
       phase, on no edge.
     - ``tests/test_waveform.py`` counts from the synchronised release with
       rst_n released two clocks earlier; the locked mean rows and the
       agreement rows.
   * - DR35
     - The planned chopper fault (one input-chopper switch on the wrong
       phase) breaks INT1 with chopping off too.
     - a fault that tests the wrong thing
     - The planted fault wires the input chopper's crossed pair straight,
       so with chopping on OTA1 sees positive feedback half of each chop
       period and with chopping off the crossed switches are open.
     - Fault ``chopper_straight`` on ``int1_chop_offset_nominal`` (the patched copy
       reads about 369 mV); ``int1_loop`` passes every row with the patch.
   * - DR36
     - Chop edges a flop and two gates after the rising edge would move the
       switches while the comparator regenerates, and Cff carries the step
       into y2.
     - disturbs close decisions
     - The chop driver delays the chop state through sixteen kit delay cells
       before break-before-make NOR gates, so the switches move 5.5 to
       8.9 ns after the rising edge (int1_chop at the three corners),
       after the slowest decision and long before the falling edge.
     - Own rows ``chop_switch_early``, ``chop_switch_late`` and
       ``chop_nonoverlap`` on ``int1_chop`` at every corner; in the chopped
       modulator run ``chop_margin`` (switch edge less the slowest decision,
       at least 0.5 ns) and ``chop_edge_late``, at typ in CI and at every
       corner in ``doc/corners_chopped.rst``.
   * - DR37
     - CI was at 1,490 to 2,081 s before the chopped integrator, which adds
       a chopped modulator run, 60 chopped INT1 runs and chopped model runs.
     - CI time
     - The chopped corners and the mode change stay outside CI; the 160-clock
       run time before and after the choppers is measured side by side.
     - The README's run time section; ``ci_wall_time`` in
       ``signoff/pending`` while the aim is missed.
   * - DR38
     - The decimator_sndr row credits the droop's removal of band-edge
       noise, so aliasing could cost about 1 dB before it fails.
     - a row that cannot see its fault
     - The aliasing alone: the decimated words against the same bitstream
       through the same sinc-cubed response at fs without decimation, the
       worst of four tone phases on 2^22-decision records.
     - Own rows ``decimator_aliasing`` (at most 0.3 dB, 0.174 dB) and
       ``decimator_aliasing_scatter`` (at most 0.1 dB, 0.047 dB).
   * - DR44
     - A 0 dBFS sine overloads the loop, and SNDR counts noise from 281 Hz,
       the noise row from 1 Hz. Neither was written down.
     - misleads a user
     - Stated in the README and the datasheet.
     - Both Ports tables and both SNDR texts.
