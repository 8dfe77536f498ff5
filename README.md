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

This is the first cut on transistors. Every block exists as a hand-written
SPICE subcircuit and the whole modulator runs in ngspice, with the shift
register's SystemVerilog co-simulated through `d_cosim` and Icarus. The
real-number model, the drawn tap array, the logic's own bench and flow, and
the datasheet are not built yet; `signoff/pending` lists them.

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

Every figure below comes from the transistor schematic with estimated wire
loads, none yet from an extracted layout or from the model. They were made by
`signoff run signoff/firdac.toml`, which runs each bench at the three corners
typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, passives wcs) and
fast_hot (ff, 1.32 V, 125 C, passives bcs). The worst value over the corners
and mismatch samples is given, with the corner where it occurred.

| Figure | Limit | Worst | Where | Source |
|---|---|---|---|---|
| bitstream mean error at +0.5 FS, from reset (FS) | ≤ 0.03 | 0.0014 | fast_hot | schematic |
| bitstream mean error at -0.5 FS, from reset (FS) | ≤ 0.03 | 0.0010 | typ | schematic |
| supply power incl. reference current (µW) | ≤ 600 | 328 | typ | schematic |
| OTA1 DC gain with its integrator load (dB) | ≥ 60 | 73.1 | fast_hot | schematic |
| INT1 phase margin, differential / common mode (deg) | ≥ 55 / ≥ 45 | 65.1 / 56.7 | fast_hot | schematic |
| INT2 phase margin, differential / common mode (deg) | ≥ 55 / ≥ 45 | 68.5 / 51.2 | fast_hot | schematic |
| FIR attenuation at k fs/12, 20 mismatch samples (dB) | ≥ 40 | 67.9 | fast_hot | schematic (the limit asks for the extracted array, pending) |
| tap inverter on-resistance share (%) | ≤ 1 | 0.23 | typ | schematic |
| in-band input noise, estimate from .noise (µVrms) | ≤ 15 (stretch) | 17.2, missed | fast_hot | schematic |
| SNDR, jitter and NRZ rows, agreement | | not measured | | model, pending |
| shift register bench, reset test, flow | | not measured | | pending |

The project adds rows of its own, from the same run:

| Figure | Limit | Worst | Where |
|---|---|---|---|
| OTA1 input offset, 20 mismatch samples a corner (mV) | ≤ 7.5 | 0.85 | slow_cold |
| comparator offset, 20 mismatch samples a corner (mV) | ≤ 20 | 8.2 | fast_hot |
| comparator delay at 1 mV overdrive (ns) | ≤ 10 | 1.65 | slow_cold |
| y1 settled from reset at +0.5 FS (clock) | ≤ 32 | 26 | fast_hot |
| bias output change over compliance (%) | ≤ 5 | 0.24 | fast_hot |
| compensating weight ratio error (%) | ≤ 1 | 0.15 | slow_cold |
| co-simulated shift register errors | 0 | 0 | typ |
| rppd thermal noise present in .noise | 1 | 1 | every corner |

## Open points

- The y2 swing inside the mean window reaches 0.64 V at slow_cold, where
  OTA2's linear range is 0.59 V. The mean is unaffected, but the model must
  clip y2 there.
- The kit's rppd model lumps each resistor's capacitance at its ends. The
  longest compensating taps (2.5 and 3.3 MOhm) have a distributed RC delay of
  one to two clock periods, which no simulation here shows. Their weights are
  small, and the model should carry the delay.
- The in-band noise estimate misses the 15 µVrms stretch goal at fast_hot.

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

`make loop` fits the loop and prints its component values. The prototype NTF
is (1 - z^-1)^2 / D(z) with an out-of-band gain of 1.7, which gives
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
| main tap | 600 kΩ (12 Ru) |
| C1 | 6.5 pF |
| R2 | 207.3 kΩ |
| C2 | 4.0 pF |
| Cff | 0.196 pF |
| Cd | 0.497 pF |
| compensating taps 0 to 10 | 118.7k, 496.6k, 522.8k, 620.8k, 662.2k, 827.7k, 903.0k, 1.242M, 1.419M, 2.483M, 3.311M |

The ideal loop (`make loop`) keeps every pole within a radius of 0.84 for
integrator gains from 0.81 to 1.25 of nominal, the span of RC over process
and temperature. Its SQNR at -3 dBFS with a coherent tone nearest 997 Hz is
86.3 dB at nominal and 83.2 dB at the low end of that span. Started from
the reset word, it takes y1 into a 0.15 V band by clock 24 at +0.5 FS and by
clock 15 at -0.5 FS, as the transistor runs do (24 and 16 at typical).

## Use

Two commands set up and run everything:

```
make typ     # whole modulator on transistors at typical, +0.5 FS and -0.5 FS
make test    # unit tests of the measurement and loop code
```

`.ci/run` installs the Python packages of `requirements.txt`, builds the
co-simulated shift register, runs `make test` and then `signoff run
signoff/firdac.toml` whole, and prints `signoff/pending`.

The project needs these tools on the machine: `signoff`, the project's
sign-off command, ngspice 45 with XSPICE, `d_cosim` and its Icarus bridge
(`ivlng`), Icarus Verilog, GNU Make, Python 3 and the IHP SG13G2 PDK under
`$PDK_ROOT`. Only a run that ends in `SIGNOFF PASS` is signed off. While rows
stand in `signoff/pending`, the verdict is `SIGNOFF OPEN`.

## Run time

One 160-clock modulator run at typical (`benches/modulator.sp` at +0.5 FS,
the deck of `make typ`, timed as a plain `ngspice -b` run) takes 232 s of CPU
time and 20,134 time points on one thread, with `maxstep` at 8 ns and gear
integration. The same deck takes 268 s at slow_cold and 286 s at fast_hot.
`signoff run` runs the benches in parallel, and the whole of `.ci/run` took
337 s of wall time on a clean clone on an 8-core machine, for 37 minutes of
CPU time, so a 2-core machine needs about 20 minutes.

## Layout of the repository

| Path | Content |
|---|---|
| `spice/` | one block a file: `ota`, `ota2`, `int1`, `int2`, `comparator`, `bias`, `tap_array`, `comp_dac`, `shift_register`, and the top level `firdac` |
| `rtl/` | the shift register `firdac_sr` and its co-simulation wrapper |
| `benches/` | one ngspice deck a bench, with post scripts |
| `firdac/` | loop fit (`loop.py`), measurements (`measure.py`, `waveform.py`) |
| `tests/` | unit tests of the Python code |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design failures met so far |
