# tayra-pulse: asynchronous sigma-delta modulator for IHP SG13G2

tayra-pulse is an analog macro for an ECG patch chip. It turns a 30 Hz
biopotential band, a differential input of +-10 mV full scale at a 0.1 V
common mode, into one duty-cycled digital line `y` near 50 kHz. It runs from
0.6 V (0.55 V to 0.65 V) over 0 C to 70 C and draws at most 150 nW.

The read-out `asdm_readout` turns `y` into 16-bit samples for the patch's
1.2 V digital core. It is a soft block in synthesisable SystemVerilog
(`rtl/`) with its constraints, closed once in the kit's stock OpenROAD flow
(`flow/`). A two-flop synchroniser, a count of ones over windows of `W`
clocks and a `sinc^3` decimator by `R` give 250 S/s at 4.096 MHz, and
`period[15:0]` counts clocks over 64 rising edges of `y` for the
production trim. The level shifter from the macro's 0.6 V follows it and
is not built yet, so the read-out's figures drive it from the model.

The loop is a first-order asynchronous sigma-delta modulator. A
weak-inversion OTA injects `Gm*vin` into the node `p` of a relaxation
oscillator, which is the hysteretic element. Three `cap_cmim` capacitors set
its hysteresis by charge redistribution: `C1` ties `p` to `vdd`, `C2` ties it
to `vss`, and the bottom plate of `C3` is driven by the even inverter chain
`inv1`, so `p` steps by `H = C3*vdd/(C1+C2+C3)` at each crossing and the loop
needs no comparator bias. The output `y` steers the charge and discharge
currents, and the duty cycle is `D = (Iup + Gm*vin)/(Iup + Idown)`.

```
            +-----------+        p        +------------------------------------+
 inp ------>|           |-------------+-->| inv1 (even) --+--> inv2 (even) --> y ---+
 inn ------>| asdm_ota  |             |   |               |                    |    |
            +-----------+       C1 to vdd, C2 to vss      C3 bottom plate      |    |
                  ^             Iup, Idown steered by y <----------------------+    |
                  | bias_tail        ^ bias_up  ^ bias_down       asdm_osc          |
            +-----+------------------+----------+------+                            |
 iref ----->| asdm_bias   freq[3:0] master, bal[4:0]   |              asdm (0.6 V)  |
            +------------------------------------------+                            |
                                                                                    |
     level shifter (to come) <------------------------------------------------------+
            | y_core
            v                                              asdm_readout (1.2 V core)
     +--------------+   +-------------+   +----------------------+
     | 2-flop sync  |-->| ones count  |-->| sinc^3, decimate R   |--> sample[15:0], sample_valid
     +--------------+   | over W clks |   +----------------------+
            |  clk      +-------------+
            +---------------------------> 64-edge period count  --> period[15:0]
```

## Results

The table below gives each row of the specification with its worst value
over the corners `tt` (0.6 V, 27 C), `ss_cold` (0.55 V, 0 C) and `ff_hot`
(0.65 V, 70 C), and over the supply and temperature extremes and the 10
mismatch samples where the row has them, followed by the rows of the three
drawn blocks, the drawn macro and the read-out. Every figure is from the
clean-clone `.ci/run` of commit 8bffae0, in which `make test` ran `signoff
run` on all five configurations. Its log shows `SIGNOFF PASS` for
`asdm_bias`, `asdm_macro`, `asdm_osc`, `asdm_ota` and `asdm`, 190 Tcl tests
passed and 0 failed, and an exit status of 0. Every row with a limit was met. The
oscillator core, the OTA and the bias block are simulated from their
capacitance-only extractions with Magic's fingers folded back into the
schematic's instances (`make extracted`), with the drawn top's wiring
capacitance beside them, and the load on `y` is the kit's `sg13g2_buf_1`
from the kit's drawing. The model rows come from the `model` testbench of
the same run, which fits the real-number model `model/asdm.sv` to runs of
the three blocks at the run's corner, runs it in Icarus, and compares it
with the whole macro. The datasheet (`doc/datasheet.rst`) gives every row
with its run and the figures behind it.

| Row | Limit | Worst value | Where | Simulated on | Status |
|---|---|---|---|---|---|
| `function_tt` duty swing, +-10 mV | 0.2 to 0.8 | 0.488 | tt | macro, blocks extracted | met |
| `function` duty swing, +-10 mV | 0.2 to 0.8 | 0.403 (0.537 at ss_cold) | ff_hot | macro, blocks extracted | met |
| `startup` to the third edge of `y`, `iref` rising from 0 V with the supply | at most 200 us | 69.3 us | ss_cold | macro, blocks extracted | met |
| `freq_trimmed` | 47.5 to 52.5 kHz | 48.71 to 49.11 kHz | tt, ff_hot | macro, blocks extracted | met |
| `freq_held` | 42.5 to 57.5 kHz | 45.83 to 54.31 kHz | ff_hot 70 C 0.55 V | macro, blocks extracted | met |
| `freq_trimmed_mismatch` | 47.5 to 52.5 kHz | 48.74 to 50.00 kHz | tt 0 C 0.55 V | macro, blocks extracted | met |
| `freq_held_mismatch` | 42.5 to 57.5 kHz | 45.82 to 54.65 kHz | tt 70 C 0.55 V | macro, blocks extracted | met |
| `offset_trimmed` | +-1 mV | -0.197 mV | tt | macro, blocks extracted | met |
| `offset_trimmed_mismatch` | +-1 mV | -0.209 mV | tt 0 C 0.55 V | macro, blocks extracted | met |
| `offset_held` | +-3 mV | -0.355 mV | tt 70 C 0.65 V | macro, blocks extracted | met |
| `offset_held_mismatch` | +-3 mV | -0.540 mV | tt 70 C 0.65 V | macro, blocks extracted | met |
| `offset_sigma_untrimmed` (reported) | none | 0.903 mV sigma | tt | macro, blocks extracted | reported |
| `duty_slope` | 15 to 30 /V | 20.2 and 26.9 /V | ff_hot, ss_cold | macro, blocks extracted | met |
| `psr_step` | +-2 mV | -1.237 mV | ff_hot | macro, blocks extracted | met |
| `psr_ripple`, 1 MHz | +-2 mV | 0.030 mV | tt | macro, blocks extracted | met |
| `psr_ripple_10mhz` (stretch) | +-2 mV | 0.026 mV | ff_hot | macro, blocks extracted | met |
| `power` | at most 150 nW | 113.5 nW | tt | macro, blocks extracted | met |
| `sndr`, noise estimated from `.noise` | at least 50 dB | 57.87 dB | ff_hot | model | met |
| `sndr_54` (stretch), noise estimated | at least 54 dB | 57.87 dB | ff_hot | model | met |
| `model_agreement` | at most 0.01 | 0.0042 | ss_cold | model against macro, blocks extracted | met |
| `hysteresis_step` | 0.11875 to 0.13125 | 0.1195 to 0.1249 | ff_hot, ss_cold | core alone, extracted | met |
| `gm_bandwidth` (block row) | at least 3 kHz | 6.52 kHz | ff_hot | OTA alone, extracted | met |
| `down_step_overshoot` (block row) | at most 20% | 14.4% | tt | bias block alone, extracted | met |
| `down_step_settling` (block row) | at most 100 us | 55.5 us | ff_hot | bias block alone, extracted | met |
| `offset_fixed_codes` (block row) | +-1 mV | -0.250 mV | ff_hot | macro, extracted flat | met |
| `macro_area` (block row) | at most 160000 um2 | 155831 um2 | | drawn macro | met |
| `readout_failures` | 0 | 0 | | read-out RTL in Icarus | met |
| `readout_sndr` | at least 50 dB | 55.67 dB | ff_hot | read-out RTL on the model, Verilator | met |
| `readout_sndr_54` (stretch) | at least 54 dB | 55.67 dB | ff_hot | read-out RTL on the model, Verilator | met |
| `readout_dc_error` (stretch) | at most 8 uV | 8.95 uV | tt | read-out RTL on the model, Verilator | missed |
| `readout_setup_slow`, `readout_setup_fast` | at least 0 ns | 4.284 ns, 4.701 ns | slow, fast Liberty | routed read-out | met |
| `readout_hold_slow`, `readout_hold_fast` | at least 0 ns | 0.219 ns, 0.062 ns | slow, fast Liberty | routed read-out | met |
| `readout_violations` | 0 | 0 | | routed read-out's GDS | met |
| `readout_power` (stretch) | at most 2.5 uW | 6.74 uW | 4.096 MHz, typical Liberty | routed read-out | missed |

The first 21 rows and the read-out's rows are judged by
`signoff/asdm.toml`, `hysteresis_step` by `signoff/asdm_osc.toml`, and the
block rows by `signoff/asdm_ota.toml`, `signoff/asdm_bias.toml` and
`signoff/asdm_macro.toml`. The limits of the block rows and the read-out's
rows are the project's own. The SNDR adds the in-band noise of the OTA, the sources
and the bias from `.noise` (7.9 to 8.9 uVrms) to the model's own error as
power, because ngspice's devices are silent in a transient, so its noise
is an estimate. The model alone gives 72.2 to 74.7 dB. With the reference
already flowing into `iref` when the supply ramps, or after the supply alone
drops out, the third edge of `y` comes later than 200 us and the `startup`
row fails (datasheet, section 4.1).

The trim aims at 49.3 kHz and chose FREQ codes 3 to 12 over the corners and
5 to 8 over the mismatch samples, two or more codes from either end, with
the testbenches' reference source (10 nA from `vdd` with 1 GOhm to `vdd`).
A weaker reference raises every FREQ code and narrows the margin at the
slow corner. Every drawn block and the drawn macro pass the kit's KLayout
DRC deck with no error and match their schematics in netgen. The core
measures 101.4 um by 167.3 um, the OTA 296.1 um by 133.7 um, the bias
block 295.4 um by 226.6 um, and the macro, which places the three and draws only the top's wires, 350.1
um by 445.1 um, with a LEF abstract that passes the sign-off's LEF check.
The read-out runs at 4.096 MHz by default, gives 250 S/s and routes in the
stock flow in 45316 um2 of core with no violation. The six planted faults
are caught: an OTA tail width slip fails
`duty_slope` at every corner (11.58 to 14.44 /V), the OTA's output mirror
drawn with a hundredth of its area raises the noise estimate so that `sndr`
fails at every corner (45.96 to 47.03 dB), and a `C3` unit drawn as `C1`
(`c3_lost_in_array`), an OTA input gate on the wrong input
(`ota_input_gate`), a BAL leg drawn one unit short (`bias_bal_leg_short`)
and a missing via on `y` in the macro (`y_via_missing`) each fail LVS, and
an edge in a window's last clock counted in the next window
(`readout_last_edge`) gives 460 failures in the read-out's logic
testbench.

Eight items stay open in `signoff/pending`, with their reasons. The
read-out takes 6.74 uW at 4.096 MHz against the 2.5 uW budgeted, because a
flip-flop on the full clock costs about 245 nW in the kit's library, and
its error at lock points (8.95 uV at `tt`, 8.17 uV at `ff_hot`) is the
synchroniser's own level, over the 8 uV goal at 4.096 MHz. The level
shifter and the chain's transistor run are not built yet. Records of
one cycle differ from records of four by 0.103% in frequency at `ff_hot`
and +10 mV in the sessions and by 0.119% in the `modulate` deck, against a
0.1% aim, while the duty agrees within 0.00045 at every corner. The down
mirror's diode sits at 101 mV (3.4 Ut) at `ff_hot` and its drain is held
at `vdd/2`, 31 mV and 44 mV from the trip point at `ss_cold` and `ff_hot`,
so neither mirror rule of the plan holds there. The copy error is -0.76%
and +0.85% of `Idown`, and the split amplifier pair moves `Idown` by a
further -0.2% at `ff_hot`. The in-band noise from `.noise` (8.18, 7.90 and
8.94 uVrms) is above the 8 uVrms budgeted for it, while `sndr` and its
54 dB stretch row are met. The CPU of the sign-off was 117.9 minutes in
the run of 8bffae0, over its 90-minute budget, and 45.1 minutes in the
latest run, of 7a62585, on the present host (`cpu_budget`, next section).

## CPU time of the sign-off

The clean-clone `.ci/run` of commit 8bffae0 took 25 min 52 s of wall time
on 8 cores and 117.9 CPU minutes (6984.37 s user and 86.72 s system time of
`/usr/bin/time`), which includes netlisting, drawing, extraction and
folding, the Tcl tests and all five sign-off runs. This is over the 90 CPU
minutes budgeted. The trim testbench alone takes about 57 minutes: its 55
runs are set by the mismatch samples and the supply and temperature points
of the locked rows, and each runs about 11 one-cycle records of the
extracted macro. A looser `reltol` and node sets were tried and did not cut
a record enough (design notes, section 12). The clean-clone runs of
51c9ac3, 4c1b6dd and 7d8a1dd, before the read-out's testbenches, took
107.7, 109.0 and 97.7 CPU minutes with the same figure for every row, which
shows how far one commit's CPU varies on this machine. The clean-clone run
of 31470b7, which shares the plusarg readers of the model's testbenches in
one include file and changes comments and documents, gave the same figure
for every row of all five configurations, `SIGNOFF PASS` five times, 190
tests passed and exit 0, in 23 min 28 s and 108.2 CPU minutes (6418.12 s
user and 76.83 s system time). The clean-clone run of ad83520, which
loads the routed read-out through one script for timing and power, gave
the same figure for every row again, `SIGNOFF PASS` five times, 190 tests
passed and exit 0, in 26 min 46 s and 119.9 CPU minutes (7107.45 s user and
87.13 s system time), against the 90 CPU minutes budgeted. The latest
clean-clone run, of 7a62585, which changes documents alone, ended with
`SIGNOFF PASS` five times, 190 tests passed and exit 0, in 10 min 58 s and
45.1 CPU minutes (2658.13 s user and 50.02 s system time), within the 90
budgeted. The rows compared with the results table above gave the same
figures. The same work took 2.4 times the wall time and 2.7 times the CPU
in the run of ad83520, so the figure depends on the host, and `cpu_budget`
stays open until a run on the CI host itself shows it. The table below
splits the sign-off of `signoff/asdm.toml` in the run of 8bffae0 by
testbench. Each figure adds up the span of file times in that testbench's
run folders, each run a single thread, so it stands for CPU time.

| Testbench | Runs | CPU (min) |
|---|---|---|
| `trim` | 55 | 56.6 |
| `psr_step` | 3 | 8.2 |
| `psr_ripple_10mhz` | 3 | 7.7 |
| `psr_ripple` | 3 | 6.0 |
| `startup` | 3 | 5.5 |
| `readout_flow` | 1 | 5.2 |
| `model` | 3 | 3.5 |
| `readout` | 3 | 3.2 |
| `modulate` | 3 | 1.5 |
| `bias_codes` | 3 | 1.2 |
| `slope` | 3 | 1.1 |
| `power` | 1 | 0.6 |
| `bias` | 15 | 0.5 |
| `readout_logic` | 1 | 0.4 |
| `osc` | 3 | 0.4 |
| `ota` | 3 | 0.0 |
| fault `ota_mirror_area` (reruns `model`) | 3 | 3.3 |
| fault `ota_tail_width` (reruns `slope`) | 3 | 1.0 |
| fault `readout_last_edge` (reruns `readout_logic`) | 1 | 0.3 |
| total of the testbenches above | | 106.0 |

The read-out's testbenches and their fault take 9.1 CPU minutes, within the
10 minutes budgeted for them. The configurations of the three drawn blocks
and the drawn macro took the wall times below in the same run, in seconds
from its log, with checks partly in parallel. Separate runs on this machine
measured 99.5 s (`asdm_osc`), 69.5 s (`asdm_ota`), 143.6 s (`asdm_bias`,
before it took the folded extraction) and 224.2 s (`asdm_macro`, present
outline) of CPU for the whole configurations.

| Configuration | DRC | LVS | Extraction | LEF | Rows | Fault |
|---|---|---|---|---|---|---|
| `asdm_osc` | 16 | 2 | 2 | | 10 | 36 |
| `asdm_ota` | 18 | 5 | 5 | | 6 | 9 |
| `asdm_bias` | 34 | 11 | 10 | | 20 | 35 |
| `asdm_macro` | 48 | 33 | 30 | 4 | 65 | 53 |

## Ports

The macro's ports are listed below. In SPICE the trim buses are spelled bit
by bit (`freq3` to `freq0`, `bal4` to `bal0`).

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 0.6 V nominal |
| `inp`, `inn` | input | 0.1 V common mode, +-10 mV full scale; `inp` up raises the duty |
| `iref` | input | 10 nA sunk into the macro |
| `freq[3:0]` | input | frequency trim, master current `(27 + FREQ)/32` of its reference |
| `bal[4:0]` | input | balance trim, offset binary, 16 is no correction |
| `y` | output | duty-cycled line, high during discharge |

## Tools

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, xschem,
Magic, KLayout with the kit's DRC through `$PYTHON_EXE`, netgen, Icarus
Verilog 13 (`iverilog`, `vvp`), Verilator 5, Tcl 8.6 with tcllib, GNU make,
Yosys with `read_slang`, OpenROAD with the stock OpenROAD-flow-scripts at
`$FLOW_HOME` (platform `ihp-sg13g2`) and `signoff`, the project's sign-off
command. `signoff run` judges every row of the specification on
`signoff/asdm.toml` (the macro, the model and the read-out, every locked
row), the drawn core on `signoff/asdm_osc.toml`, the drawn OTA on
`signoff/asdm_ota.toml`, the drawn bias block on `signoff/asdm_bias.toml`
and the drawn macro with its LEF on `signoff/asdm_macro.toml`. Only a last
line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, with its reason.

| Command | What it does |
|---|---|
| `make netlists` | netlists the xschem leaf cells into `build/xschem/`, and writes the simulated top cell with the top's wiring and the macro's joined LVS schematic |
| `make layout` | draws every block with Magic into `build/layout/CELL.gds`, then the macro's `build/layout/asdm.gds` and its LEF `build/layout/asdm.lef` |
| `make extracted` | extracts every drawn block and the flat macro with capacitance only and folds Magic's fingers back into the schematic's instances (`build/folded/`) |
| `make wiring` | writes the top's wiring capacitors, the flat extraction less each block's own, into `spice/asdm_wiring.spice`, outside CI, committed |
| `make sim` | runs the modulator, its power and its trim at the typical corner and prints the figures |
| `make tcltest` | runs the Tcl tests of the duty extraction, the figures, the trim search, the ngspice sessions, the SNDR measurement, the model fit, the fold, the wiring and the model in Icarus and Verilator |
| `make model-check` | builds the model in Icarus and Verilator and runs its tests alone |
| `make model-params` | runs the `model` bench at the three corners and copies the fitted parameter files into `model/` |
| `make datasheet-plots` | redraws the datasheet's curves from the runs of the model and the sign-off (needs matplotlib) |
| `make test` | netlists, the Tcl tests, drawing and extraction, then `signoff run` on the five configurations and the pending list; `.ci/run` calls it |
| `make plots` | redraws `doc/waveform_tt.png` (needs matplotlib) |
| `make layout-plot` | redraws the plots of the core and the macro, `doc/asdm_osc_layout.png` and `doc/asdm_layout.png` |
| `make crossings` | the blocks, the macro and the drawn core at the crossings of the ranges, outside CI |
| `make blocks` | the oscillator's first-stage terms on the schematic and the bias block's settling, outside CI |
| `make records` | records of one cycle against records of four in the sessions and in the `modulate` deck at `tt`, `ss_cold` and `ff_hot`, outside CI |
| `make readout-flow` | takes the read-out through the stock flow into `build/flow` |
| `make readout-power` | the read-out's power at 2.048, 4.096 and 8.192 MHz from that routed design, outside CI |
| `make readout-clocks` | the `readout` bench's `sndr_db` and `dc_error_uv` at 2.048, 4.096 and 8.192 MHz, with the flow's power of `make readout-power` at the same clocks, outside CI |
| `make readout-scan` | the read-out's error at every lock point of the trimmed codes over the input range at each corner, outside CI |
| `make readout-plot` | redraws `doc/readout_clocks.png` from the last runs of `make readout-clocks` and `make readout-power` (needs matplotlib) |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics `asdm_bias`, `asdm_ota`, `asdm_osc` |
| `spice/` | the top cell `asdm.spice`, which holds only the three instances, and the top's wiring `asdm_wiring.spice` |
| `layout/` | shared painting helpers `draw.tcl`, one Magic script for each drawn block and the macro's script `asdm.tcl` |
| `benches/` | ngspice testbenches and fixtures, the shared DC records, the trim command bench, the figure script and the configurations for runs outside CI |
| `tcl/` | duty-cycle extraction, bench figures, the production trim, the ngspice sessions, the SNDR measurement, the model's driver, the fold and the wiring |
| `model/` | the SystemVerilog model and its testbench, the fit, and the parameter files of each corner |
| `rtl/` | the read-out's SystemVerilog, one module a file, and its SDC |
| `flow/` | the read-out's stock-flow configuration, its hooks and its timing and power scripts |
| `tests/` | Tcl tests, the synthetic modulator they use, their inputs in `cases/` and the planted faults in `faults/` |
| `signoff/` | the five sign-off configurations, the copied limits, the limits of the block rows and `pending` |
| `doc/` | datasheet, design review, design notes and the plots with their scripts |
