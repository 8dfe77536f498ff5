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
`d_cosim` and Icarus. The FIR DAC tap array is drawn, and every simulation of
the modulator uses its extracted netlist. The corners, the mismatch runs and
the crossings of the supply and temperature ranges are closed on transistors.
A real-number SystemVerilog model, run in Verilator with its parameters taken
from the block benches at each corner, gives the SNDR and jitter figures, and
the shift register has its own testbench, reset test and OpenROAD flow.
`doc/datasheet.rst` collects the figures and plots.

## Block diagram

```
             Rin            y1     R2, Cff                y2                  d              q[0..11], qn[0..11]
 inp ──┬──/\/\──┬──►[ INT1 ]──────/\/\, ||──┬──►[ INT2 ]──►[ StrongARM + SR latch ]──►[ 12-stage shift register ]──┬──► dout = q[0]
 inn ──┤        │   OTA1, C1, reset switch   │   OTA2, C2, reset switch   ▲ clk rising        ▲ clk falling           │
       │        │                            │                                                                     │
       │        └── main FIR DAC: 12 taps ◄──┼────────────── tap k driven by q[k], qn[k] ◄───────────────────────────┤
       │            (inverters on vrefp/vrefn, 12 Ru each)                                                         │
       └──/\/\ Rff (input feedforward) ─────►┤                                                                     │
                                             └── comp FIR DAC: 11 weighted taps + Cd direct path ◄─────────────────┘
 ibias ──►[ cascode bias mirror ]──► OTA1, OTA2            rst_n ──► reset switches, shift register (loads 0101...)
```

## Results

Every figure below comes from `signoff run signoff/firdac.toml` and
`signoff run signoff/tap_array.toml` as `.ci/run` calls them, which run each
bench at the three corners typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V,
-40 C, passives wcs) and fast_hot (ff, 1.32 V, 125 C, passives bcs). The
worst value over the corners and mismatch samples is given, with the corner
where it occurred. The tap array is extracted from its layout; every other
block is its schematic with estimated wire loads. Model rows run the
real-number model on parameters that the block benches measure at the same
corner, and the logic rows run once, without corners.

| Figure | Limit | Worst | Where | Source |
|---|---|---|---|---|
| bitstream mean error at +0.5 FS, from reset (FS) | ≤ 0.03 | 0.00096 | fast_hot | schematic, extracted tap array |
| bitstream mean error at -0.5 FS, from reset (FS) | ≤ 0.03 | 0.00048 | typ | schematic, extracted tap array |
| supply power, every source counted positive (µW) | ≤ 600 | 333.6 | typ | schematic, extracted tap array |
| OTA1 DC gain with its integrator load (dB) | ≥ 60 | 76.3 | fast_hot | schematic |
| INT1 phase margin, differential / common mode (deg) | ≥ 55 / ≥ 45 | 63.0 / 58.5 | fast_hot | schematic |
| INT2 phase margin, differential / common mode (deg) | ≥ 55 / ≥ 45 | 77.9 / 69.6 | fast_hot | schematic |
| FIR attenuation at k fs/12, 20 mismatch samples (dB) | ≥ 40 | 67.9 | fast_hot | extracted |
| tap inverter on-resistance share (%) | ≤ 1 | 0.23 | typ | extracted |
| in-band input noise, estimate from .noise (µVrms) | ≤ 15 (stretch) | 14.9 | fast_hot | schematic |
| SNDR at -3 dBFS, tone near 997 Hz (dB) | ≥ 80 | 83.2 | slow_cold | model |
| SNDR with 1 ns rms clock jitter (dB) | ≥ 72 | 76.5 | slow_cold | model |
| SNDR with 2 ns rms clock jitter (dB) | ≥ 68 (stretch) | 71.1 | slow_cold | model |
| NRZ penalty at 1 ns, FIR loop minus NRZ loop (dB) | ≥ 15 | 20.3 | slow_cold | model |
| model against transistors, mean at +0.5 FS (FS) | ≤ 0.02 | 0.0019 | fast_hot | model and schematic, extracted tap array |
| shift register testbench failures | 0 | 0 | no corners | RTL, Verilator |
| outputs unknown after reset | 0 | 0 | no corners | RTL, Icarus |
| setup / hold slack, slow and fast libraries, 5 % derate (ns) | ≥ 0 | 31.66 / 0.143 | routed | OpenROAD flow |
| detailed-route violations | 0 | 0 | routed | OpenROAD flow |

The tap array's own configuration also shows DRC clean in the kit's KLayout
deck, LVS matched (336 devices, 30 ports), 57,847 µm² of area, 4.8 pF of
extracted wiring capacitance, and the
planted short string caught by LVS.

The project adds rows of its own, from the same runs. Those marked crossed
run slow_cold and fast_hot at 1.08 V and 125 C (ss and ff at low supply and
high temperature), which lie inside the specified ranges and which no
sign-off corner covers.

| Figure | Limit | Worst | Where |
|---|---|---|---|
| OTA1 DC gain, crossed (dB) | ≥ 60 | 71.1 | ss, 1.08 V, 125 C |
| INT1 phase margin, crossed, differential / common mode (deg) | ≥ 55 / ≥ 45 | 63.8 / 58.4 | ff, 1.08 V, 125 C |
| INT2 DC gain, corners / crossed (dB) | ≥ 60 | 71.0 / 69.0 | fast_hot / ff, 1.08 V, 125 C |
| INT2 phase margin, crossed, differential / common mode (deg) | ≥ 55 / ≥ 45 | 78.2 / 69.2 | ff, 1.08 V, 125 C |
| OTA1 output range, corners / crossed (V) | ≥ 0.45 | 0.65 / 0.53 | slow_cold / ss, 1.08 V, 125 C |
| OTA2 output range, corners / crossed (V) | ≥ 0.45 | 0.62 / 0.53 | slow_cold / ss, 1.08 V, 125 C |
| y2 peak in the mean window at +0.5 FS (V) | ≤ 0.36 | 0.34 | fast_hot |
| y1 settled from reset at +0.5 FS (clock) | ≤ 32 | 27 | fast_hot |
| OTA1 input offset, 20 mismatch samples a corner (mV) | ≤ 7.5 | 0.74 | slow_cold |
| comparator offset, 20 mismatch samples a corner (mV) | ≤ 20 | 8.2 | fast_hot |
| comparator delay at 1 mV overdrive (ns) | ≤ 10 | 1.65 | slow_cold |
| bias output change over compliance (%) | ≤ 5 | 0.13 | fast_hot |
| bias mirror saturation margin, corners / crossed (mV) | ≥ 50 | 84 / 77 | fast_hot / ff, 1.08 V, 125 C |
| compensating weight ratio error, corners / crossed (%) | ≤ 1 | 0.15 / 0.19 | slow_cold / ss, 1.08 V, 125 C |
| FIR attenuation of the drawn array, 20 samples at every corner (dB) | ≥ 40 | 67.9 | fast_hot |
| co-simulated shift register errors | 0 | 0 | typ |
| first clock where model and transistor bits differ, +0.5 FS | ≥ 14 | 14 | slow_cold |
| RMS y2 difference, model against transistors, up to that clock (V) | ≤ 0.05 | 0.013 | fast_hot |
| rppd thermal noise present in .noise | 1 | 1 | every corner |

`make corners` runs every block bench at the three corners (20 mismatch
samples where matching matters), the whole modulator at +0.5 FS under three
mismatch seeds at typical (worst mean error 0.0019 FS), and the short
benches at five more crossings: ss at 1.08 V and 125 C with bcs passives,
ff at 1.08 V and 125 C with bcs passives, ff at 1.32 V and -40 C with wcs
passives, sf at 1.08 V and -40 C, and fs at 1.32 V and 125 C. Its record is
`doc/corners.rst`. Every row holds there except the noise stretch goal,
which reaches 15.4 µVrms at ss, 1.08 V, 125 C with bcs passives and at fs,
1.32 V, 125 C. The largest tap on-resistance share, 0.30 %, is at the first
of those crossings.

## Open points

- The noise estimate meets the 15 µVrms stretch goal at the three corners
  but not at four crossings (15.0 to 16.1 µVrms). A larger OTA1 input pair
  needs its compensation retuned first (`doc/failures.rst`).
- The extracted tap delays are 31 to 33 ns at typ, and the two outermost
  taps lead the others by up to 2.8 ns. Counting those delays, the FIR nulls
  sit at 49.7 dB or deeper over the mismatch samples (`timed_attenuation_db`
  of the `taps` bench), against 67.9 dB from the DC weights alone.
- The loop script's ideal SQNR at the low end of the RC span (gain 0.81) is
  3.6 dB below nominal, so the aim of staying within 3 dB is missed by
  0.6 dB. On the model the lowest SNDR is 83.2 dB at slow_cold, 3.2 dB
  above the limit.
- The model test that holds the ideal FIR loop at 1 ns of jitter within 1 dB
  of the design review's 78.7 dB gives 77.3 dB and stays a listed expected
  failure (`signoff/pending`). The compensating taps and Cd share the jittered
  edge and add their own charge error (78.3 dB without it). The NRZ loop gives
  56.1 dB against 55.8 dB.
- The first clock at which model and transistor bitstreams differ sits at its
  own limit at slow_cold (14). From then on the two loops decide on y2 values
  a few mV apart near zero, so the clock is a coarse figure, and the RMS y2
  difference up to it (13 mV at most) is the finer one.
- The shift register's hold slack is 0.143 ns at the fast corner, positive but
  small, on an output path.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| inp, inn | analog in | vcm ± 0.4 V | full scale is 0.8 V differential peak |
| clk | digital in | 0 / vdd, 6.144 MHz | comparator on the rising edge, shift register on the falling edge |
| rst_n | digital in | active low | closes the integrator reset switches and loads 0101... into the shift register |
| dout | digital out | 0 / vdd | the modulator bit q[0], valid after each falling edge |
| vrefp, vrefn | reference in | 1.0 V, 0.2 V | tap inverter rails, carry the DAC current |
| vcm | bias in | 0.6 V | output common mode of both OTAs |
| ibias | current in | 10 µA | into the cascode bias mirror |
| vdd, vss | supply | 1.08 to 1.32 V | |

Hold `rst_n` low for at least two clocks and release it just after a falling
clock edge. A 1 (dout high) means the input was above the feedback.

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

| Delay at typ (T = 162.8 ns) | Value |
|---|---|
| main taps, extracted | 31.0 to 33.4 ns (0.20 T) |
| compensating taps 0 to 10 | 0.6 ns to 337 ns (0.004 T to 2.07 T) |
| Cd behind Rd | 25.5 ns (0.16 T) |

`make loop` at typ gives these figures, with the SQNR at -3 dBFS and a
coherent tone nearest 997 Hz taken as the power mean of eight records whose
tone starts at spread phases (a single record scatters by about 1 dB):

| Integrator gain | Pole radius, ideal / measured | SQNR, ideal / measured (dB) |
|---|---|---|
| 0.81 | 0.836 / 0.842 | 82.3 / 82.6 |
| 1.00 | 0.583 / 0.837 | 85.9 / 85.3 |
| 1.25 | 0.826 / 0.864 | 87.5 / 87.6 |

The measured delays cost 0.6 dB at nominal and keep every pole within 0.87,
so the loop was not reshaped. Started from the reset word, the loop with the
measured delays takes y1 into a 0.15 V band by clock 25 at +0.5 FS and by
clock 15 at -0.5 FS, as the transistor runs do.

## Model

The model in `model/` is real-number SystemVerilog, one module a block as in
the circuit, and it runs in Verilator (`make model-bin`). Each integrator is
its capacitor around an OTA with finite DC gain and two poles, placed so that
the loop gain, unity-gain frequency and phase margin are those that
`int1_loop` and `int2_loop` measure. Each step of 1/8 clock is solved
exactly. The integrators clip at the OTA swing, the output at which the
incremental gain has fallen 40 dB (`out_swing_v`), and they start from the
drop that the input current leaves across each closed reset switch. Every
main and compensating tap has its own signed weight and first-order line lag,
and a tap's charge is integrated exactly wherever its edge falls in a step,
so jitter is charge-exact. Clock jitter is one draw per falling edge, shared
by every tap and Cd because all flops share that edge, and one per rising
edge at the comparator. INT1's noise is an estimate, white plus 1/f fitted to
`.noise` of `int1_noise`. The comparator has its measured offset and delay,
and the shift register is `rtl/firdac_sr.sv` itself.

The `model` bench (`benches/model.py`, `firdac/extract.py`) runs the block
benches at its corner through the netlist that signoff hands it, with the
extracted tap array, and writes every parameter with its source bench into
`params.txt` in its run folder. Nothing comes from the loop script, so a
wiring error in a block reaches the model. The planted fault that exchanges
the compensating DAC's outputs turns every compensating weight and Cd's
charge over, and the model's SNDR collapses (the `faults` check). The
`agreement` bench runs the 160-clock transistor modulator and the model from
the same reset at +0.5 FS and compares the windowed means, the first
differing clock and y2 at the decisions up to it.

`make model` extracts the parameters at typ and prints the model's figures,
`make jitter` draws SNDR against rms jitter for the FIR loop and for the same
modulator redesigned around a one-tap NRZ DAC with the same NTF:

![SNDR against jitter](doc/jitter.png)

| Jitter (rms), typ | FIR loop (dB) | NRZ loop (dB) |
|---|---|---|
| 0 | 84.5 | 85.0 |
| 1 ns | 76.8 | 56.0 |
| 2 ns | 71.5 | 50.3 |
| 3 ns | 68.0 | 46.9 |

The model runs 155,000 to 190,000 decisions a second on one core (200,000
decisions with noise, 1 ns jitter and a tone in 1.05 to 1.29 s of user time,
`build/model/firdac_model` fed the settings that `firdac.model.run_settings`
writes, on an 8-core machine at a load of 0.3 to 1.3). One SNDR figure is
the power mean of eight seeds of 2^16 decisions after 4,096 settling clocks,
and the `model` bench takes about 3 minutes at a corner, most of it in the
block benches.

At +0.95 FS at typ (`signoff sim signoff/firdac.toml agreement --corner typ
--at vin=0.95`), where y2 rails, the model's mean is within 0.0024 FS of the
transistors', the bitstreams first differ at clock 114, and y2 agrees within
44 mV RMS up to there.

## Logic and flow

`benches/firdac_sr_tb.sv` checks `rtl/firdac_sr.sv` in Verilator against a
reference model of its own over 20,000 clocks with random bits and resets at
random points (fixed seed, 132,657 comparisons of every output), and
`benches/firdac_sr_reset.sv` drives every input unknown in Icarus, asserts
reset and counts unknown outputs. `firdac/logic.py` runs both as the `logic`
bench. `make synth` maps the register onto sg13g2_stdcell with Yosys
(`read_slang`), 31 cells and 702 µm². `firdac/flow.py` runs the kit's stock
OpenROAD flow (`flow/config.mk`) at 6.144 MHz with the slow and fast Liberty
and a 5 % derate, on a 100 µm core, and prints the routed slack and
violations. The worst hold path, 0.143 ns at the fast corner, is an output
path through a timing-repair buffer. The planted fault that makes stage 7
take stage 5's output fails the testbench with 357,314 mismatches.

## Tap array layout

![tap array layout](doc/tap_array.png)

`make gds` draws the array with one klayout.db script (`layout/tap_array.py`)
from the kit's PCells, and `make layout` signs it off with
`signoff/tap_array.toml`. The 290 rppd units stand in one row at a 1.4 µm
pitch. The left half holds six units of every string, tap 0 outermost and the
p and n strings side by side, and the right half is its mirror image, so a
linear gradient of sheet resistance cancels between taps. A dummy unit on vss
closes each end. The 24 inverters sit under the left half, each below the
first unit of its string, between the vrefp and vrefn rails. The outp and
outn rails run along the top on Metal3, and above them each string's halves
are joined by a Metal3 track. Every track runs the full width between two
vss guard tracks, so each string carries the same capacitance at its middle
and every tap the same delay. Every port and every inverter output
(drive_p0 to drive_n11) is labelled on metal in the top cell, so that a
bench can probe them on a faulty layout too.

## Use

```
make typ      # whole modulator on transistors at typical, +0.5 FS and -0.5 FS
make test     # unit tests of the measurement, loop and bench code
make loop     # tap weights and delays, loop fit and SQNR over the RC span
make gds      # draw the tap array into build/layout/tap_array.gds
make layout   # draw and sign off the tap array
make corners  # corners, mismatch and crossings, written to doc/corners.rst
make model    # model parameters from the block benches at typ, and the model's figures
make jitter   # SNDR against jitter, FIR and NRZ loops, on the typ parameters (doc/jitter.png)
make logic    # shift register testbench and reset test
make synth    # Yosys mapping onto sg13g2_stdcell
make flow     # OpenROAD flow of the shift register, slow and fast corners
make signoff  # every configuration in signoff/, whole
make datasheet # doc/datasheet.rst and its plots, from the last make signoff, model and jitter
```

`.ci/run` installs the Python packages of `requirements.txt` (and `patch` and
`g++` from Debian where missing), builds the co-simulated shift register and
the model, runs `make test`, draws the tap array and runs
`signoff run` whole on `signoff/firdac.toml` and `signoff/tap_array.toml`,
and prints `signoff/pending`.

The project needs these tools on the machine: `signoff`, the project's
sign-off command, ngspice 45 with XSPICE, KLU, `d_cosim` and its Icarus bridge
(`ivlng`), Icarus Verilog, Verilator 5, Yosys with `read_slang`, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, GNU Make, g++, Python 3 and
the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run that ends in `SIGNOFF PASS` is signed off.
While rows stand in `signoff/pending`, the verdict is `SIGNOFF OPEN`.

## Run time

One 160-clock modulator run at typical with the extracted tap array
(`signoff sim signoff/firdac.toml modulator --corner typ --at vin=0.5`) takes
315 s of CPU time and 18,890 time points on one thread, with `maxstep` at
8 ns, gear integration and KLU. KLU is needed: the extracted array's
coupling capacitors on the floating rppd body nodes make the default sparse
solver about 30 times slower. The whole of `.ci/run` took 1,319 s of wall
time on a clean clone on an 8-core machine. Of that, the modulator's
configuration took 859 s for its rows (the `agreement` bench, which runs the
block benches, the 160-clock transistor modulator and the model, is the
longest at about 8 minutes a corner) and 164 s for its three faults, and the
tap array's 158 s for its rows.

## Layout of the repository

| Path | Content |
|---|---|
| `spice/` | one block a file: `ota`, `ota2`, `int1`, `int2`, `comparator`, `bias`, `tap_array`, `comp_dac`, `shift_register`, and the top level `firdac` |
| `layout/` | the tap array's klayout.db script and the script that renders `doc/tap_array.png` |
| `rtl/` | the shift register `firdac_sr` and its co-simulation wrapper |
| `model/` | the real-number model, one module a block, and its Verilator harness |
| `flow/` | Yosys script, OpenROAD flow settings and constraints of the shift register |
| `benches/` | one ngspice deck a bench, with post scripts, and the crossed corners for `make corners` |
| `firdac/` | loop fit (`loop.py`), measurements (`measure.py`, `waveform.py`), corner runs (`corners.py`), model driver, parameter extraction and agreement (`model.py`, `extract.py`, `agreement.py`), jitter sweep, logic and flow benches, datasheet writer |
| `tests/` | unit tests of the Python code and the bench measurements, and the planted faults |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet and its plots (written by `make datasheet` and `make jitter`), the design review table, the design failures, the corner record and the layout picture |
