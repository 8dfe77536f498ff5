Corners, mismatch and crossings
===============================

This file is written by ``make corners`` (``python3 -m firdac.corners``) and is not edited by hand.
It records the runs made on commit b6eb248 with uncommitted changes. Each section gives the signoff sim command,
its exit status, the figures that the benches printed and the rows as signoff judged them.
A failing run is recorded as it came out.

Chopping raised at 10 us, mid-run, typical; the peaks cover the window after it
-------------------------------------------------------------------------------

Command: ``signoff sim signoff/firdac.toml modulator --corner typ --samples 0 --out build/corners/mode_change -j 1 --at vin=0.5 --at chop_en=1 --at chop_at=10u``

Exit status: 0

::

   modulator typ chop_at=10u chop_en=1.0 vin=0.5: mean_error_fs=0.00048077, mean_fs=0.49952, power_uw=333.67, y1_peak_v=0.059324, y2_peak_v=0.29717, y1_settle_clock=24, chop_edges=16, chop_edge_first_ns=6.3257, chop_edge_last_ns=7.2246, decision_ns=1.4366, chop_margin_ns=4.8891
   row mean_pos, met on the schematic: 0.000480769 FS (at most 0.03) at typ chop_at=10u chop_en=1.0 vin=0.5
   row mean_neg, met on the schematic: 0.000480769 FS (at most 0.03) at typ chop_at=10u chop_en=1.0 vin=0.5
   row power, met on the schematic: 333.666 uW (at most 600) at typ chop_at=10u chop_en=1.0 vin=0.5
   row y1_settle, met on the schematic: 24 (at most 32) at typ chop_at=10u chop_en=1.0 vin=0.5
   row mean_chop, met on the schematic: 0.000480769 FS (at most 0.03) at typ chop_at=10u chop_en=1.0 vin=0.5
   row chop_margin, met on the schematic: 4.88911 ns (at least 0.5) at typ chop_at=10u chop_en=1.0 vin=0.5
   row chop_edge_late, met on the schematic: 7.22457 ns (at most 40) at typ chop_at=10u chop_en=1.0 vin=0.5
   row y1_peak_chop, met on the schematic: 0.0593244 V (at most 0.15) at typ chop_at=10u chop_en=1.0 vin=0.5
   row y2_peak_chop, met on the schematic: 0.297165 V (at most 0.36) at typ chop_at=10u chop_en=1.0 vin=0.5
   row y2_peak, met on the schematic: 0.297165 V (at most 0.36) at typ chop_at=10u chop_en=1.0 vin=0.5
   Not a sign-off. Schematic of sg13g2_buf_4, sg13g2_buf_1, bias, sg13g2_inv_1, sg13g2_buf_2 and 8 more; runs in build/corners/mode_change/spec

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - \
     - bitstream mean - input\
     - at +0.5 FS from reset, triangular window over the last 128 of 160 clocks, transistors
     - at most 0.03
     - 0.00048077
     - FS
     - typ chop_at=10u chop_en=1.0 vin=0.5
     - 0.00048077
     - 0.00048077
     - met on the schematic
   * - \
     - bitstream mean - input\
     - at -0.5 FS from reset, same window, transistors
     - at most 0.03
     - 0.00048077
     - FS
     - typ chop_at=10u chop_en=1.0 vin=0.5
     - 0.00048077
     - 0.00048077
     - met on the schematic
   * - vdd, vrefp and vrefn sources and the bias current, averaged over the last 128 clocks, transistors
     - at most 600
     - 333.67
     - uW
     - typ chop_at=10u chop_en=1.0 vin=0.5
     - 333.67
     - 333.67
     - met on the schematic
   * - first clock after the reset release from which y1 stays within its 0.15 V band; the mean window opens at clock 33
     - at most 32
     - 24
     -  
     - typ chop_at=10u chop_en=1.0 vin=0.5
     - 24
     - 24
     - met on the schematic
   * - \
     - bitstream mean - input\
     - at +0.5 FS from the synchronised reset with OTA1 chopped at fs/24, same window as mean_pos
     - at most 0.03
     - 0.00048077
     - FS
     - typ chop_at=10u chop_en=1.0 vin=0.5
     - 0.00048077
     - 0.00048077
     - met on the schematic
   * - earliest chopper switch edge after the rising clock edge less the slowest comparator decision (d moving) of the run, so Cff carries no chop step into y2 while the comparator regenerates
     - at least 0.5
     - 4.8891
     - ns
     - typ chop_at=10u chop_en=1.0 vin=0.5
     - 4.8891
     - 4.8891
     - met on the schematic
   * - latest chopper switch edge after the rising clock edge, half way to the falling edge at 81 ns where the taps move
     - at most 40
     - 7.2246
     - ns
     - typ chop_at=10u chop_en=1.0 vin=0.5
     - 7.2246
     - 7.2246
     - met on the schematic
   * - largest differential y1 in the mean window with OTA1 chopped, inside the 0.15 V band that y1_settle uses
     - at most 0.15
     - 0.059324
     - V
     - typ chop_at=10u chop_en=1.0 vin=0.5
     - 0.059324
     - 0.059324
     - met on the schematic
   * - largest differential y2 in the mean window with OTA1 chopped, as y2_peak
     - at most 0.36
     - 0.29717
     - V
     - typ chop_at=10u chop_en=1.0 vin=0.5
     - 0.29717
     - 0.29717
     - met on the schematic
   * - largest differential y2 in the mean window at +0.5 FS, 80 % of the 0.45 V OTA2 range that int2_range and int2_range_crossed hold
     - at most 0.36
     - 0.29717
     - V
     - typ chop_at=10u chop_en=1.0 vin=0.5
     - 0.29717
     - 0.29717
     - met on the schematic
