.. Written by firdac/datasheet.py (make datasheet) from the last sign-off run
   and the model; do not edit by hand.

giebel-firdac datasheet
=======================

giebel-firdac is a second-order, single-bit, continuous-time delta-sigma
modulator on IHP SG13G2 for a 24 kHz audio and sensor band. It samples at
6.144 MHz (OSR 128) and feeds its bit back through a 12-tap semi-digital FIR
DAC, so clock jitter costs far less than with an NRZ DAC. Full scale is
0.8 V differential peak around vcm = 0.6 V.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - vdd
     - Temperature
     - Resistors, capacitors
   * - typ
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - fast_hot
     - ff
     - 1.32 V
     - 125 C
     - bcs

Every row also holds where it is marked crossed, at ss and ff with 1.08 V
and 125 C.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Notes
   * - inp, inn
     - analog in
     - vcm ± 0.4 V
     - Full scale is 0.8 V differential peak. A sine is taken up to -1 dBFS, and a 0 dBFS sine overloads the loop.
   * - clk
     - digital in
     - 0 / vdd, 6.144 MHz
     - comparator on the rising edge, shift register on the falling edge
   * - rst_n
     - digital in
     - active low, any timing
     - resets both integrators and loads 1010_1010_1010 into the register; released through a synchroniser
   * - chop_en
     - digital in
     - 0 / vdd, any timing
     - high chops OTA1 at fs/24 = 256 kHz, low holds both choppers straight
   * - dout
     - digital out
     - 0 / vdd
     - the modulator bit, valid after each falling edge
   * - vrefp, vrefn
     - reference
     - 1.0 V, 0.2 V
     - DAC references
   * - vcm
     - reference
     - 0.6 V
     - common mode
   * - ibias
     - bias in
     - 10 µA
     - into the bias mirror

Sign-off figures
----------------

Each figure is the worst over the three corners, every mismatch sample and every
crossing that its row runs, from ``make signoff`` at commit
40c55f8. Schematic rows simulate every block from its schematic, and the
tap array, the comparator and the compensating DAC from their extracted layouts wherever
the bench contains them. Model rows run the real-number model with parameters taken from
the block benches at the same corner. Their SNDR counts the noise from 281 Hz, the third bin
of the 2^16-decision record, to 24 kHz, so INT1's unchopped 1/f noise below 281 Hz, which the
in-band noise row integrates from 1 Hz, is not in it.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Worst
     - Where
     - Source
   * - agreement_first_clock
     - first clock at which the model's and the transistors' bitstreams differ from reset at +0.5 FS, counting only decisions where both loops' y2 lies more than three times the y2 RMS difference from zero (at a closer one the model is run again with the transistors' bit forced there); halving the compensating weights, dropping compensating tap 0 or Cd, or doubling k2 in the model each flip the first 0 decision at clock 13
     - ≥ 14
     - 50
     - typ
     - transistors and model
   * - agreement_y2
     - RMS difference of y2 at the decisions up to the first clock at which the bits differ at all, where both loops have fed back the same bits; first run at typ: 22 mV as extracted against 72 mV with Cd dropped and 350 to 410 mV with halved compensating weights, compensating tap 0 dropped or k2 doubled
     - ≤ 0.05 V
     - 0.01365
     - fast_hot
     - transistors and model
   * - agreement_neg
     - |model mean - transistor mean| at -0.5 FS, both from reset, over the same window
     - ≤ 0.02 FS
     - 0.001442
     - typ vin=-0.5
     - transistors and model
   * - agreement_first_clock_neg
     - first clearly differing clock, as agreement_first_clock, from reset at -0.5 FS
     - ≥ 14
     - 44
     - typ vin=-0.5
     - transistors and model
   * - agreement_y2_neg
     - RMS difference of y2 at the decisions up to the first differing clock, as agreement_y2, from reset at -0.5 FS
     - ≤ 0.05 V
     - 0.002569
     - typ vin=-0.5
     - transistors and model
   * - agreement_chop
     - |model mean - transistor mean| at +0.5 FS with OTA1 chopped at fs/24 on both, from reset, over the same window
     - ≤ 0.02 FS
     - 0.001442
     - typ chop_en=1 vin=0.5
     - transistors and model
   * - agreement_first_clock_chop
     - first clearly differing clock, as agreement_first_clock, with OTA1 chopped at fs/24 on both; the first chop edge comes at clock 15
     - ≥ 14
     - 50
     - typ chop_en=1 vin=0.5
     - transistors and model
   * - agreement_y2_chop
     - RMS difference of y2 at the decisions up to the first differing clock, as agreement_y2, with OTA1 chopped at fs/24 on both
     - ≤ 0.05 V
     - 0.006512
     - typ chop_en=1 vin=0.5
     - transistors and model
   * - edge_shift_y1
     - one falling clock edge 3 ns late, from the same reset at +0.5 FS on transistors and in the model (which takes the transistors' bits): worst error of the y1 step over the three decisions after it, against the transistors' largest; first run at typ: -1.17 mV on transistors and -1.14 mV in the model at clock 22
     - ≤ 10 %
     - 2.996
     - typ
     - transistors and model
   * - edge_shift_y2
     - as edge_shift_y1, for y2, which also sees the moved compensating taps and Cd; first run: -5.01 mV on transistors and -5.14 mV in the model
     - ≤ 10 %
     - 2.673
     - typ
     - transistors and model
   * - sndr_crossed
     - SNDR at -3 dBFS on the model, unchopped, with parameters from the block benches at ss and ff, 1.08 V, 125 C
     - ≥ 80 dB
     - 80.92
     - slow_cold temp=125 vdd=1.08
     - model
   * - sndr_chop
     - -3 dBFS tone nearest 997 Hz with OTA1 chopped at fs/24, its offset and 1/f noise turned over by the chop waveform and the extracted edge charge at every chop edge; the bench prints sndr_chop_fs20_db at fs/20 beside it
     - ≥ 80 dB
     - 83.39
     - slow_cold
     - model
   * - ota1_offset
     - OTA1 input offset under fixed-seed mismatch; it reaches the input doubled (1 + Rin/Rdac), and 7.5 mV is what the bitstream mean budget leaves after gain, on-resistance, source and window errors
     - ≤ 7.5 mV
     - 1.77
     - slow_cold sample 12
     - schematic
   * - y1_settle
     - first clock after the reset release from which y1 stays within its 0.15 V band; the mean window opens at clock 33
     - ≤ 32
     - 27
     - fast_hot vin=0.5
     - schematic, extracted tap array, comparator and compensating DAC
   * - mean_chop
     - |bitstream mean - input| at +0.5 FS from the synchronised reset with OTA1 chopped at fs/24, same window as mean_pos
     - ≤ 0.03 FS
     - 0.0004808
     - typ chop_en=1 vin=0.5
     - schematic, extracted tap array, comparator and compensating DAC
   * - chop_margin
     - earliest chopper switch edge after the rising clock edge less the slowest comparator decision (d moving) of the run, so Cff carries no chop step into y2 while the comparator regenerates
     - ≥ 0.5 ns
     - 4.633
     - typ chop_en=1 vin=0.5
     - schematic, extracted tap array, comparator and compensating DAC
   * - chop_edge_late
     - latest chopper switch edge after the rising clock edge, half way to the falling edge at 81 ns where the taps move
     - ≤ 40 ns
     - 7.217
     - typ chop_en=1 vin=0.5
     - schematic, extracted tap array, comparator and compensating DAC
   * - y1_peak_chop
     - largest differential y1 in the mean window with OTA1 chopped, inside the 0.15 V band that y1_settle uses
     - ≤ 0.15 V
     - 0.05966
     - typ chop_en=1 vin=0.5
     - schematic, extracted tap array, comparator and compensating DAC
   * - y2_peak_chop
     - largest differential y2 in the mean window with OTA1 chopped, as y2_peak
     - ≤ 0.36 V
     - 0.2997
     - typ chop_en=1 vin=0.5
     - schematic, extracted tap array, comparator and compensating DAC
   * - comparator_delay
     - rising clock to a resolved SR latch output at 1 mV overdrive, which leaves 70 ns to the falling edge
     - ≤ 10 ns
     - 2.854
     - slow_cold
     - schematic, extracted comparator
   * - bias_outputs
     - largest change of a bias output current over its compliance range, 0.3 V to vdd - 0.35 V
     - ≤ 5 %
     - 0.1274
     - fast_hot
     - schematic
   * - comp_weights
     - largest error of a compensating tap's weight, relative to tap 0, against the loop script's ratio
     - ≤ 1 %
     - 0.1466
     - slow_cold
     - schematic, extracted compensating DAC
   * - ota1_gain_crossed
     - first-integrator OTA DC gain with its integrator load at ss and ff, 1.08 V, 125 C
     - ≥ 60 dB
     - 66.79
     - fast_hot temp=125 vdd=1.08
     - schematic
   * - int1_pm_diff_crossed
     - first integrator, differential loop at ss and ff, 1.08 V, 125 C
     - ≥ 55 deg
     - 72.22
     - fast_hot temp=125 vdd=1.08
     - schematic
   * - int1_pm_cm_crossed
     - first integrator, common-mode loop at ss and ff, 1.08 V, 125 C
     - ≥ 45 deg
     - 61.62
     - fast_hot temp=125 vdd=1.08
     - schematic
   * - chopper_pm_cost
     - differential phase margin of INT1 lost to OTA1's input and output choppers, held straight, against the same amplifier without them in the same loop bench
     - ≤ 5 deg
     - 6.068
     - slow_cold
     - schematic
   * - chopper_pm_cost_crossed
     - phase margin lost to OTA1's choppers at ss and ff, 1.08 V, 125 C
     - ≤ 5 deg
     - 3.324
     - slow_cold temp=125 vdd=1.08
     - schematic
   * - int1_chop_offset
     - residual input offset of the chopped first integrator under fixed-seed mismatch, y1 held by a DC feedback of two Rin and averaged over a whole chop period
     - ≤ 50 uV
     - 47.17
     - fast_hot sample 20
     - schematic
   * - int1_chop_offset_nominal
     - residual input offset of the chopped first integrator with nominal devices, as int1_chop_offset; the planted chopper fault aims here because a fault reruns its row at every corner, and the mismatch row's 60 runs would take CI's time
     - ≤ 50 uV
     - 5.857e-06
     - fast_hot
     - schematic
   * - chop_switch_early
     - earliest chopper switch gate edge after the rising clock edge that moves the chop state; the extracted comparator decides up to 2.85 ns after that edge
     - ≥ 5 ns
     - 5.501
     - fast_hot
     - schematic
   * - chop_switch_late
     - latest chopper switch gate edge after the rising clock edge, far ahead of the falling edge at 81 ns where the taps move
     - ≤ 40 ns
     - 8.85
     - slow_cold
     - schematic
   * - chop_nonoverlap
     - least time between the off-going phase's last gate edge and the on-going phase's first, at half the supply
     - ≥ 0.1 ns
     - 0.31
     - fast_hot
     - schematic
   * - int1_range
     - OTA1 linear differential output range, where y1 stays within 0.1 V
     - ≥ 0.45 V
     - 0.6699
     - slow_cold
     - schematic
   * - int1_range_crossed
     - OTA1 linear differential output range at ss and ff, 1.08 V, 125 C
     - ≥ 0.45 V
     - 0.5797
     - fast_hot temp=125 vdd=1.08
     - schematic
   * - int2_gain
     - second-integrator OTA DC gain with its integrator load
     - ≥ 60 dB
     - 71.03
     - fast_hot
     - schematic
   * - int2_gain_crossed
     - second-integrator OTA DC gain with its integrator load at ss and ff, 1.08 V, 125 C
     - ≥ 60 dB
     - 69.01
     - fast_hot temp=125 vdd=1.08
     - schematic
   * - int2_pm_diff_crossed
     - second integrator, differential loop at ss and ff, 1.08 V, 125 C
     - ≥ 55 deg
     - 78.09
     - fast_hot temp=125 vdd=1.08
     - schematic
   * - int2_pm_cm_crossed
     - second integrator, common-mode loop at ss and ff, 1.08 V, 125 C
     - ≥ 45 deg
     - 69.18
     - fast_hot temp=125 vdd=1.08
     - schematic
   * - int2_range
     - OTA2 linear differential output range, which the y2 peak must stay 20 % inside
     - ≥ 0.45 V
     - 0.6199
     - slow_cold
     - schematic
   * - int2_range_crossed
     - OTA2 linear differential output range at ss and ff, 1.08 V, 125 C, the least in the ranges
     - ≥ 0.45 V
     - 0.5299
     - slow_cold temp=125 vdd=1.08
     - schematic
   * - y2_peak
     - largest differential y2 in the mean window at +0.5 FS, 80 % of the 0.45 V OTA2 range that int2_range and int2_range_crossed hold
     - ≤ 0.36 V
     - 0.3468
     - fast_hot vin=0.5
     - schematic, extracted tap array, comparator and compensating DAC
   * - bias_saturation
     - least vds - vdsat of the bias mirror's copies and cascodes at the nominal load, from the device operating point
     - ≥ 50 mV
     - 84.25
     - fast_hot
     - schematic
   * - bias_saturation_crossed
     - least vds - vdsat of the bias mirror's copies and cascodes at ss and ff, 1.08 V, 125 C
     - ≥ 50 mV
     - 77.07
     - fast_hot temp=125 vdd=1.08
     - schematic
   * - comp_weights_crossed
     - largest compensating weight-ratio error at ss and ff, 1.08 V, 125 C, where the tap on-resistance is highest and the lines longest
     - ≤ 1 %
     - 0.1851
     - slow_cold temp=125 vdd=1.08
     - schematic, extracted compensating DAC
   * - startup
     - slowest of both integrators, reset closed, both outputs forced to 0 V and to vdd and released: time until both stay within 50 mV of vcm; the datasheet asks for rst_n held 5 us after power-up
     - ≤ 5000 ns
     - 895.3
     - fast_hot
     - schematic, extracted comparator
   * - startup_crossed
     - integrator start-up from both outputs forced low and high at ss and ff, 1.08 V, 125 C
     - ≤ 5000 ns
     - 675.6
     - fast_hot temp=125 vdd=1.08
     - schematic, extracted comparator
   * - shift_register_cosim
     - reset word, twelve-stage shift, synchronised reset release and assertion and the chop clock seen at the buffered outputs, Icarus in d_cosim
     - ≤ 0
     - 0
     - typ
     - schematic, extracted tap array and compensating DAC
   * - noise_chop
     - in-band input noise with chopping, an estimate: the white part of a white plus 1/f fit to the .noise density of the first integrator with its resistors, over 24 kHz
     - ≤ 15 (stretch) uVrms
     - 11.88
     - fast_hot
     - schematic
   * - noise_chop_crossed
     - chopped in-band noise estimate at ss and ff, 1.08 V, 125 C
     - ≤ 15 (stretch) uVrms
     - 12.95
     - slow_cold temp=125 vdd=1.08
     - schematic
   * - noise_resistors
     - the rppd resistors make their thermal noise in .noise, so the noise estimate counts them
     - ≥ 1
     - 1
     - typ
     - schematic
   * - decimator_bench
     - self-checking testbench of the decimator inside the whole digital block, decisions on d and rst_n released anywhere in the clock, every word and strobe compared with a direct sinc-cubed sum, the first flagged word after every reset among them
     - ≤ 0
     - 0
     - typ
     - RTL
   * - chop_control
     - chop output of the loop's logic against a reference divider on every event, chop_en toggled and rst_n released at random points of the clock
     - ≤ 0
     - 0
     - typ
     - RTL
   * - decimator_words
     - words of the whole digital block, fed the ideal loop's bitstream on d from its synchronised release, that differ from an exact sinc-cubed sum of the same bits, over every record of the bench; words negated (decimator fed from qn[0]) fail every nonzero word
     - ≤ 0
     - 0
     - typ
     - ideal model and RTL
   * - decimator_sndr
     - bitstream SNDR less decimated SNDR, 281 Hz to 24 kHz, on the same -3 dBFS record of the ideal loop; the decimated figure reads higher because the droop removes band-edge noise
     - ≤ 0.5 dB
     - -0.734
     - typ
     - ideal model and RTL
   * - decimator_aliasing
     - SNDR, 4.4 Hz (the third bin) to 24 kHz, of the bitstream through the sinc-cubed response at fs without decimation less that of the decimated words of the same span, the worst of four tone phases on 2^22-decision records of the ideal loop at -3 dBFS; only what decimation folds into the band is left
     - ≤ 0.3 dB
     - 0.174
     - typ
     - ideal model and RTL
   * - decimator_aliasing_scatter
     - largest less least of the aliasing figure over its four tone phases, which shows the record long enough for decimator_aliasing
     - ≤ 0.1 dB
     - 0.047
     - typ
     - ideal model and RTL
   * - mean_pos
     - |bitstream mean - input| at +0.5 FS from reset, triangular window over the last 128 of 160 clocks, transistors
     - ≤ 0.03 FS
     - 0.0009615
     - slow_cold vin=0.5
     - schematic, extracted tap array, comparator and compensating DAC
   * - mean_neg
     - |bitstream mean - input| at -0.5 FS from reset, same window, transistors
     - ≤ 0.03 FS
     - 0.0004808
     - typ vin=-0.5
     - schematic, extracted tap array, comparator and compensating DAC
   * - power
     - vdd, vrefp and vrefn sources and the bias current, averaged over the last 128 clocks, transistors
     - ≤ 600 uW
     - 333.4
     - typ vin=0.5
     - schematic, extracted tap array, comparator and compensating DAC
   * - ota1_gain
     - first-integrator OTA differential DC gain with its integrator load
     - ≥ 60 dB
     - 69.78
     - fast_hot
     - schematic
   * - int1_pm_diff
     - first integrator, differential loop in its feedback network
     - ≥ 55 deg
     - 70.92
     - fast_hot
     - schematic
   * - int1_pm_cm
     - first integrator, common-mode feedback loop
     - ≥ 45 deg
     - 60.91
     - fast_hot
     - schematic
   * - int2_pm_diff
     - second integrator, differential loop in its feedback network
     - ≥ 55 deg
     - 77.82
     - fast_hot
     - schematic
   * - int2_pm_cm
     - second integrator, common-mode feedback loop
     - ≥ 45 deg
     - 69.53
     - fast_hot
     - schematic
   * - fir_attenuation
     - least attenuation relative to DC at k fs/12, k = 1 to 6, from the tap weights of the array under fixed-seed mismatch
     - ≥ 40 dB
     - 68.26
     - slow_cold sample 13
     - schematic, extracted tap array
   * - tap_ron
     - largest inverter on-resistance as a share of its tap resistance
     - ≤ 1 %
     - 0.2252
     - typ
     - schematic, extracted tap array
   * - sndr
     - -3 dBFS tone nearest 997 Hz, on the model with parameters from block benches at the same corner
     - ≥ 80 dB
     - 82.4
     - slow_cold
     - model
   * - sndr_jitter_1ns
     - -3 dBFS with 1 ns rms white clock jitter, on the model
     - ≥ 72 dB
     - 76.04
     - slow_cold
     - model
   * - nrz_penalty
     - SNDR of the FIR loop minus that of a loop redesigned around a one-tap NRZ DAC, both at 1 ns rms jitter, on the model
     - ≥ 15 dB
     - 19.84
     - slow_cold
     - model
   * - agreement
     - |model mean - transistor mean| at +0.5 FS, both from reset, over the same window
     - ≤ 0.02 FS
     - 0.001923
     - slow_cold
     - transistors and model
   * - sndr_jitter_2ns
     - -3 dBFS with 2 ns rms white clock jitter, on the model
     - ≥ 68 (stretch) dB
     - 71.18
     - slow_cold
     - model
   * - inband_noise
     - input-referred noise from 1 Hz to 24 kHz, an estimate from .noise of the first integrator with its resistors
     - ≤ 15 (stretch) uVrms
     - 30.51
     - fast_hot
     - schematic
   * - logic_bench
     - self-checking bench of the shift register against its model
     - ≤ 0
     - 0
     - typ
     - RTL
   * - logic_reset
     - outputs still unknown after reset, Icarus
     - ≤ 0
     - 0
     - typ
     - RTL
   * - flow_setup_slack
     - worst setup slack of slow and fast corners, routed
     - ≥ 0 ns
     - 30.92
     - typ
     - routed layout
   * - flow_hold_slack
     - worst hold slack of slow and fast corners, routed
     - ≥ 0 ns
     - 0.1142
     - typ
     - routed layout
   * - flow_violations
     - detailed-route violations
     - ≤ 0
     - 0
     - typ
     - routed layout
   * - timed_attenuation
     - least attenuation at k fs/12 from the extracted array's tap weights and delays, 20 fixed-seed mismatch samples at every corner
     - ≥ 55 dB
     - 63.47
     - slow_cold sample 13
     - extracted
   * - fir_attenuation
     - least attenuation relative to DC at k fs/12 (k = 1 to 6), from the twelve tap weights of the extracted array under fixed-seed mismatch
     - ≥ 40 dB
     - 68.26
     - slow_cold sample 13
     - extracted
   * - comparator_offset
     - input offset of the drawn comparator under fixed-seed mismatch, which both integrators shape
     - ≤ 20 mV
     - 6.699
     - fast_hot sample 14
     - extracted
   * - comp_weights
     - largest error of a compensating tap's weight, relative to tap 0, against the loop script's ratio, on the extracted block
     - ≤ 1 %
     - 0.1466
     - slow_cold
     - extracted

Output spectrum
---------------

.. image:: spectrum.png
   :width: 600

Bitstream spectrum of a -3 dBFS tone near 997 Hz, 2^16 decisions, Hann window, on the model at typ with parameters from ``make model`` (seed 1). The dashed line is the band edge at 24 kHz.

SNDR against input amplitude
----------------------------

.. image:: sndr_amplitude.png
   :width: 600

Tone near 997 Hz, one seed a point, on the model at typ with parameters from ``make model``.

SNDR against input frequency
----------------------------

.. image:: sndr_frequency.png
   :width: 600

Tones at -3 dBFS, one seed a point, on the model at typ with parameters from ``make model``.

SNDR against clock jitter
-------------------------

.. image:: jitter.png
   :width: 600

White rms clock jitter, one draw per clock edge shared by every DAC tap, -3 dBFS, eight seeds a point, from ``make jitter`` on the parameters of ``make model`` at typ. The NRZ loop is the same modulator redesigned around a one-tap NRZ DAC with the same NTF. At 1 ns the FIR loop leads by 20.5 dB.

Integrator outputs
------------------

.. image:: integrators.png
   :width: 600

Differential y1 and y2 of the transistor modulator from reset at +0.5 FS, 160 clocks, from the sign-off run's modulator bench at typ (schematic with the extracted tap array).

FIR DAC response
----------------

.. image:: fir_response.png
   :width: 600

Response of the main FIR DAC from the tap weights and delays that the taps bench measured on the extracted tap array at typ in the sign-off run. The nulls sit at multiples of fs/12.

Tap array layout
----------------

.. image:: tap_array.png
   :width: 600

The tap array as drawn by ``make gds``, rendered by layout/render.py.

Comparator layout
-----------------

.. image:: comparator.png
   :width: 600

The StrongARM comparator and its set-reset latch as drawn by ``make gds``, rendered by layout/render.py.

Compensating DAC layout
-----------------------

.. image:: comp_dac.png
   :width: 600

The compensating FIR DAC as drawn by ``make gds``, rendered by layout/render.py up to Metal3, so Cd and its Metal4 straps do not show.

Chopped mode
------------

With chop_en high, OTA1's first stage is chopped at fs/24 = 256 kHz. An input
chopper sits between INT1's summing nodes and the input pair, and an output
chopper between the first stage and the Miller second stage, so the offset
and 1/f noise of the pair, cascodes and loads leave the band while OTA1's
outputs and Miller capacitors never turn over. The chop clock is a
divide-by-24 of clk in the digital block, and a chain of kit delay cells with
break-before-make gates moves the switches after the comparator has decided
and long before the taps move on the falling edge. Each chop edge samples
the virtual ground at multiples of fs/12, which are the nulls of the main FIR
DAC. With chop_en low both choppers stay straight and the modulator is the
unchopped one of the tables above.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Worst
     - Where
     - Source
   * - agreement_chop
     - |model mean - transistor mean| at +0.5 FS with OTA1 chopped at fs/24 on both, from reset, over the same window
     - ≤ 0.02 FS
     - 0.001442
     - typ chop_en=1 vin=0.5
     - transistors and model
   * - agreement_first_clock_chop
     - first clearly differing clock, as agreement_first_clock, with OTA1 chopped at fs/24 on both; the first chop edge comes at clock 15
     - ≥ 14
     - 50
     - typ chop_en=1 vin=0.5
     - transistors and model
   * - agreement_y2_chop
     - RMS difference of y2 at the decisions up to the first differing clock, as agreement_y2, with OTA1 chopped at fs/24 on both
     - ≤ 0.05 V
     - 0.006512
     - typ chop_en=1 vin=0.5
     - transistors and model
   * - sndr_chop
     - -3 dBFS tone nearest 997 Hz with OTA1 chopped at fs/24, its offset and 1/f noise turned over by the chop waveform and the extracted edge charge at every chop edge; the bench prints sndr_chop_fs20_db at fs/20 beside it
     - ≥ 80 dB
     - 83.39
     - slow_cold
     - model
   * - mean_chop
     - |bitstream mean - input| at +0.5 FS from the synchronised reset with OTA1 chopped at fs/24, same window as mean_pos
     - ≤ 0.03 FS
     - 0.0004808
     - typ chop_en=1 vin=0.5
     - schematic, extracted tap array, comparator and compensating DAC
   * - chop_margin
     - earliest chopper switch edge after the rising clock edge less the slowest comparator decision (d moving) of the run, so Cff carries no chop step into y2 while the comparator regenerates
     - ≥ 0.5 ns
     - 4.633
     - typ chop_en=1 vin=0.5
     - schematic, extracted tap array, comparator and compensating DAC
   * - chop_edge_late
     - latest chopper switch edge after the rising clock edge, half way to the falling edge at 81 ns where the taps move
     - ≤ 40 ns
     - 7.217
     - typ chop_en=1 vin=0.5
     - schematic, extracted tap array, comparator and compensating DAC
   * - y1_peak_chop
     - largest differential y1 in the mean window with OTA1 chopped, inside the 0.15 V band that y1_settle uses
     - ≤ 0.15 V
     - 0.05966
     - typ chop_en=1 vin=0.5
     - schematic, extracted tap array, comparator and compensating DAC
   * - y2_peak_chop
     - largest differential y2 in the mean window with OTA1 chopped, as y2_peak
     - ≤ 0.36 V
     - 0.2997
     - typ chop_en=1 vin=0.5
     - schematic, extracted tap array, comparator and compensating DAC
   * - chopper_pm_cost
     - differential phase margin of INT1 lost to OTA1's input and output choppers, held straight, against the same amplifier without them in the same loop bench
     - ≤ 5 deg
     - 6.068
     - slow_cold
     - schematic
   * - chopper_pm_cost_crossed
     - phase margin lost to OTA1's choppers at ss and ff, 1.08 V, 125 C
     - ≤ 5 deg
     - 3.324
     - slow_cold temp=125 vdd=1.08
     - schematic
   * - int1_chop_offset
     - residual input offset of the chopped first integrator under fixed-seed mismatch, y1 held by a DC feedback of two Rin and averaged over a whole chop period
     - ≤ 50 uV
     - 47.17
     - fast_hot sample 20
     - schematic
   * - int1_chop_offset_nominal
     - residual input offset of the chopped first integrator with nominal devices, as int1_chop_offset; the planted chopper fault aims here because a fault reruns its row at every corner, and the mismatch row's 60 runs would take CI's time
     - ≤ 50 uV
     - 5.857e-06
     - fast_hot
     - schematic
   * - chop_switch_early
     - earliest chopper switch gate edge after the rising clock edge that moves the chop state; the extracted comparator decides up to 2.85 ns after that edge
     - ≥ 5 ns
     - 5.501
     - fast_hot
     - schematic
   * - chop_switch_late
     - latest chopper switch gate edge after the rising clock edge, far ahead of the falling edge at 81 ns where the taps move
     - ≤ 40 ns
     - 8.85
     - slow_cold
     - schematic
   * - chop_nonoverlap
     - least time between the off-going phase's last gate edge and the on-going phase's first, at half the supply
     - ≥ 0.1 ns
     - 0.31
     - fast_hot
     - schematic
   * - noise_chop
     - in-band input noise with chopping, an estimate: the white part of a white plus 1/f fit to the .noise density of the first integrator with its resistors, over 24 kHz
     - ≤ 15 (stretch) uVrms
     - 11.88
     - fast_hot
     - schematic
   * - noise_chop_crossed
     - chopped in-band noise estimate at ss and ff, 1.08 V, 125 C
     - ≤ 15 (stretch) uVrms
     - 12.95
     - slow_cold temp=125 vdd=1.08
     - schematic
   * - chop_control
     - chop output of the loop's logic against a reference divider on every event, chop_en toggled and rst_n released at random points of the clock
     - ≤ 0
     - 0
     - typ
     - RTL

.. image:: chop_spectrum.png
   :width: 600

Low-frequency bitstream spectrum of a -3 dBFS tone near 997 Hz on the model
at typ without chopping, chopped at fs/24 and chopped at fs/20, from ``make
chop`` on the parameters of ``make model``, with OTA1's input offset set to
0.74 mV to make the chopping visible.

Decimator
---------

The digital block ``firdac_digital`` contains the reset synchroniser, the tap
shift register, the chop clock of OTA1 and a sinc-cubed (third-order CIC)
decimator of the modulator bit dout = q[0]. The decimator takes each decision
on the rising clock edge as +1 or -1, runs three integrators at 6.144 MHz and
three combs at 192 kHz, and puts out a 17-bit word every 32 clocks. The final
low-pass filter is left to the microcontroller.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Notes
   * - clk
     - in
     - 1
     - 6.144 MHz, shift register and reset synchroniser on the falling edge, chop clock and decimator on the rising edge
   * - rst_n
     - in
     - 1
     - active low, any timing, asserted at once and released through a two-flop synchroniser
   * - chop_en
     - in
     - 1
     - high chops OTA1 at fs/24 = 256 kHz, low holds both choppers straight, any timing
   * - d
     - in
     - 1
     - comparator decision, taken on the falling edge
   * - q, qn
     - out
     - 12 each
     - tap drives, q[0] is dout, 1010_1010_1010 in reset
   * - rst_sync_n
     - out
     - 1
     - synchronised reset, releases the integrators' reset switches with the register
   * - chop
     - out
     - 1
     - chop state of OTA1 (low is straight), toggles every 12 rising edges while chopping
   * - word
     - out
     - 17
     - decimated word, two's complement
   * - valid
     - out
     - 1
     - high for one clock when a new word appears, from the fourth word after reset

The word is the sum of the last 94 decisions weighted by the sinc-cubed
coefficients, which add up to 32^3 = 32768. A bitstream of all ones reads
+32768 and all zeros -32768, so a DC input of x FS reads 32768 x (+0.5 FS
gives +16384). The word changes on the rising edge that raises valid and
holds for 32 clocks, and it sums the decisions taken up to three rising edges
earlier. The word interface below gives the timing from a reset release to
the first flagged word.

.. list-table::
   :header-rows: 1

   * - Response
     - Value
   * - droop at 24 kHz
     - 0.67 dB
   * - attenuation at 168 kHz, the nearest frequency that folds into the band
     - 51.3 dB
   * - output rate
     - 192 kS/s

The decimator's own sign-off rows are below. The SNDR row runs the ideal loop
of the model at -3 dBFS and feeds its bitstream through the RTL.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Worst
     - Where
     - Source
   * - decimator_bench
     - self-checking testbench of the decimator inside the whole digital block, decisions on d and rst_n released anywhere in the clock, every word and strobe compared with a direct sinc-cubed sum, the first flagged word after every reset among them
     - ≤ 0
     - 0
     - typ
     - RTL
   * - decimator_words
     - words of the whole digital block, fed the ideal loop's bitstream on d from its synchronised release, that differ from an exact sinc-cubed sum of the same bits, over every record of the bench; words negated (decimator fed from qn[0]) fail every nonzero word
     - ≤ 0
     - 0
     - typ
     - ideal model and RTL
   * - decimator_sndr
     - bitstream SNDR less decimated SNDR, 281 Hz to 24 kHz, on the same -3 dBFS record of the ideal loop; the decimated figure reads higher because the droop removes band-edge noise
     - ≤ 0.5 dB
     - -0.734
     - typ
     - ideal model and RTL
   * - decimator_aliasing
     - SNDR, 4.4 Hz (the third bin) to 24 kHz, of the bitstream through the sinc-cubed response at fs without decimation less that of the decimated words of the same span, the worst of four tone phases on 2^22-decision records of the ideal loop at -3 dBFS; only what decimation folds into the band is left
     - ≤ 0.3 dB
     - 0.174
     - typ
     - ideal model and RTL
   * - decimator_aliasing_scatter
     - largest less least of the aliasing figure over its four tone phases, which shows the record long enough for decimator_aliasing
     - ≤ 0.1 dB
     - 0.047
     - typ
     - ideal model and RTL

.. image:: decimator_spectrum.png
   :width: 600

Decimated spectrum of the -3 dBFS tone, 2048 words from 2^16 decisions of the
ideal loop of the model (seed 1), periodic Hann window, from ``make decimate``.
The dashed line is the band edge at 24 kHz.

.. image:: cic_response.png
   :width: 600

Sinc-cubed response, the droop over the band and the folding bands around
multiples of 192 kHz, from ``make decimate``.

Word interface
--------------

The digital block releases its reset through a synchroniser, so rst_n may come
from any microcontroller pin or register. Assertion acts at once. The release
takes effect on the second falling clock edge after it, when rst_sync_n rises
and opens the integrators' reset switches together with the shift register. The
loop's first decision is taken on the next rising edge. From there every event
of the word interface falls on a fixed rising edge, counted below from that
first decision (edge 0). All outputs change just after a rising edge.

.. list-table::
   :header-rows: 1

   * - Event
     - Rising edge or duration
     - Notes
   * - first decision
     - 0
     - rst_sync_n rose half a clock earlier, 1 to 2 clocks after rst_n
   * - decimator's first sample
     - 1
     - the first decision, taken from q[0]
   * - new word
     - 32 n (n = 1, 2, ...)
     - word changes and valid rises on the same edge
   * - first flagged word
     - 128
     - the first 3 words still count the cleared filter, so valid stays low for them
   * - valid high
     - one clock
     - then low for the next 31 clocks
   * - word held
     - 32 clocks (5.21 µs)
     - until the next new word

The microcontroller may take the word on the rising edge where it sees valid
high, or at any time in the 31 clocks after it. A new word every
32 clocks gives 192 kS/s.

The word is 17-bit two's complement. The sinc-cubed gain is 32^3 =
32768, so full scale spans -32768 to +32768, and +32768
does not fit a 16-bit signed integer, where it would read -32768. Bit 16
is the sign, and the word must be sign-extended from bit 16 (for example into a
32-bit integer) before use.

.. list-table::
   :header-rows: 1

   * - Input
     - Word
     - Bits 16 to 0
   * - all ones (+1 FS)
     - +32768
     - 0 1000 0000 0000 0000
   * - +0.5 FS
     - +16384
     - 0 0100 0000 0000 0000
   * - 0
     - 0
     - 0 0000 0000 0000 0000
   * - -0.5 FS
     - -16384
     - 1 1100 0000 0000 0000
   * - all zeros (-1 FS)
     - -32768
     - 1 1000 0000 0000 0000
