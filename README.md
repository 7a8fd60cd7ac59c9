# keaflash

keaflash is a 5-bit, 400 MS/s interpolating flash ADC on IHP SG13G2 (sg13_lv devices). It is a supply-droop monitor: it converts a processor core rail directly, with no sample-and-hold, over 0.65 V to 1.05 V in 32 codes of 12.5 mV. It runs from 1.08 V to 1.32 V and from -40 C to 125 C, with no trim.

A 16-segment rppd ladder gives 17 taps, each feeding a resistively loaded NMOS preamplifier. Two rppd strings interpolate between neighbouring preamplifier outputs, so 17 preamplifiers serve 31 StrongARM latches, and every interpolated threshold averages the offsets of two preamplifiers. A SystemVerilog encoder registers the thermometer code, removes bubbles and registers a binary code, two conversions after the sampling edge. Its valid output is low through reset and until the code holds the first real conversion, so that a reset never reads as the deepest droop.

```
VREFP ─┬─[R]─┬─[R]─ ... ─[R]─┬─ VREFN        kf_ladder: 16 rppd segments, cmim on every tap
       t16   t15              t0
        │     │                │
VIN ──► P16   P15   ...       P0             kf_preamp x 17 (NMOS pair, rppd loads, mirrored tail)
        │ ╲ ╱ │ ╲ ╱            │             two rppd interpolation strings, R_S = 4 R_L
       (e)(i)(d)(i) ...  (i)  (e)            15 direct, 16 interpolated, 2 end outputs
           │  │        │
          L31 ...     L1                     kf_latch x 31 (continuous input stage, StrongARM, NAND SR latch)
           └──────┬────┘
CLK ─► kf_clkbuf ─► CLKL, CLKD               THERM[30:0] ─► kf_encoder ─► D[4:0], VALID
```

## Results

The table below gives every row of the specification with its figure from the `.ci/run` of commit bed4dbc in a fresh clone with an empty HOME (report of `signoff run signoff/keaflash.toml`, which ended in SIGNOFF OPEN with every failing row in signoff/pending). Every transistor bench of that run simulates the extracted array, reduced by layout/reduce_extraction.py (fingers merged, floating resistor bodies removed, design notes 6.1), with the latches, clock buffer and the estimated routes to the array's ports (cir/kf_array_wiring.inc) from their schematics. The slices other than T(29) come from signoff sim on the same extracted array before that commit (design notes 5.8).

| Row | Limit | Typical | Worst (where) | Bench | Status |
|---|---|---|---|---|---|
| ramp_codes_typical, ramp_codes | 32 codes | 32 | 32 (slow_cold, fast_hot) | ramp | met |
| ramp_bad_steps_typical, ramp_bad_steps | 0 steps | 0 | 0 (slow_cold, fast_hot) | ramp | met |
| power | 14 mW | 6.46 mW | 8.14 mW (fast_hot) | ramp | met |
| dnl | 0.5 LSB | | 0.123 LSB (cross_slow, 125 C, 1.32 V) | thresholds | met |
| inl | 0.5 LSB | | 0.123 LSB (cross_slow, 125 C, 1.32 V) | thresholds | met |
| dnl_mismatch, 30 samples | 0.75 LSB | | 0.310 LSB (typical, sample 3) | thresholds | met |
| offset_sigma, 30 samples, worst slice T(29) | 2.5 mV | 2.14 mV | 1.84 mV (slow_cold); T(30) 2.15, T(31) 1.79, T(16) 1.85 mV at typical by signoff sim with seven bisection steps | offset (design notes 5.8 and 6.5) | met |
| decision, T(29) | 1.0 ns | | 0.835 ns (slow_cold, 125 C), 0.669 ns at -40 C; T(31) 0.833 ns, T(30) 0.816 ns, T(16) 0.773 ns by signoff sim | decision (design notes 5.8) | met |
| decision_stretch | 0.7 ns | | 0.835 ns (slow_cold, 125 C) | decision | missed, stretch |
| tail_headroom, every tail | 0 mV | | 74.2 mV (P0, slow_cold) | headroom | met |
| pair_headroom, every pair | 0 mV | | 22.7 mV (P7, cross_fast, 125 C, 1.08 V) | headroom | met |
| cin | 1.0 pF | 0.858 pF | | cin | met |
| sinad | 28 dB | | | model | open, not built |
| model_agreement | 0.25 LSB | | | agreement | open, not built |
| encoder_mismatches | 0 | 0 of 3903 vectors | | encoder_tb | met |
| encoder_vectors | 1000 | 3903 | | encoder_tb | met |
| encoder_reset | 0 bits | 0 | | encoder_reset | met |
| encoder_period, derate, setup and hold slack, route violations | | | | encoder_flow | open, not built |

The drawn array is judged on its own by `signoff run signoff/keaflash_array.toml`, which ended in SIGNOFF PASS in the same run (DRC clean in the kit's KLayout deck, LVS matched in netgen with 183 devices and 68 ports, 2253 fF of extracted wiring). The table below gives that configuration's rows.

| Row | Limit | Figure | Status |
|---|---|---|---|
| array_dnl, extracted, three corners at every supply and temperature | 0.5 LSB | 0.122 LSB worst (fast_hot, 125 C, 1.32 V) | met |
| lu_b | 0 | 0 | met |
| wide_space | 0 | 0 | met |

The project adds rows of its own, which follow from the design reviews and from the design notes. Their figures come from the same run, on the extracted array.

| Row | Limit | Typical | Worst (where) | Bench | Status |
|---|---|---|---|---|---|
| threshold_error | 6.25 mV | | 4.62 mV (cross_slow, -40 C, 1.32 V) | thresholds | met |
| therm_hold | 0 ns | | 0.120 ns (fast_hot, -40 C) | therm_delay | met |
| step_decisions | 0 bits | 0 | 0 (slow_cold, fast_hot) | therm_delay | met |
| tap_kickback, every inner tap, three VIN levels | 0.625 mV | 1.34 mV | 1.34 mV (typical); slow_cold 1.16, fast_hot 1.33 | kickback | unmet, pending |
| settle | 1.25 ns | 1.262 ns | 1.263 ns (slow_cold); fast_hot 1.261 | settle | unmet, pending |
| droop_decisions | 0 bits | 0 bits | 3 bits (slow_cold); fast_hot 0 | settle | unmet, pending |
| stress_terminal | 1.6 V | | 1.530 V (fast_hot, -40 C) | stress | met |
| stress_rail | 300 mV | | 217 mV (fast_hot, -40 C) | stress | met |

The slice benches were also run once at cross_fast and cross_slow on the extracted array with graded strings (`make crossings`, design notes 7): the rows met at the process corners are met there too, and tap kickback (2.18 mV at cross_fast) and the settle rows miss there as they do at the process corners.

The references must have 10 ohm or less of source resistance each, which every bench uses. The planted faults are a preamplifier wired to the wrong tap in the schematic and the layout alike (row dnl), a bubble window off by one in the encoder (row encoder_mismatches), and a load length typed with a slipped decimal in the layout script (LVS of the array).

## Known limitations

The following findings are not closed.

- Interpolated slices 1.5 LSB from VIN read wrong after an in-range step at slow_cold, even when the step arrives half a period before sampling (rows settle and droop_decisions, pending).
- The latch's input equalizer swings every preamplifier output once a period, which reaches the ladder taps through the pairs' Cgd and leaves them 1.34 mV off at the next sampling edge at typical (row tap_kickback, pending; 0.41 mV without the equalizer in a scratch run on the extracted array, where step_decisions then counts 25 wrong bits after full-scale steps, design notes 5.6 and 5.8).
- The routes from the array's ports to the latches and from the VIN pin are not drawn; cir/kf_array_wiring.inc holds estimates that also count the array's own port wiring, on the safe side.
- The latch input stage takes its tail current from a device whose gate is at VDDA, so its current follows process, supply and temperature (15 uA to 58 uA) instead of the bench's bias.
- In P12 to P16 the shorted dummies of the six-finger pairs sit on OUTN, which carries about 11 fF more than OUTP in the extracted array.
- The SR latches start between states after power-up, so the first conversion is not used by any bench.

## Use

```
make typ            # whole converter, 128-conversion ramp at typical, with its code table
make test           # unit tests, signoff run on every configuration, pending list
make layout         # build/gds/kf_array.gds from layout/kf_array.py
make extraction     # Magic's extraction of the array, reduced for the converter's benches
make sinad          # model bench at typical, with the model's parameters and spectrum
make flow           # kf_encoder through the stock OpenROAD flow, with its figures
make therm-timing   # decision and therm_delay sweeps that write flow/therm_timing.tcl
make model-mismatch # whole converter's DNL with latch offsets, model, 30 samples at typical
make plots          # datasheet curves from the run folders of a signoff run (RUN=...)
make offsets        # offset sigma of T(16), T(29), T(30) and T(31), typical and slow_cold, 30 seeds
make decisions      # decision time of the same slices at slow_cold, both temperature ends
make crossings      # slice benches once at cross_fast and cross_slow
```

## Tools

The project needs the tools below.

| Tool | Version used | Role |
|---|---|---|
| ngspice | 45, with the kit's OSDI models | every circuit bench |
| Icarus Verilog | 13.0 | encoder benches and d_cosim |
| signoff | installed on the machine | the project's sign-off |
| GNU make, Python | 4.4, 3.11 | build and measurement code |
| numpy, scipy, pytest, matplotlib | from PyPI, see requirements.txt | measurement code, tests, plots |
| gdstk, klayout | from PyPI, see requirements.txt | array layout with the kit's PCells, kit-rule script |
| Magic, netgen, KLayout | installed on the machine, called by signoff | extraction, LVS, DRC of the array |
| OpenROAD flow scripts, Yosys, OpenROAD | installed on the machine (FLOW_HOME) | the encoder's place and route |

`signoff run signoff/keaflash.toml` runs every bench at its corners and judges each figure against the specification's limits. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which `make test` prints. Every package named by the specification was served.

The kit is found under PDK_ROOT (default /opt/pdk). .ci/run installs make and python3-venv where they are missing, builds a virtual environment from requirements.txt, builds the encoder and the array layout and calls `make test`.

## Layout of the repository

The sources are placed as follows.

| Folder | Content |
|---|---|
| cir/ | hand-written subcircuits, one block a file |
| rtl/, tb/ | encoder and its Icarus benches |
| bench/ | ngspice decks, one bench each, and the shared slice fixture |
| layout/ | gdstk script of the array, kit-rule script, layout view |
| keaflash/ | sizing tables, measurement code and encoder model in Python |
| signoff/ | sign-off configuration, the specification's limits, pending list |
| tests/ | unit tests, cases written here, planted faults |
| doc/ | design review table and design notes |
