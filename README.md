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

The tables below give every row with its figure from run G of the datasheet, the `.ci/run` of commit 41e94ba on eight cores, which ran `signoff run` on both configurations. Every transistor bench simulates the extracted array, reduced by layout/reduce_extraction.py (fingers merged, floating resistor bodies removed, design notes 6.1), with the latches, the clock buffer and the estimated routes to the array's ports (cir/kf_array_wiring.inc) from their schematics. Model figures come from the behavioural model (keaflash/model.py), whose parameters the model bench takes from block runs at the same corner. doc/datasheet.rst gives the same figures with the datasheet's curves.

| Row | Limit | Typical | Worst (where) | Source | Status |
|---|---|---|---|---|---|
| ramp_codes_typical, ramp_codes | 32 codes | 32 | 32 (slow_cold, fast_hot) | extracted | met |
| ramp_bad_steps_typical, ramp_bad_steps | 0 steps | 0 | 0 (slow_cold, fast_hot) | extracted | met |
| power | 14 mW | 6.45 mW | 8.14 mW at fast_hot (no row there) | extracted | met |
| dnl | 0.5 LSB | 0.085 LSB | 0.089 LSB (cross_slow, 125 C, 1.32 V) | extracted array | met |
| inl | 0.5 LSB | 0.092 LSB | 0.121 LSB (cross_slow, 125 C, 1.32 V) | extracted array | met |
| dnl_mismatch, 30 samples | 0.75 LSB | | 0.291 LSB (typical, sample 28) | extracted array | met |
| offset_sigma, 30 samples, T(29) on the extracted array | 2.5 mV | 2.12 mV | 1.87 mV at slow_cold | extracted | met, small margin (see below) |
| decision, T(29) | 1.0 ns | | 0.830 ns (slow_cold, 125 C), 0.669 ns at -40 C | extracted | met |
| decision_stretch | 0.7 ns | | 0.830 ns (slow_cold, 125 C) | extracted | missed, stretch |
| tail_headroom, every tail | 0 mV | | 74.2 mV (P0, slow_cold) | extracted array | met |
| pair_headroom, each pair with VIN within 1 LSB of its tap | 0 mV | 305.2 mV | 22.7 mV (P7, cross_fast, 125 C, 1.08 V) | extracted array | met |
| cin | 1.0 pF | 0.870 pF | | extracted array | met |
| sinad | 28 dB | | 30.92 dB (slow_cold, 125 C), 30.93 dB at -40 C | model | met |
| model_agreement | 0.25 LSB | 0.157 LSB | 0.157 LSB (typical); slow_cold 0.098, fast_hot 0.088 | model against extracted | met |
| encoder_mismatches, encoder_vectors | 0, 1000 | 0 of 3949 vectors | | Icarus | met |
| encoder_reset | 0 bits | 0 | | Icarus | met |
| encoder_period, encoder_derate | 2.5 ns, 5 % | 2.5 ns, 5 % | | routed encoder | met |
| encoder_setup_slack, encoder_hold_slack | 0 ns | | 0.618 ns and 0.125 ns over the slow and fast libraries | routed encoder | met |
| encoder_route_violations | 0 | 0 | | routed encoder | met |

The offset_sigma figures come from T(29) on the extracted array, while the specification's row names the schematic. On the schematic the same bench with the same 30 seeds gives 2.37 mV at T(29), 2.26 mV at T(30) and 2.27 mV at T(31) at typical, and 2.09 mV, 2.02 mV and 1.96 mV at slow_cold (design notes 12.3). T(29) to T(31) lie close together, and any of them can be the worst for a given set of draws. A 30-sample sigma is known to about 13 %, so the margin to 2.5 mV is small.

The drawn array is judged on its own by `signoff run signoff/keaflash_array.toml` (in run G): DRC clean in the kit's KLayout deck, LVS matched in netgen with 183 devices and 68 ports, 2259 fF of extracted wiring, and the rows below.

| Row | Limit | Figure | Status |
|---|---|---|---|
| array_dnl, extracted, three corners at every supply and temperature | 0.5 LSB | 0.087 LSB worst (slow_cold, 27 C, 1.32 V) | met |
| lu_b | 0 | 0 | met |
| wide_space | 0 | 0 | met |

The project adds rows of its own, which follow from the design reviews and from the design notes. Their figures come from run G.

| Row | Limit | Typical | Worst (where) | Source | Status |
|---|---|---|---|---|---|
| threshold_error | 6.25 mV | 3.64 mV | 3.96 mV (cross_slow, -40 C, 1.32 V) | extracted array | met |
| top_pair_range, both devices of P16 over VIN 0.65 V to 1.05 V | 0 mV | 304.7 mV | 24.0 mV (cross_fast, 125 C, 1.08 V) | extracted array | met |
| therm_hold | 0 ns | | 0.121 ns (fast_hot, -40 C) | extracted | met |
| step_decisions | 0 bits | 0 | 0 (slow_cold, fast_hot) | extracted | met |
| stress_terminal | 1.6 V | | 1.529 V (fast_hot, -40 C) | extracted | met |
| stress_rail | 300 mV | | 215 mV (fast_hot, -40 C) | extracted | met |
| encoder_valid | 0 samples | 0 | | Icarus | met |
| droop_agreement | 0.25 LSB | | 0.108 LSB (slow_cold, -40 C), 0.105 LSB at 125 C | model against extracted | met |
| model_unresolved | 0 decisions | | 1 (slow_cold, 125 C), 0 at -40 C | model | unmet, pending |
| dnl_droop, 50 mV/ns droop | 0.5 LSB | | 0.842 LSB (slow_cold, -40 C), 0.743 LSB at 125 C | extracted | unmet, pending |
| mismatch_dnl_converter, 30 samples | 0.75 LSB | | 0.841 LSB (typical, sample 17) | model | unmet, pending |
| tap_kickback, every inner tap, three VIN levels | 0.625 mV | 1.33 mV | 1.33 mV (typical); slow_cold 1.16, fast_hot 1.28 | extracted | unmet, pending |
| settle | 1.25 ns | 1.262 ns | 1.263 ns (slow_cold); fast_hot 1.261 | extracted | unmet, pending |
| droop_decisions | 0 bits | 0 bits | 3 bits (slow_cold); fast_hot 0 | extracted | unmet, pending |

Pairs P0 to P15 leave saturation when VIN lies far from their own tap and they are fully steered (P0 -316 mV at cross_fast, 1.08 V, 125 C, in a scratch copy of the headroom deck that judges every pair over the whole range), which no requirement forbids. The top pair is held over the whole range by top_pair_range.

The model's noise is an estimate from ngspice .noise of the preamplifier outputs and the latch input stage, since ngspice has no periodic noise analysis: at most 170 uV rms input-referred at slow_cold, -40 C, and 352 uV at 125 C (run G). The model's deadline is the circuit's own, the latest decision that the SR latch still takes (1.483 ns after the latch clock edge at slow_cold, -40 C, and 1.433 ns at 125 C), and every slice has its own aperture at the droop slew (direct slices 621 ps and interpolated ones 805 ps before the edge on average at -40 C).

The slice benches were also run once at cross_fast and cross_slow on the extracted array with graded strings, before the change of P16 (`make crossings`, design notes 7): the rows met at the process corners are met there too, and tap kickback (2.18 mV at cross_fast) and the settle rows miss there as they do at the process corners.

The references must have 10 ohm or less of source resistance each, which every bench uses. The planted faults are a preamplifier wired to the wrong tap in the schematic and the layout alike (row dnl), a bubble window off by one in the encoder (row encoder_mismatches), a load length typed with a slipped decimal in the layout script (LVS of the array), and the encoder clock's last inverter wired to CLKL, which the model sees as unresolved decisions (row model_unresolved). The last one is pending beside its row, which misses without the fault too.

## Known limitations

The following findings are not closed.

- Interpolated slices 1.5 LSB from VIN read wrong after an in-range step at slow_cold, even when the step arrives half a period before sampling, because neither the interpolated node nor the latch input stage is reset (rows settle and droop_decisions, pending).
- The latch's input equalizer swings every preamplifier output once a period, which reaches the ladder taps through the pairs' Cgd and leaves them 1.33 mV off at the next sampling edge at typical (row tap_kickback, pending; 0.41 mV without the equalizer in a scratch run on the extracted array, where step_decisions then counts 25 wrong bits after full-scale steps, design notes 5.6 and 5.8).
- Under a 50 mV/ns droop the interpolated slices lag VIN about 0.2 ns more than the direct ones (0.62 ns and 0.82 ns at slow_cold, -40 C), so the droop DNL reaches 0.84 LSB (row dnl_droop, pending), and the reading trails a fast droop by 2.5 LSB to 3.6 LSB.
- The slowest latch misses the circuit's own deadline, the CLKL falling edge at the latch pins, once over the model's sine at slow_cold, 125 C (row model_unresolved, pending), so the planted encoder clock fault, which moves that figure, can catch nothing until the row is met.
- The model puts the whole converter's mismatch DNL at 0.841 LSB at worst over 30 samples at typical against 0.75 LSB, because the gain at the latch inputs is low and each latch's offset counts nearly in full (row mismatch_dnl_converter, pending).
- The latch input stage takes its tail current from a device whose gate is at VDDA, so its current follows process, supply and temperature (15 uA to 58 uA) instead of the bench's bias.
- The largest VIN source impedance is not specified yet. The converter benches drive VIN through 25 ohm and 2 pF, the slice benches through 10 ohm.
- The routes from the array's ports to the latches and from the VIN pin are not drawn; cir/kf_array_wiring.inc holds estimates that also count the array's own port wiring, on the safe side.
- In P12 to P15 the shorted dummies of the six-finger pairs sit on OUTN, which carries about 11 fF more than OUTP in the extracted array.
- The sign-off takes 262 CPU-minutes, and 133 minutes on two cores, against a budget of 180 CPU-minutes and the 120 minutes at which CI stops (design notes 10.7); the CI of commit 41e94ba took 31 minutes and 219 CPU-minutes on eight cores (run G).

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
make startup        # whole converter from zero supplies at slow_cold, IBIAS with the supplies and last (2.5 CPU-hours)
```

The ramp of `make typ` takes about a quarter of an hour of one core on the extracted array. In run E a model bench run took about 6 CPU-minutes a temperature, an agreement run about 12 CPU-minutes a corner and the droop bench about 10 a temperature, on a loaded machine (design notes 10.6). `make hist` gives the thresholds and the endpoint DNL and INL table at typical, and `make sizing` writes the gm/ID and delay tables of every corner into build/sizing/. `make therm-delay` runs the THERM timing bench at fast_hot at both temperature ends.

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

The kit is found under PDK_ROOT (default /opt/pdk). The Makefile builds a virtual environment in .venv from requirements.txt for every target that runs Python, so `make typ` and `make test` work on a fresh clone. .ci/run installs make, python3-venv and Icarus Verilog where they are missing, builds the encoder and the array layout, calls `make test`, and prints the wall and CPU time of each stage and the CPU-minutes in all on its last line. Held to two cores (`taskset -c 0,1 bash .ci/run`) in a fresh clone with an empty HOME on an otherwise idle machine, .ci/run of commit de70d47 passed in 133 min 13 s and 262.4 CPU-minutes, over the sign-off's budget of 120 minutes and 180 CPU-minutes (design notes 10.7). On eight cores, .ci/run of commit 41e94ba passed in 31 min 9 s with 219.4 CPU-minutes, also over the CPU budget.

## Layout of the repository

The sources are placed as follows.

| Folder | Content |
|---|---|
| cir/ | hand-written subcircuits, one block a file |
| rtl/, tb/ | encoder and its Icarus benches |
| flow/ | the encoder's stock OpenROAD flow: script, configuration, constraints, generated THERM timing |
| bench/ | ngspice decks, one bench each, and the shared slice fixture |
| layout/ | gdstk script of the array, kit-rule script, layout view |
| keaflash/ | sizing tables, measurement code, encoder model, behavioural model, spectrum and datasheet plots in Python |
| signoff/ | sign-off configuration, the specification's limits, pending list |
| tests/ | unit tests, cases written here, planted faults |
| doc/ | datasheet with its curves, design review table and design notes |
