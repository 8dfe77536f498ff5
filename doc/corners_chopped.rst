Corners, mismatch and crossings
===============================

This file is written by ``make corners`` (``python3 -m firdac.corners``) and is not edited by hand.
It records the runs made on commit b6eb248 with uncommitted changes. Each section gives the signoff sim command,
its exit status, the figures that the benches printed and the rows as signoff judged them.
A failing run is recorded as it came out.

Whole modulator at +0.5 FS with chopping at fs/24, slow and fast corners (typ runs in CI)
-----------------------------------------------------------------------------------------

Command: ``signoff sim signoff/firdac.toml modulator --corner slow_cold,fast_hot --samples 0 --out build/corners/modulator_chopped -j 2 --at vin=0.5 --at chop_en=1``

Exit status: 1

::

   modulator slow_cold chop_en=1.0 vin=0.5: mean_error_fs=0.00096154, mean_fs=0.49904, power_uw=288.9, y1_peak_v=0.037791, y2_peak_v=0.25045, y1_settle_clock=24, chop_edges=26, chop_edge_first_ns=8.1257, chop_edge_last_ns=9.6697, decision_ns=2.3736, chop_margin_ns=5.752
   modulator fast_hot chop_en=1.0 vin=0.5: the post of bench modulator exited with 1: modulator_post: a comparator decision comes after the falling clock edge; see build/corners/modulator_chopped/spec/modulator/fast_hot_chop_en_1.0_vin_0.5/post.log
   row mean_pos, not measured: 1 of 2 runs gave no value: at fast_hot chop_en=1.0 vin=0.5, the post of bench modulator exited with 1: modulator_post: a comparator decision comes after the falling clock edge; see build/corners/modulator_chopped/spec/modulator/fast_hot_chop_en_1.0_vin_0.5/post.log
   row mean_neg, not measured: 1 of 2 runs gave no value: at fast_hot chop_en=1.0 vin=0.5, the post of bench modulator exited with 1: modulator_post: a comparator decision comes after the falling clock edge; see build/corners/modulator_chopped/spec/modulator/fast_hot_chop_en_1.0_vin_0.5/post.log
   row power, not measured: 1 of 2 runs gave no value: at fast_hot chop_en=1.0 vin=0.5, the post of bench modulator exited with 1: modulator_post: a comparator decision comes after the falling clock edge; see build/corners/modulator_chopped/spec/modulator/fast_hot_chop_en_1.0_vin_0.5/post.log
   row y1_settle, not measured: 1 of 2 runs gave no value: at fast_hot chop_en=1.0 vin=0.5, the post of bench modulator exited with 1: modulator_post: a comparator decision comes after the falling clock edge; see build/corners/modulator_chopped/spec/modulator/fast_hot_chop_en_1.0_vin_0.5/post.log
   row mean_chop, not measured: 1 of 2 runs gave no value: at fast_hot chop_en=1.0 vin=0.5, the post of bench modulator exited with 1: modulator_post: a comparator decision comes after the falling clock edge; see build/corners/modulator_chopped/spec/modulator/fast_hot_chop_en_1.0_vin_0.5/post.log
   row chop_margin, not measured: 1 of 2 runs gave no value: at fast_hot chop_en=1.0 vin=0.5, the post of bench modulator exited with 1: modulator_post: a comparator decision comes after the falling clock edge; see build/corners/modulator_chopped/spec/modulator/fast_hot_chop_en_1.0_vin_0.5/post.log
   row chop_edge_late, not measured: 1 of 2 runs gave no value: at fast_hot chop_en=1.0 vin=0.5, the post of bench modulator exited with 1: modulator_post: a comparator decision comes after the falling clock edge; see build/corners/modulator_chopped/spec/modulator/fast_hot_chop_en_1.0_vin_0.5/post.log
   row y1_peak_chop, not measured: 1 of 2 runs gave no value: at fast_hot chop_en=1.0 vin=0.5, the post of bench modulator exited with 1: modulator_post: a comparator decision comes after the falling clock edge; see build/corners/modulator_chopped/spec/modulator/fast_hot_chop_en_1.0_vin_0.5/post.log
   row y2_peak_chop, not measured: 1 of 2 runs gave no value: at fast_hot chop_en=1.0 vin=0.5, the post of bench modulator exited with 1: modulator_post: a comparator decision comes after the falling clock edge; see build/corners/modulator_chopped/spec/modulator/fast_hot_chop_en_1.0_vin_0.5/post.log
   row y2_peak, not measured: 1 of 2 runs gave no value: at fast_hot chop_en=1.0 vin=0.5, the post of bench modulator exited with 1: modulator_post: a comparator decision comes after the falling clock edge; see build/corners/modulator_chopped/spec/modulator/fast_hot_chop_en_1.0_vin_0.5/post.log
   Not a sign-off. Schematic of sg13g2_buf_4, sg13g2_buf_1, bias, sg13g2_inv_1, sg13g2_buf_2 and 8 more; runs in build/corners/modulator_chopped/spec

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
     -  
     - FS
     -  
     -  
     -  
     - not measured
   * - \
     - bitstream mean - input\
     - at -0.5 FS from reset, same window, transistors
     - at most 0.03
     -  
     - FS
     -  
     -  
     -  
     - not measured
   * - vdd, vrefp and vrefn sources and the bias current, averaged over the last 128 clocks, transistors
     - at most 600
     -  
     - uW
     -  
     -  
     -  
     - not measured
   * - first clock after the reset release from which y1 stays within its 0.15 V band; the mean window opens at clock 33
     - at most 32
     -  
     -  
     -  
     -  
     -  
     - not measured
   * - \
     - bitstream mean - input\
     - at +0.5 FS from the synchronised reset with OTA1 chopped at fs/24, same window as mean_pos
     - at most 0.03
     -  
     - FS
     -  
     -  
     -  
     - not measured
   * - earliest chopper switch edge after the rising clock edge less the slowest comparator decision (d moving) of the run, so Cff carries no chop step into y2 while the comparator regenerates
     - at least 0.5
     -  
     - ns
     -  
     -  
     -  
     - not measured
   * - latest chopper switch edge after the rising clock edge, half way to the falling edge at 81 ns where the taps move
     - at most 40
     -  
     - ns
     -  
     -  
     -  
     - not measured
   * - largest differential y1 in the mean window with OTA1 chopped, inside the 0.15 V band that y1_settle uses
     - at most 0.15
     -  
     - V
     -  
     -  
     -  
     - not measured
   * - largest differential y2 in the mean window with OTA1 chopped, as y2_peak
     - at most 0.36
     -  
     - V
     -  
     -  
     -  
     - not measured
   * - largest differential y2 in the mean window at +0.5 FS, 80 % of the 0.45 V OTA2 range that int2_range and int2_range_crossed hold
     - at most 0.36
     -  
     - V
     -  
     -  
     -  
     - not measured
