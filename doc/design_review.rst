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
       ``make signoff`` the fault ``comp_crosswired`` fails ``sndr``; run by
       hand at typ it printed ``sndr_db = -100`` (a latched loop) before the
       model clipped at the OTA swing, and the model test on the design
       parameters gives below 40 dB.
   * - DR5
     - One tap string two units short gives 41.7 dB and passes, so it is no
       fault; a schematic patch cannot reach an extracted array.
     - CI fails
     - The circuit faults are OTA1's Miller capacitor to the wrong output and
       cross-wired compensating taps; the layout fault is a string four units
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
     - ``ota1_offset`` and ``comparator_offset``. The model takes the signed
       offsets of OTA1 and the comparator from ``int1_offset`` and
       ``comparator_offset`` at its corner and sample.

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
