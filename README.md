# keaflash

keaflash is a 5-bit, 400 MS/s interpolating flash ADC on IHP SG13G2 (sg13_lv devices). It is a supply-droop monitor: it converts a processor core rail directly, with no sample-and-hold, over 0.65 V to 1.05 V in 32 codes of 12.5 mV. It runs from 1.08 V to 1.32 V and from -40 C to 125 C, with no trim.

A 16-segment rppd ladder gives 17 taps, each feeding a resistively loaded NMOS preamplifier. Two rppd strings interpolate between neighbouring preamplifier outputs, so 17 preamplifiers serve 31 StrongARM latches, and every interpolated threshold averages the offsets of two preamplifiers. A SystemVerilog encoder registers the thermometer code, removes bubbles and registers a binary code, two conversions after the sampling edge.

```
VREFP ─┬─[R]─┬─[R]─ ... ─[R]─┬─ VREFN        kf_ladder: 16 rppd segments, cmim on every tap
       t16   t15              t0
        │     │                │
VIN ──► P16   P15   ...       P0             kf_preamp x 17 (NMOS pair, rppd loads, mirrored tail)
        │ ╲ ╱ │ ╲ ╱            │             two rppd interpolation strings, R_S = 4 R_L
       (e)(i)(d)(i) ...  (i)  (e)            15 direct, 16 interpolated, 2 end outputs
           │  │        │
          L31 ...     L1                     kf_latch x 31 (StrongARM, NAND SR latch)
           └──────┬────┘
CLK ─► kf_clkbuf ─► CLKL, CLKD               THERM[30:0] ─► kf_encoder ─► D[4:0]
```

## Results

The table below gives every row of the specification with its figure. Each figure comes from the `signoff run signoff/keaflash.toml` that .ci/run made on commit 1ddc06b in a fresh clone. Every transistor figure is from the schematic with estimated wire loads; nothing is extracted yet. The figure is the one at typical (tt, 1.20 V, 27 C) where the row runs there, and the worst over the row's corners is given beside it.

| Row | Limit | Typical | Worst (where) | Bench | Status |
|---|---|---|---|---|---|
| ramp_codes_typical, ramp_codes | 32 codes | 32 | 32 (slow_cold, fast_hot) | ramp | met |
| ramp_bad_steps_typical, ramp_bad_steps | 0 steps | 0 | 0 (slow_cold, fast_hot) | ramp | met |
| power | 14 mW | 5.98 mW | | ramp | met |
| dnl | 0.5 LSB | 0.083 LSB | 0.086 LSB (cross_slow, -40 C, 1.32 V) | thresholds | met |
| inl | 0.5 LSB | 0.084 LSB | 0.088 LSB (cross_slow, -40 C, 1.32 V) | thresholds | met |
| dnl_mismatch, 30 samples | 0.75 LSB | | 0.363 LSB (typical, sample 30) | thresholds | met |
| offset_sigma, 30 samples | 2.5 mV | 2.38 mV | 2.38 mV (typical), 2.11 mV at slow_cold | offset | met |
| decision | 1.0 ns | | 0.752 ns (slow_cold, 125 C), 0.670 ns at -40 C | decision | met |
| decision_stretch | 0.7 ns | | 0.752 ns (slow_cold, 125 C) | decision | missed, stretch |
| tail_headroom | 0 mV | | 74.2 mV (slow_cold) | headroom | met |
| pair_headroom | 0 mV | 302.9 mV | 40.3 mV (cross_fast, 125 C, 1.08 V) | headroom | met |
| cin | 1.0 pF | 0.856 pF | | cin | met |
| sinad | 28 dB | | | model | open, not built |
| model_agreement | 0.25 LSB | | | agreement | open, not built |
| encoder_mismatches | 0 | 0 of 3903 vectors | | encoder_tb | met |
| encoder_vectors | 1000 | 3903 | | encoder_tb | met |
| encoder_reset | 0 bits | 0 | | encoder_reset | met |
| encoder_period, derate, setup and hold slack, route violations | | | | encoder_flow | open, not built |

The project adds four rows of its own, which follow from the design review and from the design notes.

| Row | Limit | Typical | Worst (where) | Bench | Status |
|---|---|---|---|---|---|
| threshold_error | 6.25 mV | 3.64 mV | 3.96 mV (cross_slow, -40 C, 1.32 V) | thresholds | met |
| therm_hold | 0 ns | | 0.114 ns (fast_hot, -40 C) | therm_delay | met |
| tap_kickback | 0.625 mV | 0.127 mV | 0.537 mV (fast_hot) | kickback | met |
| step_decisions | 0 bits | 0 | 0 (slow_cold, fast_hot) | therm_delay | met |

The references must have 10 ohm or less of source resistance each, which every bench uses. Both planted faults (a preamplifier wired to the wrong tap, and a bubble window off by one in the encoder) turn their rows from met to failed in the same run.

## Known limitations

The following findings of the first cut meet every row but are not closed.

- The preamplifiers above mid-scale have graded loads to keep their pairs saturated at cross_fast, so P15 has about half the gain of P0 to P7 (1.76 against 3.47 at typical, in a scratch operating-point run of the array schematic that is not kept). The offset and decision benches measure only the mid-scale slice, so the upper slices refer about twice the latch offset to the input, and no row holds them yet.
- Input capacitance at mid-scale reaches 1.13 pF at cross_fast with 1.08 V (signoff sim cin at cross_fast, schematic), where the steered pairs enter triode. The row is set at typical only.
- The latch input pair returns its channel charge at every reset edge, and the preamplifier outputs rise to about 1.7 V for a short time (scratch runs of the converter schematic at the three process corners, not kept). The reliability of the latch input gates and of the equalizer's drain junction under this stress has not been assessed.
- A latch draws 182 fJ per decision at typical against a plan budget of 100 fJ (scratch run of the latch schematic alone, not kept). The whole converter still draws 5.98 mW against the 14 mW limit in the sign-off run above.
- The SR latches start between states after power-up, so the first conversion is not used by any bench.

## Use

```
make typ     # whole converter, 128-conversion ramp at typical, with its code table
make test    # unit tests, signoff run on every configuration, pending list
```

The ramp of `make typ` takes about 12 minutes of one core (11 min 44 s for `make typ` on commit 1ddc06b), and `make test` took 28 minutes on eight cores in the CI run above. `make hist` gives the thresholds and the endpoint DNL and INL table at typical, and `make sizing` writes the gm/ID and delay tables of every corner into build/sizing/. `make therm-delay` runs the THERM timing bench at fast_hot at both temperature ends.

## Tools

The project needs the tools below.

| Tool | Version used | Role |
|---|---|---|
| ngspice | 45, with the kit's OSDI models | every circuit bench |
| Icarus Verilog | 13.0 | encoder benches and d_cosim |
| signoff | installed on the machine | the project's sign-off |
| GNU make, Python | 4.4, 3.11 | build and measurement code |
| numpy, scipy, pytest, matplotlib | from PyPI, see requirements.txt | measurement code, tests, plots |

`signoff run signoff/keaflash.toml` runs every bench at its corners and judges each figure against the specification's limits. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which `make test` prints. Every package named by the specification was served.

The kit is found under PDK_ROOT (default /opt/pdk). .ci/run installs make and python3-venv where they are missing, builds a virtual environment from requirements.txt, builds the encoder and calls `make test`.

## Layout of the repository

The sources are placed as follows.

| Folder | Content |
|---|---|
| cir/ | hand-written subcircuits, one block a file |
| rtl/, tb/ | encoder and its Icarus benches |
| bench/ | ngspice decks, one bench each |
| keaflash/ | sizing tables, measurement code and encoder model in Python |
| signoff/ | sign-off configuration, the specification's limits, pending list |
| tests/ | unit tests, cases written here, planted faults |
| doc/ | design review table and design notes |
