# giebel-firdac

giebel-firdac is a second-order, single-bit, continuous-time delta-sigma
modulator for the audio and sensor ADC of a microcontroller, on IHP SG13G2
(sg13_lv devices, rppd resistors and cap_cmim capacitors). It samples at
6.144 MHz with an oversampling ratio of 128, for a 24 kHz band. Its feedback
DAC is a 12-tap, equal-weight, semi-digital FIR DAC, so the loop filter sees a
smoothed twelve-level staircase instead of full-scale NRZ steps, and a cheap,
jittery clock no longer sets the noise floor. A compensating FIR DAC into the
second integrator, a direct capacitor Cd and the input feedforward Rff restore
the loop that the FIR delay would otherwise break (a CIFF-B loop).

Every block exists as a hand-written SPICE subcircuit and the whole modulator
runs in ngspice, with the shift register's SystemVerilog co-simulated through
`d_cosim` and Icarus. Three blocks are drawn: the FIR DAC tap array, the
comparator and the compensating DAC. Every simulation that contains them uses
their extracted netlists. The corners, the mismatch runs and the crossings of
the supply and temperature ranges are closed on transistors. A real-number
SystemVerilog model, run in Verilator with its parameters taken from the
block benches at each corner, gives the SNDR and jitter figures. With
`chop_en` high, OTA1's first stage is chopped at fs/24, which takes its
offset and 1/f noise out of the band. The digital block `firdac_digital`
holds a reset synchroniser, the shift register, the chop clock and a
sinc-cubed decimator that turns the bitstream into 17-bit words at
192 kS/s, with their testbenches, reset test and OpenROAD flow. `doc/datasheet.rst` collects the
figures and plots.

## Block diagram

```
             Rin            y1     R2, Cff                y2                  d              q[0..11], qn[0..11]
 inp ──┬──/\/\──┬──►[ INT1 ]──────/\/\, ||──┬──►[ INT2 ]──►[ StrongARM + SR latch ]──►[ 12-stage shift register ]──┬──► dout = q[0]
 inn ──┤        │   OTA1, C1, reset switch   │   OTA2, C2, reset switch   ▲ clk rising        ▲ clk falling           │
       │        │                            │                                                                     │
       │        └── main FIR DAC: 12 taps ◄──┼────────────── tap k driven by q[k], qn[k] ◄───────────────────────────┤
       │            (inverters on vrefp/vrefn, 12 Ru each)                                                         │
       └──/\/\ Rff (input feedforward) ─────►┤                                                                     │
                                             └── comp FIR DAC: 11 weighted taps + Cd direct path ◄─────────────────┤
 ibias ──►[ cascode bias mirror ]──► OTA1, OTA2         rst_n ──►[ synchroniser ]──► reset switches, shift register  │
 chop_en ──►[ synchroniser, divide by 24 ]──► chop ──►[ chop driver ]──► OTA1 input and output choppers             │
                                                                                                                   │
                                              word[16:0], valid ◄──[ sinc-cubed decimator, R = 32 ]◄── clk rising ──┘
```

The synchronisers, the shift register, the chop clock and the decimator form
the digital block `firdac_digital`. The chop driver is made of kit cells and
sits beside OTA1.

## Results

Every figure below comes from `make signoff` as `.ci/run` calls it, which
runs `signoff run` whole on the four configurations in `signoff/` side by
side, on a clean clone of commit 40c55f8 (`CI=true bash .ci/run`, 3,067 s).
It read SIGNOFF PASS on tap_array, comparator and comp_dac and SIGNOFF OPEN
on firdac, whose one failing row, chopper_pm_cost, stands in
`signoff/pending`. `doc/datasheet.rst` is written from the same run. Each
bench runs at the three corners typ (tt, 1.2 V, 27 C), slow_cold
(ss, 1.08 V, -40 C, passives wcs) and fast_hot (ff, 1.32 V, 125 C, passives
bcs). The worst value over the corners and mismatch samples is given, with
the corner where it occurred. The tap array, the comparator and the
compensating DAC are extracted from their layouts in every bench that
contains them; every other block is its schematic with estimated wire loads.
Model rows run the real-number model on parameters that the block benches
measure at the same corner, and the digital rows run once, without corners.

| Figure | Limit | Worst | Where | Source |
|---|---|---|---|---|
| bitstream mean error at +0.5 FS, from the synchronised reset (FS) | ≤ 0.03 | 0.00096 | slow_cold | schematic, three drawn blocks extracted |
| bitstream mean error at -0.5 FS, from the synchronised reset (FS) | ≤ 0.03 | 0.00048 | typ | schematic, three drawn blocks extracted |
| supply power, every source counted positive (µW) | ≤ 600 | 333.4 | typ | schematic, three drawn blocks extracted |
| OTA1 DC gain with its integrator load, choppers straight (dB) | ≥ 60 | 69.8 | fast_hot | schematic |
| INT1 phase margin, differential / common mode, choppers straight (deg) | ≥ 55 / ≥ 45 | 70.9 / 60.9 | fast_hot / fast_hot | schematic |
| INT2 phase margin, differential / common mode (deg) | ≥ 55 / ≥ 45 | 77.8 / 69.5 | fast_hot / fast_hot | schematic |
| FIR attenuation at k fs/12, 20 mismatch samples a corner (dB) | ≥ 40 | 68.3 | slow_cold sample 13 | extracted |
| tap inverter on-resistance share (%) | ≤ 1 | 0.225 | typ | extracted |
| in-band input noise, unchopped, estimate from .noise (µVrms) | ≤ 15 (stretch) | 30.5, missed | fast_hot | schematic |
| SNDR at -3 dBFS, tone near 997 Hz (dB) | ≥ 80 | 82.4 | slow_cold | model |
| SNDR with 1 ns rms clock jitter (dB) | ≥ 72 | 76.0 | slow_cold | model |
| SNDR with 2 ns rms clock jitter (dB) | ≥ 68 (stretch) | 71.2 | slow_cold | model |
| NRZ penalty at 1 ns, FIR loop minus NRZ loop (dB) | ≥ 15 | 19.8 | slow_cold | model |
| model against transistors, mean at +0.5 FS (FS) | ≤ 0.02 | 0.0019 | slow_cold | model and transistors |
| shift register testbench failures | 0 | 0 | no corners | RTL, Verilator |
| digital block outputs unknown after reset | 0 | 0 | no corners | RTL, Icarus |
| setup / hold slack of `firdac_digital`, slow and fast libraries, 5 % derate (ns) | ≥ 0 | 30.9 / 0.114 | routed | OpenROAD flow |
| detailed-route violations | 0 | 0 | routed | OpenROAD flow |

The drawn blocks' own configurations show each block DRC clean in the kit's
KLayout deck and matched by LVS (their sections below give areas and wiring
capacitance). Seven planted faults are caught: in the modulator's
configuration `miller_cap_wrong_output` (int1_pm_diff), `chopper_straight`
(int1_chop_offset_nominal), `comp_crosswired` (sndr), `logic_stage7`
(logic_bench) and `decimator_width` (decimator_bench), and in the tap
array's `short_string` (lvs). The compensating DAC's
configuration also catches `comp_crosswired` by LVS.

The project adds rows of its own, from the same runs. Those marked crossed
run slow_cold and fast_hot at 1.08 V and 125 C (ss and ff at low supply and
high temperature), which lie inside the specified ranges and which no
sign-off corner covers. Their sources follow the same rule: every bench
that contains the tap array, the comparator or the compensating DAC
simulates it extracted, and the drawn blocks' own configurations run on the
extracted block alone.

| Figure | Limit | Worst | Where |
|---|---|---|---|
| OTA1 DC gain, crossed (dB) | ≥ 60 | 66.8 | ff, 1.08 V, 125 C |
| INT1 phase margin, crossed, differential / common mode (deg) | ≥ 55 / ≥ 45 | 72.2 / 61.6 | ff, 1.08 V, 125 C / ff, 1.08 V, 125 C |
| INT2 DC gain, corners / crossed (dB) | ≥ 60 | 71.0 / 69.0 | fast_hot / ff, 1.08 V, 125 C |
| INT2 phase margin, crossed, differential / common mode (deg) | ≥ 55 / ≥ 45 | 78.1 / 69.2 | ff, 1.08 V, 125 C / ff, 1.08 V, 125 C |
| OTA1 output range, corners / crossed (V) | ≥ 0.45 | 0.670 / 0.580 | slow_cold / ss and ff, 1.08 V, 125 C |
| OTA2 output range, corners / crossed (V) | ≥ 0.45 | 0.62 / 0.53 | slow_cold / ss, 1.08 V, 125 C |
| y2 peak in the mean window at +0.5 FS (V) | ≤ 0.36 | 0.347 | fast_hot |
| y1 settled from reset at +0.5 FS (clock) | ≤ 32 | 27 | fast_hot |
| integrator start-up from outputs forced low and high, corners / crossed (ns) | ≤ 5000 | 895 / 676 | fast_hot / ff, 1.08 V, 125 C |
| OTA1 input offset, 20 mismatch samples a corner (mV) | ≤ 7.5 | 1.77 | slow_cold sample 12 |
| comparator offset, 20 mismatch samples a corner, the comparator's configuration (mV) | ≤ 20 | 6.70 | fast_hot sample 14 |
| comparator delay at 1 mV overdrive (ns) | ≤ 10 | 2.85 | slow_cold |
| bias output change over compliance (%) | ≤ 5 | 0.127 | fast_hot |
| bias mirror saturation margin, corners / crossed (mV) | ≥ 50 | 84.2 / 77.1 | fast_hot / ff, 1.08 V, 125 C |
| compensating weight ratio error, corners / crossed / the block's configuration (%) | ≤ 1 | 0.147 / 0.185 / 0.147 | slow_cold / ss, 1.08 V, 125 C / slow_cold |
| FIR attenuation of the drawn array with each tap's delay, 20 samples a corner (dB) | ≥ 55 | 63.5 | slow_cold sample 13 |
| co-simulated shift register errors | 0 | 0 | typ |
| model against transistors, mean at -0.5 FS and chopped at +0.5 FS (FS) | ≤ 0.02 | 0.0014 / 0.0014 | typ |
| first clear clock where model and transistor bits differ, +0.5 / -0.5 FS / chopped | ≥ 14 | 50 / 44 / 50 | typ / typ / typ |
| RMS y2 difference, model against transistors, every run (V) | ≤ 0.05 | 0.0136 | fast_hot |
| decimator testbench failures | 0 | 0 | no corners |
| bitstream SNDR less decimated SNDR, ideal loop at -3 dBFS (dB) | ≤ 0.5 | -0.734 | no corners |
| rppd thermal noise present in .noise | 1 | 1 | every corner |
| SNDR at -3 dBFS on the model, unchopped, crossed (dB) | ≥ 80 | 80.9 | ss, 1.08 V, 125 C |
| SNDR at -3 dBFS on the model, chopped at fs/24 (dB) | ≥ 80 | 83.4 | slow_cold |
| chopped INT1 residual input offset, 20 mismatch samples a corner (µV) | ≤ 50 | 47.2 | fast_hot sample 20 |
| chopped INT1 residual input offset, nominal devices (µV) | ≤ 50 | 0.000006 | fast_hot |
| chopper switch edges after the rising edge, earliest / latest, `int1_chop` (ns) | ≥ 5 / ≤ 40 | 5.50 / 8.85 | fast_hot / slow_cold |
| chopper phases' non-overlap (ns) | ≥ 0.1 | 0.31 | fast_hot |
| phase margin that both choppers cost, corners / crossed (deg) | ≤ 5 | 6.07, missed / 3.32 | slow_cold / ss, 1.08 V, 125 C |
| chopped modulator at +0.5 FS: mean error (FS), y1 / y2 peak (V) | ≤ 0.03, ≤ 0.15 / ≤ 0.36 | 0.00048, 0.060 / 0.300 | typ |
| chopped modulator: earliest switch edge less slowest decision / latest switch edge (ns) | ≥ 0.5 / ≤ 40 | 4.63 / 7.22 | typ |
| in-band noise estimate, chopped, corners and crossed (µVrms) | ≤ 15 (stretch) | 13.0 | ss, 1.08 V, 125 C |
| moved falling edge, model against transistors, y1 / y2 step error (%) | ≤ 10 | 3.0 / 2.7 | typ |
| chop control, decimator words and aliasing / its scatter | 0, 0, ≤ 0.3 dB / ≤ 0.1 dB | 0, 0, 0.174 / 0.047 dB | no corners |

`make corners` runs every block bench at the three corners (20 mismatch
samples where matching matters), the whole modulator at +0.5 FS under three
mismatch seeds at typical (worst mean error 0.0019 FS), and the short
benches at five more crossings: ss at 1.08 V and 125 C with bcs passives,
ff at 1.08 V and 125 C with bcs passives, ff at 1.32 V and -40 C with wcs
passives, sf at 1.08 V and -40 C, and fs at 1.32 V and 125 C. Its record is
`doc/corners.rst`, written before the comparator and the compensating DAC
were drawn and not rerun since. Every row held there except the noise
stretch goal, which reached 15.4 µVrms at ss, 1.08 V, 125 C with bcs
passives and at fs, 1.32 V, 125 C. The largest tap on-resistance share,
0.30 %, was at the first of those crossings.

## Open points

- Both choppers together cost 6.07 degrees of OTA1's differential phase
  margin at slow_cold against the same OTA without them, over the 5 degree
  aim, and 2.7 to 3.4 degrees at the other corners and crossings
  (`signoff/pending`, attempts in `doc/failures.rst`). The margin itself is
  73.0 degrees there.
- The smaller chopped first stage raised the unchopped noise estimate to 23
  to 33 µVrms over the corners and crossings, so the 15 µVrms stretch goal is
  now missed unchopped (it was 15.0 to 16.1 µVrms at four crossings before).
  Chopped, the estimate is 9 to 13 µVrms. The unchopped SNDR on the model
  keeps its 80 dB rows.
- The loop script's ideal SQNR at the low end of the RC span (gain 0.81) is
  3.6 dB below nominal, and 2.4 dB with the measured delays, so the aim of
  staying within 3 dB is missed on the ideal loop.
- The model test that holds the ideal FIR loop at 1 ns of jitter within 1 dB
  of the design review's 78.7 dB gives 77.3 dB and stays a listed expected
  failure (`signoff/pending`). The compensating taps and Cd share the jittered
  edge and add their own charge error (78.3 dB without it). The NRZ loop gives
  56.1 dB against 55.8 dB.
- The model takes each tap's rising and falling lag from the taps and
  comp_dac benches, which drive q and qn from ideal complementary sources, so
  the skew of the register's kit output buffers is not in the model. On the
  model 10 ps of rise-fall asymmetry costs about 0.6 dB (`signoff/pending`).
- Fill blockage is drawn on GatPoly only, over the tap array's row and
  tracks. Magic, which extracts every drawn block for sign-off, reads the
  Activ and metal blockage layers as obstructions that remove the resistors
  or the sidewall capacitance from the extraction (`signoff/pending`). The
  compensating DAC and the comparator have no fill blockage.
- The compensating DAC's own row runs without mismatch samples, so its
  matching rests on the centroid test of its drawn strings.
- The digital block's hold slack is 0.114 ns at the fast corner, positive but
  small, between the reset synchroniser's two flops.
- CI misses its 30-minute aim (Run time below, `signoff/pending`).
- The amplifiers and the bias mirror are not drawn yet. Their locked limits
  files are in `signoff/`, and their configurations stand in
  `signoff/pending`.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| inp, inn | analog in | vcm ± 0.4 V | Full scale is 0.8 V differential peak. A sine is taken up to -1 dBFS, and a 0 dBFS sine overloads the loop. |
| clk | digital in | 0 / vdd, 6.144 MHz | comparator on the rising edge, shift register on the falling edge |
| rst_n | digital in | active low, any timing | closes the integrator reset switches and loads 0101... into the shift register at once, released through a synchroniser |
| chop_en | digital in | 0 / vdd, any timing | low holds both choppers of OTA1 straight, high chops OTA1 at fs/24 = 256 kHz, synchronised inside |
| dout | digital out | 0 / vdd | the modulator bit q[0], valid after each falling edge |
| vrefp, vrefn | reference in | 1.0 V, 0.2 V | tap inverter rails, carry the DAC current |
| vcm | bias in | 0.6 V | output common mode of both OTAs |
| ibias | current in | 10 µA | into the cascode bias mirror |
| vdd, vss | supply | 1.08 to 1.32 V | |
| word[16:0] | digital out | 0 / vdd | decimated output of `firdac_digital`, two's complement, 192 kS/s |
| valid | digital out | 0 / vdd | high for one clock when a new word appears, from the fourth word after reset |

Hold `rst_n` low for at least two clocks, and for 5 µs after power-up. It may
come from any microcontroller pin or register, because the digital block
asserts the reset at once and releases it through a two-flop synchroniser on
the falling clock edge. The integrator reset switches open on the same falling
edge as the shift register, 1 to 2 clocks after `rst_n` rises, and the loop
takes its first decision on the next rising edge, so the loop starts 1.5 to
2.5 clocks after the release of `rst_n`. `chop_en` may change at any time as
well, because it passes through a synchroniser of its own.

With reset closed, each OTA has a second stable state with both outputs near
0 V, which a detector in its common-mode loop breaks. The `startup` bench
forces both outputs of both integrators to 0 V and to vdd and releases them
with reset held. They settle within 50 mV of vcm in 895 ns at worst (INT1
from vdd at fast_hot). A 1 (dout high) means the input was above the feedback.

## Loop

`make loop` measures the tap weights and delays at typical, fits the loop and
prints its component values, and then the pole radius and SQNR over the span
of RC, for ideal lines and for the measured ones. The prototype NTF is
(1 - z^-1)^2 / D(z) with an out-of-band gain of 1.7, which gives
D(z) = 1 - 1.0136 z^-1 + 0.3394 z^-2. The comparator decides on the rising
edge and the shift register takes the bit on the falling edge, so tap k
drives from (n + 1/2 + k) T. The sampled loop is then matched exactly by the
double integration through R2, the feedforward Cff, eleven compensating taps
and the direct capacitor Cd. Cff on its own only adds the same weight to every
compensating tap, so we spend that freedom on nulling the twelfth compensating
tap, which is therefore not built. The input feedforward Rff cancels the
compensating DAC's DC at INT2, so y1 carries only the filtered quantization
error.

| Element (per side) | Value |
|---|---|
| Rin, Rff | 50 kΩ |
| main tap | 600 kΩ (12 units of Ru) |
| C1 | 6.5 pF |
| R2 | 207.3 kΩ (4 segments) |
| C2 | 8.0 pF |
| Cff | 0.196 pF |
| Cd, behind Rd | 0.497 pF, 50 kΩ |
| compensating taps 0 to 10 | 118.7k, 496.6k, 522.8k, 620.8k, 662.2k, 827.7k, 903.0k, 1.242M, 1.419M, 2.483M, 3.311M |

With Rff held at Ru, C2 only scales y2, so 8 pF halves it with every other
component unchanged. Cd sits behind a 50 kΩ resistor so that its charge
reaches INT2 over 25 ns, which OTA2 can follow. The kit's rppd model puts a
resistor's capacitance at its two ends, so every resistor above 200 kΩ is
simulated as a chain of segments (four, or eight for the two longest
compensating taps) and the main strings as their twelve drawn units. The
`taps` and `comp_dac` benches measure each tap's weight and line delay by
charge integration.

| Delay at typ (T = 162.8 ns), extracted | Value |
|---|---|
| main taps | 21.5 to 21.8 ns (0.13 T) |
| compensating taps 0 to 10 | 0.7 ns to 364 ns (0.004 T to 2.24 T) |
| Cd behind Rd | 26.2 ns (0.16 T) |

`make loop` at typ gives these figures, with the SQNR at -3 dBFS and a
coherent tone nearest 997 Hz taken as the power mean of eight records whose
tone starts at spread phases (a single record scatters by about 1 dB):

| Integrator gain | Pole radius, ideal / measured | SQNR, ideal / measured (dB) |
|---|---|---|
| 0.81 | 0.836 / 0.847 | 82.3 / 82.9 |
| 1.00 | 0.583 / 0.837 | 86.0 / 85.3 |
| 1.25 | 0.826 / 0.863 | 87.6 / 87.4 |

The measured delays cost 0.7 dB at nominal and keep every pole within 0.87,
so the loop was not reshaped. Started from the reset word, the loop with the
measured delays takes y1 into a 0.15 V band by clock 25 at +0.5 FS and by
clock 14 at -0.5 FS, as the transistor runs do.

## Model

The model in `model/` is real-number SystemVerilog, one module a block as in
the circuit, and it runs in Verilator (`make model-bin`). Each integrator is
its capacitor around an OTA with finite DC gain and two poles, placed so that
the loop gain, unity-gain frequency and phase margin are those that
`int1_loop` and `int2_loop` measure. Each step of 1/8 clock is solved
exactly. The integrators clip at the OTA swing, the output at which the
incremental gain has fallen 40 dB (`out_swing_v`), and they start from the
drop that the input current leaves across each closed reset switch. Every
main and compensating tap has its own signed weight and two first-order line
lags, one after a rising and one after a falling edge of its bit, as the
`taps` and `comp_dac` benches time them, and a tap's charge is integrated
exactly wherever its edge falls in a step, so jitter is charge-exact. Clock jitter is one draw per falling edge, shared
by every tap and Cd because all flops share that edge, and one per rising
edge at the comparator. INT1's noise is an estimate, white plus 1/f fitted to
`.noise` of `int1_noise`. The comparator has its measured offset and delay,
and the shift register is `rtl/firdac_sr.sv` itself.

The `model` bench (`benches/model.py`, `firdac/extract.py`) runs the block
benches at its corner through the netlist that signoff hands it, with the
extracted tap array, comparator and compensating DAC, and writes every
parameter with its source bench into `params.txt` in its run folder. The
clock and the full scale are read from the modulator deck (`.param tclk` and
`full_scale`). Nothing comes from the loop script, so a wiring error in a
block reaches the model. The planted fault that takes the compensating DAC's
strings to the wrong output rail in its layout turns their weights over, and
the model's SNDR collapses (9.0 dB at typ, run by hand).

The `agreement` bench runs the 160-clock transistor modulator and the model,
without its noise because the transient has none, from the same reset at
+0.5 FS at every corner, at -0.5 FS at typ and chopped at +0.5 FS at typ.
Both count clock 1 from the synchronised release: the transistor run saves
`rst_sync_n`, and the model passes the bench's rst_n time through the same
two-flop synchroniser, so the run fails if the two releases fall on
different edges. It compares the windowed
means, y2 at the decisions up to the first clock at which the bits differ at
all, and the first clock at which they differ clearly. A differing decision
with either loop's y2 within three times that y2 RMS difference of zero is a
tie: the model is run again with the transistors' bit forced there, so
neither the tie nor the different trajectory that it starts counts.

The 160-clock agreement resolves errors that move y2 by tens of mV at the
decisions, or that move decisions taken clear of zero. We checked this by
hand at typ, running the model with one parameter changed against the
transistor records of `signoff sim signoff/firdac.toml agreement --corner
typ` at +0.5 and -0.5 FS:

| Model error | SNDR at typ (dB) | Caught by |
|---|---|---|
| none, as extracted | 84.7 | |
| compensating weights halved | 34.6 | y2 RMS (648 mV) |
| compensating tap 0 removed | 34.9 | y2 RMS (693 mV), mean (0.095 FS) |
| Cd removed | 70.7 | y2 RMS (98 mV) |
| R2 halved (k2 doubled) | 88.1 | y2 RMS (412 mV) |
| comparator offset 40 mV | 84.9 | first clear difference at clock 8 at -0.5 FS |
| Cd × 1.2, Cff × 0.5, Cff × 2, every delay zeroed, compensating tap 9 or 10 removed | 84.0 to 84.7 | nothing |

So the agreement catches the gross loop errors, but the seven errors in the
last line, each worth at most 0.7 dB of SNDR, pass every agreement row
(first clear difference at clock 33 or later, y2 within 36 mV, means within
0.003 FS). Errors of that size rest on the block benches that measure each
parameter, not on the agreement.

The `edge_shift` bench checks the edge that the jitter rows rest on. It moves
one falling clock edge 3 ns late in the 160-clock transistor run at +0.5 FS
and in the model, which takes the transistors' bits, and compares the y1 and
y2 steps over the three decisions after it. The first run at typ read a y1
step of -1.17 mV on transistors against -1.14 mV in the model (3.0 %) and a
y2 step of -5.01 mV against -5.14 mV (2.7 %), and its rows hold both within
10 %.

`make model` extracts the parameters at typ and prints the model's figures,
`make jitter` draws SNDR against rms jitter for the FIR loop and for the same
modulator redesigned around a one-tap NRZ DAC with the same NTF:

![SNDR against jitter](doc/jitter.png)

| Jitter (rms), typ | FIR loop (dB) | NRZ loop (dB) |
|---|---|---|
| 0 | 84.7 | 85.2 |
| 1 ns | 76.7 | 56.5 |
| 2 ns | 71.7 | 50.0 |
| 3 ns | 68.3 | 46.8 |

The model runs 155,000 to 190,000 decisions a second on one core (200,000
decisions with noise, 1 ns jitter and a tone in 1.05 to 1.29 s of user time,
`build/model/firdac_model` fed the settings that `firdac.model.run_settings`
writes, on an 8-core machine at a load of 0.3 to 1.3). One SNDR figure is
the power mean of eight seeds of 2^16 decisions after 4,096 settling clocks.
It counts the noise from 281 Hz, the third bin of the 2^16-decision record,
to 24 kHz, so INT1's unchopped 1/f noise below 281 Hz, which the in-band
noise row integrates from 1 Hz, is not in it. The `model` bench takes about
3 minutes at a corner, most of it in the block benches.

At +0.95 FS at typ (`signoff sim signoff/firdac.toml agreement --corner typ
--at vin=0.95`), where y2 rails, the model's mean was within 0.0024 FS of the
transistors', the bitstreams first differed at clock 114, and y2 agreed
within 44 mV RMS up to there. That run was made before the comparator and
the compensating DAC were drawn, with the model's noise on, and has not been
repeated.

## Chopped first integrator

With `chop_en` high, OTA1's first stage is chopped at fch = fs/24 = 256 kHz.
The input chopper sits between INT1's summing nodes and the gates of the input
pair, and the output chopper between the first-stage drains (cascodes and
loads) and the Miller second stage, both inside `spice/ota_core.sp`. The pair,
cascodes and loads turn over at every chop edge, so their offset and 1/f
noise leave the band, while OTA1's outputs, its Miller capacitors, C1 and
everything after y1 never turn over. With `chop_en` low both choppers stay
straight and the modulator is the unchopped one. Both stay in OTA1 either
way, so every unchopped row is met with the choppers in place.

Each chop edge samples the virtual ground, so shaped noise folds down from
multiples of 2 fch = fs/12, which are exactly the nulls of the main FIR DAC.
That is why the chop clock is fs/(2N) for N = 12 taps (Pavan, "Dissecting
Design Choices for Power Efficient Continuous-time ΔΣ Converters", slides 55
to 63 and 81 to 82). At fs/20 the nulls and the folding frequencies no longer
meet.

The switches are transmission gates of 16 µm at L = 0.3 µm at the input and
6 µm at the output, sized at ss, 1.08 V and both ends of the temperature
range, where they drive least at vcm. With the first stage's 1/f noise out of
the band, the pair shrank from 99u x 3.3u to 28u x 1.5u and the loads from
139.2u x 12u to 46.4u x 4u, which keeps the gate-side pole of the input
chopper far beyond the loop crossing. The Miller network moved to Rz =
1.3 kOhm and Cc = 1.2 pF.

The chop state comes from a divide-by-24 of clk in the digital block and
changes just after a rising edge, when the comparator is still regenerating.
`spice/chop_driver.sp` delays it through sixteen kit delay cells
(`sg13g2_dlygate4sd3_1`) and two NOR gates that make the phases break before
make, so the switches move 5.5 to 6.0 ns after the rising edge at fast_hot
and 7.4 to 8.9 ns at slow_cold (`int1_chop`), after the comparator's slowest
decision (2.85 ns at slow_cold at 1 mV) and far ahead of the falling edge at
81 ns where the taps switch.

Chopping costs charge at every edge. The pair's gate capacitance turns over
and puts 2 Ci vx into the summing nodes, and mismatched injection of the
input switches leaves a residual offset of 2 fch ΔQ Rin. The
`int1_chop` bench holds INT1 at a DC point with a feedback resistor of 2 Rin
across C1, chops it from a real clock through the chop driver, and reads the
residual input offset over whole chop periods and the mean y1 step at each
kind of edge times C1 (the edge charge that the model takes). With mismatch
the edge charge reaches ±20 fC a sample, equal and opposite at the two kinds
of edge, and without mismatch it is below 1e-6 fC.

The smaller first stage costs the unchopped noise estimate, which rose from
13 to 15 µVrms to 23 to 33 µVrms over the corners and crossings, so the
specification's stretch goal is now missed unchopped. The chopped estimate,
the white part of the same fitted `.noise` spectrum of INT1 with its
resistors, reads 9 to 13 µVrms. Both are estimates from `.noise`, because
ngspice has no periodic noise analysis. The unchopped SNDR on the model keeps
its 80 dB row at every corner and crossing.

The model chops as the circuit does: OTA1's offset and the 1/f part of its
noise are multiplied by the chop waveform, and the edge charges land at
every chop edge. The model bench takes those from `int1_chop` with nominal
devices at its corner, where they are below 1e-6 fC and move no figure. The
switch edges come `chop_delay_s` (6.8 ns, the middle of the typ run's switch
edges, a constant that is not simulated at the other corners) after the
rising edge. `make chop`
draws the low-frequency spectrum of the model without chopping, at fs/24 and
at fs/20, with OTA1's offset set to 0.74 mV, the worst unchopped mismatch
offset before the pair shrank.

![Chopped spectra](doc/chop_spectrum.png)

The chopped modulator at +0.5 FS, from the synchronised reset, gave these
figures. Switch edges and decisions are timed from their rising clock edge,
and the slowest decision is the latest move of the comparator's latch output
in the run.

| Run | Mean error (FS) | y1 / y2 peak (V) | Switch edges (ns) | Slowest decision (ns) |
|---|---|---|---|---|
| typ, CI (`make signoff` on a clean clone) | 0.00048 | 0.060 / 0.300 | 6.33 to 7.22 | 1.69 |
| slow_cold, `doc/corners_chopped.rst` | 0.00096 | 0.038 / 0.250 | 8.13 to 9.67 | 2.37 |
| fast_hot, `doc/corners_chopped.rst`, post read again (`doc/failures.rst`) | 0.00096 | 0.090 / 0.341 | 5.83 to 6.42 | 1.32 |
| typ, chopping raised at 10 µs, `doc/corners_mode_change.rst` | 0.00048 | 0.059 / 0.297 | 6.33 to 7.22 | 1.44 |

CI runs the chopped modulator at typ. The chopped modulator at slow_cold and
fast_hot is recorded in `doc/corners_chopped.rst` (`python3 -m firdac.corners
--only modulator_chopped --output doc/corners_chopped.rst`), and a mode
change, `chop_en` raised at 10 µs in a run at typ and judged by the y1 and y2
peaks of the mean window, which runs from 5.9 to 26.7 µs and so holds the
16.7 µs after the change, in `doc/corners_mode_change.rst` (`--only
mode_change`). `make corners` runs both with the rest, and also the chopped
modulator at ss, 1.08 V, 125 C and at ff, 1.32 V, -40 C, which were not run
for this record.

## Digital block and flow

The digital block `firdac_digital` (`rtl/firdac_digital.sv`) holds a reset
synchroniser, the tap shift register `rtl/firdac_sr.sv`, the chop clock of
OTA1 and a sinc-cubed decimator `rtl/firdac_decimator.sv` of the modulator
bit dout = q[0]. The first three act on the analog loop and form
`rtl/firdac_loop_logic.sv`. Transistor runs co-simulate only that part,
through the wrapper `rtl/firdac_sr_cosim.sv`, so they see the same
synchroniser and chop clock as the block.

| Port | Direction | Width | Notes |
|---|---|---|---|
| clk | in | 1 | 6.144 MHz, shift register and reset synchroniser on the falling edge, chop clock and decimator on the rising edge |
| rst_n | in | 1 | active low, any timing, asserted at once and released through the synchroniser |
| chop_en | in | 1 | high chops OTA1, low holds both choppers straight, any timing |
| d | in | 1 | comparator decision, taken on the falling edge |
| q, qn | out | 12 each | tap drives, q[0] is dout |
| rst_sync_n | out | 1 | synchronised reset, to the integrator reset switches |
| chop | out | 1 | chop state of OTA1 (low is straight), to the chop driver |
| word | out | 17 | decimated word, two's complement |
| valid | out | 1 | high for one clock when a new word appears, from the fourth word after reset |

We assume that `rst_n` comes from a microcontroller pin or register that is
not timed to clk. It clears two flops on the falling edge at once, and they
release `rst_sync_n` on the second falling edge after `rst_n` rises.
`rst_sync_n` resets the shift register and leaves the block for the
integrators' reset switches, so the loop and the register start on the same
falling edge whatever the timing of `rst_n`. One more flop on the next rising
edge releases the chop clock and the decimator, so the decimator's first
sample is the loop's first decision. The loop starts 1.5 to 2.5 clocks after
the release of `rst_n`.

`chop` is a divide-by-24 of clk. It toggles every 12 rising edges, so one
chop period is 24 clocks and fch = fs/24 = 256 kHz, whose edges at fs/12 fall
on the nulls of the 12-tap FIR DAC. It comes from a flop on the rising edge
and changes only just after that edge, and the analog chop driver adds the
delay that puts the switch edges after the comparator's decision. `chop_en`
passes a two-flop synchroniser on the rising edge. While it is low, `chop`
stays low and both choppers are straight. When it rises, the divider starts
from a whole period, 12 clocks straight and then 12 crossed. Reset holds
`chop` low.

The decimator is a third-order CIC with R = 32. It takes each decision on
the rising clock edge as +1 or -1, half a clock after the shift register
moved it, runs three integrators at 6.144 MHz and three combs at 192 kHz,
and puts out a 17-bit word every 32 clocks. The integrators wrap modulo 2^17,
which is exact because the word holds the whole output range. The final
low-pass filter is left to the microcontroller.

The word is the sum of the last 94 decisions weighted by the sinc-cubed
coefficients, which add up to 32768. All ones read +32768 and all zeros
-32768, so a DC input of x FS reads 32768 x (+0.5 FS gives +16384). A 16-bit
word would read +32768 as -32768, which is why the word has 17 bits and must
be sign-extended from bit 16. The word changes on the rising edge that raises
`valid` and holds for 32 clocks, and it sums the decisions taken up to three
rising edges earlier. The first three words after the release still count
the cleared filter, so `valid` stays low for them. The first flagged word is
the fourth, on the 128th rising edge after the loop's first decision, and it
is the first whose window holds only decisions taken after the release. The
microcontroller may take a word on the rising edge where it sees `valid` high
or at any time in the 31 clocks after it. The datasheet gives this timing as
a table in its section "Word interface". The droop at 24 kHz is 0.67 dB, and
the attenuation at 168 kHz, the nearest frequency that folds into the band,
is 51.3 dB.

`benches/firdac_sr_tb.sv` checks the loop's logic in Verilator against a
reference model of its own over 40,000 clocks with a fixed seed: random bits,
`rst_n` asserted at random points of the clock and on the edges themselves and
released in every sixteenth of the clock period between the edges, and
`chop_en` toggled at random points. Every tap, `rst_sync_n` and `chop` are
compared after every event. `benches/firdac_decimator_tb.sv` checks the
decimator inside the whole block against a direct sinc-cubed sum of the
decisions on d over 80,000 clocks with a fixed seed: random bits at random
densities, runs of ones and zeros of at least 125 clocks whose starts step
through all 32 phases (a phase that never reaches full scale fails), and
resets and `chop_en` changes at random points. It compares every word and
strobe, among them the first flagged word after each release.
`benches/firdac_digital_reset.sv` drives every input of the whole block
unknown in Icarus, asserts reset, releases it between the edges, and runs to
the first flagged word and one more while it counts unknown output bits.
`firdac/logic.py` runs all three as the `logic` bench (`make logic`).

| Figure (`make logic`, RTL, no corners) | Limit | Value |
|---|---|---|
| loop's logic mismatches, 248,759 checks, 246 resets (`logic_bench`) | 0 | 0 |
| chop mismatches, 1,448 toggles over 239 rises of `chop_en` (`chop_control`) | 0 | 0 |
| decimator mismatches, 240,252 checks over 2,181 flagged words, 228 full-scale runs, 95 resets, 77 first flagged words after a release (`decimator_bench`) | 0 | 0 |
| unknown output bits after reset (`logic_reset`) | 0 | 0 |

The planted stage-7 fault fails the loop's logic testbench, and the planted
16-bit word width reads -32768 at full scale and fails the decimator's with
21,547 mismatches.

`benches/shift_register.sp` runs the wrapper in ngspice through `d_cosim`
behind kit output buffers and checks the reset word, the shift, the
synchronised release and assertion of the reset, and the chop clock at the
buffered outputs. The typ run

    signoff sim signoff/firdac.toml shift_register --corner typ

counts 0 errors (`shift_register_cosim`). It measures at most 0.337 ns from
the falling edge to q and qn, 0.311 ns from the falling edge to `rst_sync_n`,
0.326 ns from `rst_n` low to `rst_sync_n` low, and at most 0.370 ns from the
rising edge to `chop`.

`make decimate` runs the ideal loop of the model (`firdac.model.ideal_params`)
at -3 dBFS with the coherent tone nearest 997 Hz (1031.25 Hz, 11 cycles of
the 2048-word record), 2^16 decisions after 4,096 settling clocks with seed
1, feeds them through the RTL block in Verilator from its synchronised
release, and draws the two plots below. Every flagged word is compared with
an exact sinc-cubed sum of the block's own input bits. The aliasing alone is
measured on four more records of 2^22 decisions at 997.6 Hz, with the tone
at phases 0, 90, 180 and 270 degrees. For each, the SNDR from 4.4 Hz (the
third bin) to 24 kHz of the bitstream through the same sinc-cubed response at
fs without decimation is compared with that of the decimated words of the
same span, so only what decimation folds into the band is left. The
`decimator` bench does the same in sign-off.

| Figure (`make decimate`, ideal loop, no corners) | Limit | Value |
|---|---|---|
| words that differ from the exact sum (`decimator_words`) | 0 | 0 |
| bitstream SNDR, 281 Hz to 24 kHz | | 86.50 dB |
| decimated SNDR, 281 Hz to 24 kHz, 2048 words | | 87.23 dB |
| bitstream less decimated (`decimator_sndr`) | ≤ 0.5 dB | -0.73 dB |
| filtered at fs less decimated, worst of four tone phases (`decimator_aliasing`) | ≤ 0.3 dB | 0.174 dB |
| largest less least of those four (`decimator_aliasing_scatter`) | ≤ 0.1 dB | 0.047 dB |

The decimated SNDR reads higher than the bitstream's because the droop
removes band-edge noise. The four aliasing figures are 0.127, 0.152, 0.138
and 0.174 dB.

![decimated spectrum](doc/decimator_spectrum.png)
![sinc-cubed response](doc/cic_response.png)

`make synth` maps the block onto sg13g2_stdcell with Yosys (`read_slang`) at
the typical library, 753 cells and 13,840 µm². `firdac/flow.py` (`make flow`)
runs the kit's stock OpenROAD flow (`flow/config.mk`) at 6.144 MHz with the
slow and fast Liberty and a 5 % derate on a 170 µm core, with the routing
tracks set on the cells' grid (`flow/make_tracks.tcl`), and prints the routed
slack and violations. The constraints treat `rst_n` and `chop_en` as false
paths, because each reaches only its synchroniser. `rst_sync_n` is timed like
the taps, to a fifth of a period after the falling edge, and `chop` to a fifth
of a period after the rising edge. The flow runs synthesis on its own under a
300 s limit (it takes 8 to 12 s). Yosys and its ABC process once slept on
their pipes for a whole CI run, so a synthesis that reaches the limit has its
process group killed and is rerun, at most twice, each rerun logged, and a
third hang fails the bench.

| Figure (`make flow`, routed, 5 % derate) | Limit | Value |
|---|---|---|
| setup slack, slow / fast library | ≥ 0 | 30.924 / 31.880 ns |
| hold slack, slow / fast library | ≥ 0 | 0.274 / 0.114 ns |
| detailed-route violations | 0 | 0 |
| placed cell area | | 18,848 µm², 67 % of the core |

The worst setup path is the qn[0] output at the slow corner, and the worst
hold path is the reset synchroniser's first flop into its second at the fast
corner.

## Tap array layout

![tap array layout](doc/tap_array.png)

`make gds` draws the array with one klayout.db script (`layout/tap_array.py`)
from the kit's PCells, and `make layout` signs it off with
`signoff/tap_array.toml`. The 292 rppd units stand in one row at a 1.4 µm
pitch. The left half holds six units of every string, tap 0 outermost and the
p and n strings side by side, and the right half is its mirror image, so a
linear gradient of sheet resistance cancels between taps. Two dummy units on
vss close each end. The 24 inverters sit under the left half, each below the
first unit of its string, between the vrefp and vrefn rails. The outp and
outn rails run along the top on Metal3, and above them each string's halves
are joined by a Metal3 track. The tracks stand at a 2 µm pitch with a vss
shield between every two and outside the outermost, every track runs the
full width of the outermost link, and every link's Metal2 climbs to the
highest track. A substrate ring on vss surrounds the block, and a GatPoly
fill blockage covers the row and its tracks. Every port is labelled on its
pin layer and its text layer, and every inverter output (drive_p0 to
drive_n11) on Metal2, so that a bench can probe them on a faulty layout too.

The extraction shows what the layout promises. At typ every tap's delay lies
between 21.5 and 21.8 ns, and the nulls with each tap's weight and delay are
63.5 dB deep at worst over 20 mismatch samples at every
corner (slow_cold sample 13). Before the shields the two outermost taps ran
2.2 to 2.9 ns early and those nulls were 49.7 dB deep. The link node in the
middle of each string carries 64 to 67 fF. LVS cannot see placement, so
`tests/test_layout.py` traces every string from its inverter output to its
output rail through the drawn GDS and checks that its units' centroid lies
at the centre of the row; a copy with the right halves of p0 and p1
exchanged reads ±8.4 µm and fails.

| Item (`signoff run signoff/tap_array.toml`) | Result |
|---|---|
| area | 72,776 µm² |
| DRC, kit's KLayout deck | clean (density and antenna rules not run) |
| LVS | match |
| extracted wiring capacitance | 5.2 pF, of which 3.3 pF on the floating rppd body nodes that Magic leaves and 1.9 pF on the wires |
| planted fault `short_string` | LVS fails |

The kit's rppd model already carries each body's capacitance, so the 3.3 pF
on the floating body nodes is Magic's second count of it, coupled to the
wires nearby; those nodes are why the decks need KLU. The split was taken
from the netlist of `signoff extract signoff/tap_array.toml` by summing the
capacitors on nodes that no device terminal touches.

## Comparator layout

![comparator layout](doc/comparator.png)

`make gds` draws the StrongARM comparator and its set-reset latch from the
kit's PCells with `layout/comparator.py`, and `signoff/comparator.toml` signs
it off. Every device is built from single-finger units at a 1.6 µm pitch. The
input row holds the input pair, with the tail split into two units at its
ends. The next row holds the NMOS latch pair, and the third, inside the
n-well, the PMOS latch pair with the four precharge devices at its ends. Each
pair is four units a side in the order A B B A B A A B, with a dummy of the
same size at each end whose terminals all sit on vss (vdd for the PMOS). Both
sides of a pair therefore share one centroid, and the right half of the block
is the left half mirrored with p and n exchanged. The three pairs stand in the
same columns. Above the well tie, the set path is on the left and the reset
path on the right, with the NAND pair in the middle.

Gates drop to Metal2 tracks below their row, and sources and drains run to
tracks above it. Metal3 lines at the sides join the tracks of one net. Every
group of tracks reads the same from both ends with p and n exchanged, and
every strip runs to the far end of its group, so the two nets of a pair see
the same wiring. A ring of ptap1 strips ties the substrate, and an ntap1
strip across the n-well carries vdd. Every port is labelled on the pin and
text layers, and tail, mid_p, mid_n, latch_p and latch_n on Metal2.
`tests/test_comparator_layout.py` reads the drawn GDS back and checks the
centroids, the dummies and the mirrored halves, which LVS cannot see.

| Item | Result |
|---|---|
| area | 1,072.6 µm² (30.3 µm × 35.4 µm) |
| DRC, kit's KLayout deck | clean (density and antenna rules not run) |
| LVS | match: 52 drawn transistors against 27 schematic devices, after the units merge and the six dummies drop out |
| extracted wiring capacitance | 121.7 fF, about 30 fF on each latch node and 16 fF on each pair drain, p and n within 1.2 % |
| offset, 20 samples at every corner (`signoff run signoff/comparator.toml`) | 6.70 mV at worst (fast_hot sample 14) |
| delay at 1 mV overdrive (`signoff sim signoff/firdac.toml comparator`, each corner) | 1.89 / 2.85 / 1.70 ns at typ / slow_cold / fast_hot, against 1.16 / 1.65 ns on the schematic at typ / slow_cold |

The offset row, 20 fixed-seed mismatch samples at every corner, is held in
the comparator's own configuration, on the extracted block. Drawing a device
as four units averages the kit's per-device width and length mismatch over four
draws, while the threshold spread stays the same. The wiring on the latch
nodes slows the decision at slow_cold from 1.65 to 2.85 ns, well inside the
10 ns limit.

## Compensating DAC layout

![compensating DAC layout](doc/comp_dac.png)

`make gds` draws the compensating DAC with `layout/comp_dac.py` from the kit's
PCells, and `signoff/comp_dac.toml` signs it off. Each tap keeps the
schematic's segments: tap 0 is one rppd of 231.5 µm, taps 1 to 8 are four
segments each and taps 9 and 10 eight, all 0.5 µm wide. Every segment is its
own straight PCell, so the extracted netlist keeps the line capacitance that
sets each tap's delay. The 98 segments, the two 1 µm wide Rd and four dummies
on vss stand in one row at a 1.4 µm pitch.

Each string of taps 1 to 10 is split into two halves placed as mirror images
about the centre of the row, p beside n, with tap 10 outermost, so every
string has its centroid at the centre and a linear gradient of sheet
resistance cancels between taps to first order. Tap 0 and Rd of each side
stand at the centre, either side of two Metal4 straps that carry outp and
outn up to Cd, a pair of 18.15 µm cap_cmim above the short centre columns.
Every string enters and leaves at the bottom, with its inverter below its
first segment. The halves of a string are joined by a Metal3 track that runs
only as far as the string itself; the tracks nest, so no link crosses another
string's track, and a vss shield between every two links gives each link the
same neighbours. Every port and every drive node (drive_p0 to drive_n10) is
labelled on the pin and text layers; q11 and qn11 are pins only, because tap
11 is not built. A substrate ring on vss surrounds the block. The picture
shows the layers up to Metal3, so Cd and its straps do not appear.
`tests/test_comp_dac_layout.py` follows each string through the drawn GDS and
checks its segment lengths and that its centroid lies within 0.01 µm of the
centre, and it finds exchanged halves, which LVS passes.

| Item | Result |
|---|---|
| size, area | 153.7 × 871.6 µm, 133,935 µm² |
| DRC, kit's KLayout deck | clean (density and antenna rules not run) |
| LVS | 146 devices and 30 ports match |
| extracted wiring capacitance | 6.76 pF, of which 6.14 pF on the 104 floating rppd body nodes |
| Cd, extracted / schematic, typ | 499.2 / 497.0 fF |
| weight ratio error, every corner (`signoff run signoff/comp_dac.toml`) | 0.147 % at worst (slow_cold) |
| planted fault `comp_crosswired` | LVS fails; the model's SNDR at typ falls to 9.0 dB |

The extracted taps are 8 to 18 % slower than the schematic's, mostly from
the link tracks and the joins between segments: at typ tap 10 takes 364 ns
against 337 ns and tap 0 0.71 ns against 0.62 ns
(`signoff sim signoff/comp_dac.toml comp_dac --corner typ`, with and without
`--schematic`). The model reads these delays and gave 84.57 dB at typ against
84.58 dB with the schematic. The route from the block to INT2, which the
block's extraction leaves out, is estimated in `spice/int2.sp` (10 fF a
side).

## Use

```
make typ      # whole modulator on transistors at typical, +0.5 FS and -0.5 FS
make test     # unit tests of the measurement, loop, layout and bench code
make loop     # tap weights and delays, loop fit and SQNR over the RC span
make gds      # draw every block under layout/ into build/layout/
make layout   # draw and sign off every drawn block
make corners  # corners, mismatch, crossings and the chopped modulator, written to doc/corners.rst
make model    # model parameters from the block benches at typ, and the model's figures
make jitter   # SNDR against jitter, FIR and NRZ loops, on the typ parameters (doc/jitter.png)
make chop     # low-frequency spectra unchopped, chopped at fs/24 and at fs/20, on the typ parameters (doc/chop_spectrum.png)
make logic    # digital block testbenches and reset test
make decimate # decimator bench, decimated spectrum and response (doc/decimator_spectrum.png, doc/cic_response.png)
make synth    # Yosys mapping of firdac_digital onto sg13g2_stdcell
make flow     # OpenROAD flow of firdac_digital, slow and fast corners
make signoff  # every configuration in signoff/, side by side, each whole
make datasheet # doc/datasheet.rst and its plots, from the last make signoff, model and jitter
```

`make typ` runs the modulator rows that sit at the typical corner: four
160-clock transistor runs side by side, +0.5 FS and -0.5 FS, each with
chopping off and on. On a fresh clone of commit c07d72f on the 8-core
machine, with an empty `HOME`, it took 12 min 45 s.

Every target that simulates a drawn block draws it first. `.ci/run` installs
the Python packages of `requirements.txt` (and `patch` and `g++` from Debian
where missing), builds the co-simulated shift register and the model, runs
`make test`, draws the three blocks, runs `signoff run` whole on the four
configurations side by side (`signoff/firdac.toml` on every core, the drawn
blocks' on two each), and prints `signoff/pending`.

The project needs these tools on the machine: `signoff`, the project's
sign-off command, ngspice 45 with XSPICE, KLU, `d_cosim` and its Icarus bridge
(`ivlng`), Icarus Verilog, Verilator 5, Yosys with `read_slang`, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout and its Python module, GNU
Make, g++, Python 3 and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run that
ends in `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending`,
the verdict is `SIGNOFF OPEN`.

## Run time

One 160-clock modulator run at typical with the three drawn blocks extracted
(`signoff sim signoff/firdac.toml modulator --corner typ --at vin=0.5`), on
one thread, with `maxstep` at 8 ns, gear integration and KLU, took:

| Circuit | Analysis time (s) | Time points | Load on the 8-core machine |
|---|---|---|---|
| before the choppers (commit 135a3fd, clean clone) | 398 | 18,550 | about 4, other runs |
| with the choppers, chopping off | 691 | 18,842 | about 4 to 5, other runs |
| with the choppers, chopping on (`--at chop_en=1`) | 780 | 20,967 | about 4 to 5, other runs |

The run grew by more than half, while its time points and Newton iterations
(67,010 against 68,297) stayed nearly the same. The time goes into device
evaluation. The choppers add 32 switch transistors to OTA1, and the chop
driver adds about 170 more in kit cells, sixteen delay cells of eight
transistors each among them. That is roughly half as many MOS devices again
as the run had, each a PSP evaluation at every iteration. The chop driver's
delay chain is the larger part, so a shorter way to delay the chop edges
past the comparator's decision would win back most of it. The two runs with
the choppers used OTA1 as it stood an hour before its final sizing, which
changed device sizes but not the device count. KLU is needed, because the
extracted blocks' coupling capacitors on the floating rppd body nodes make
the default sparse solver about 30 times slower.

The last whole `.ci/run` measured here ran on a clean clone of commit
40c55f8 on the 8-core machine with nothing else running. It took 3,067 s
in all: 240 s of tests, then the four configurations side by side, firdac
2,723 s (its rows 2,158 s, its five planted faults 564 s), tap_array 959 s,
comparator 861 s and comp_dac 164 s. The run before it, on commit e5472fd,
took 3,502 s with two short start-up runs beside its planted faults. The
modulator's configuration sets the wall time. In it, the modulator bench's
four unchopped 160-clock transistor runs took 950 to 963 s of analysis time
each and its chopped run 661 s, with the other runs of the configuration
beside them, and the agreement bench makes five more 160-clock transistor
runs. CI misses its 30-minute aim (`signoff/pending`).

## Layout of the repository

| Path | Content |
|---|---|
| `spice/` | one block a file: `ota_core` with its choppers, `ota_cmfb`, `ota2_core`, `ota2_cmfb`, the wrappers `ota` and `ota2`, `int1`, `int2`, `comparator`, `bias`, `tap_array`, `comp_dac`, `shift_register`, `chop_driver`, and the top level `firdac` |
| `layout/` | the klayout.db scripts of the tap array, the comparator and the compensating DAC, and the script that renders their pictures |
| `rtl/` | the digital block `firdac_digital`: the reset synchroniser `firdac_reset_sync`, the shift register `firdac_sr`, the chop clock `firdac_chop`, the three together as `firdac_loop_logic`, the decimator `firdac_decimator`, their package, and the co-simulation wrapper |
| `model/` | the real-number model, one module a block, and its Verilator harness |
| `flow/` | Yosys script, OpenROAD flow settings, track and routing settings and constraints of the digital block |
| `benches/` | one ngspice deck a bench, with post scripts, the digital block's testbenches, and the crossed corners for `make corners` |
| `firdac/` | loop fit (`loop.py`), measurements (`measure.py`, `waveform.py`), corner runs (`corners.py`), model driver, parameter extraction and agreement (`model.py`, `extract.py`, `agreement.py`), jitter sweep, decimator bench, logic and flow benches, datasheet writer, the plots' save helper (`png.py`) |
| `tests/` | unit tests of the Python code, the bench measurements and the drawn placements, test cases, and the planted faults |
| `signoff/` | the four sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet and its plots (written by `make datasheet`, `make jitter`, `make chop` and `make decimate`), the design review table, the design failures, the corner records and the layout pictures |
