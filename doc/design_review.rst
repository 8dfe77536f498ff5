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
     - pending: the model is not built yet.
   * - DR5
     - One tap string two units short gives 41.7 dB and passes, so it is no
       fault; a schematic patch cannot reach an extracted array.
     - CI fails
     - The circuit faults are OTA1's Miller capacitor to the wrong output and
       cross-wired compensating taps; the layout fault is a string four units
       short.
     - ``tests/test_measure.py`` checks that such a string gives 33.8 dB; the
       faults are pending until their parts exist.
   * - DR6
     - Tap on-resistance is worst at ss, 1.08 V, 125 C with bcs passives,
       outside the locked corners.
     - misses the 1% requirement inside the range
     - Size the tap devices at that crossing.
     - The ``taps`` bench run by plain ngspice at ss, 1.08 V, 125 C with bcs
       passives gave 0.30%. The crossed corners as a whole are still to run.
   * - DR7
     - A model whose integrators never clip stays wrong for hundreds of clocks
       after an overload.
     - degrades model records above 0.9 FS
     - Clip each model integrator at the linear range that ``int1_loop`` and
       ``int2_loop`` print as ``out_range_v``.
     - pending: the model is not built yet.
   * - DR8
     - The RC spread was labelled backwards and left out the rppd temperature
       coefficient.
     - degrades margin
     - The loop must be stable and within 3 dB of its nominal SQNR for
       integrator gains from 0.81 to 1.25.
     - ``make loop`` prints pole radius and SQNR over that span: poles within
       0.84, SQNR from 83.2 to 87.0 dB against 86.3 dB nominal. The low end
       sits 3.1 dB below nominal, within the spread of a single 65,536-point
       estimate, so the margin is not shown yet.
   * - DR9
     - Nobody had timed a 160-clock transistor run.
     - CI time
     - One rppd instance a string, only the measured nodes saved.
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
     - pending: the tap array is not drawn yet.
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
     - ``ota1_offset`` and ``comparator_offset``; passing the comparator
       offset to the model is pending with the model.
