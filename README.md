# tayra-pulse: asynchronous sigma-delta modulator for IHP SG13G2

tayra-pulse is an analog macro for an ECG patch chip. It turns a 30 Hz
biopotential band, a differential input of +-10 mV full scale at a 0.1 V
common mode, into one duty-cycled digital line `y` near 50 kHz. It runs from
0.6 V (0.55 V to 0.65 V) over 0 C to 70 C and draws at most 150 nW.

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
 inp ------>|           |-------------+-->| inv1 (even) --+--> inv2 (even) --> y
 inn ------>| asdm_ota  |             |   |               |                    |
            +-----------+       C1 to vdd, C2 to vss      C3 bottom plate      |
                  ^             Iup, Idown steered by y <----------------------+
                  | bias_tail        ^ bias_up  ^ bias_down       asdm_osc
            +-----+------------------+----------+------+
 iref ----->| asdm_bias   freq[3:0] master, bal[4:0]   |
            +------------------------------------------+
```

## Results

The table below gives each row of the specification with its worst value
over the corners `tt` (0.6 V, 27 C), `ss_cold` (0.55 V, 0 C) and `ff_hot`
(0.65 V, 70 C), and over the supply and temperature extremes and the 10
mismatch samples where the row has them. Every figure is from
`signoff run signoff/asdm.toml` and `signoff run signoff/asdm_osc.toml`, the
full sign-off that `make test` ran in the clean-clone `.ci/run` of commit
930e173, where both ended with `SIGNOFF PASS`. The oscillator core
`asdm_osc` is simulated from its extracted layout and the bias block and the
OTA from their schematics, so every row of the macro has the extracted core
in it. The three model rows come from the `model` testbench of the same
run, which fits the real-number model `model/asdm.sv` to runs of the three
cells at the run's corner, runs it in Icarus, and compares it with the whole
macro. The datasheet (`doc/datasheet.rst`) gives every row with its run and
the figures behind it.

| Row | Limit | Worst value | Where | Status |
|---|---|---|---|---|
| `function_tt` duty swing, +-10 mV | 0.2 to 0.8 | 0.487 | tt | met |
| `function` duty swing, +-10 mV | 0.2 to 0.8 | 0.401 (0.537 at ss_cold) | ff_hot | met |
| `startup` to the third edge of `y` | at most 200 us | 49.8 us | ss_cold | met |
| `freq_trimmed`, extracted core | 47.5 to 52.5 kHz | 48.88 to 49.92 kHz | ss_cold, tt | met |
| `freq_held`, extracted core | 42.5 to 57.5 kHz | 45.95 to 54.45 kHz | tt 70 C 0.55 V | met |
| `freq_trimmed_mismatch`, extracted core | 47.5 to 52.5 kHz | 48.71 to 50.00 kHz | tt | met |
| `freq_held_mismatch`, extracted core | 42.5 to 57.5 kHz | 45.93 to 54.42 kHz | tt 70 C 0.55 V | met |
| `offset_trimmed`, extracted core | +-1 mV | -0.071 mV | tt | met |
| `offset_trimmed_mismatch`, extracted core | +-1 mV | -0.239 mV | tt 0 C 0.55 V | met |
| `offset_held`, extracted core | +-3 mV | 0.422 mV | ss_cold 0 C 0.55 V | met |
| `offset_held_mismatch`, extracted core | +-3 mV | -0.534 mV | tt 70 C 0.65 V | met |
| `offset_sigma_untrimmed` (reported), extracted core | none | 0.884 mV sigma | tt | reported |
| `duty_slope` | 15 to 30 /V | 20.1 and 26.8 /V | ff_hot, ss_cold | met |
| `psr_step` | +-2 mV | -0.482 mV | ff_hot | met |
| `psr_ripple`, 1 MHz | +-2 mV | 0.024 mV | tt | met |
| `psr_ripple_10mhz` (stretch) | +-2 mV | 0.058 mV | ff_hot | met |
| `power` | at most 150 nW | 112.9 nW | tt | met |
| `sndr`, model, noise estimated from `.noise` | at least 50 dB | 57.90 dB | ff_hot | met |
| `sndr_54` (stretch), model, noise estimated | at least 54 dB | 57.90 dB | ff_hot | met |
| `model_agreement`, model against the macro with the extracted core | at most 0.01 | 0.0042 | ss_cold | met |
| `hysteresis_step`, drawn core, extracted | 0.11875 to 0.13125 | 0.1198 to 0.1254 | ff_hot, ss_cold | met |

The SNDR adds the in-band noise of the OTA, the sources and the bias from
`.noise` (7.9 to 8.9 uVrms) to the model's own error as power, because
ngspice's devices are silent in a transient, so its noise is an estimate.
The model alone gives 71.1 to 76.4 dB.

The trim aims at 49.3 kHz and chose FREQ codes 3 to 12 over the corners and
5 to 8 over the mismatch samples, two or more codes from either end. The
drawn core passes the kit's KLayout DRC deck with no error, matches its
schematic in netgen, and measures 101.4 um by 167.3 um. The planted faults
are caught at every corner: an OTA tail width slip fails `duty_slope`
(11.5 to 14.5 /V), the OTA's output mirror drawn with a hundredth of its
area raises the noise estimate so that the model's `sndr` fails (46.1 to
47.2 dB), and a `C3` unit drawn as `C1` fails LVS.

Two items of the plan stay open in `signoff/pending`, with their reasons:
records of one cycle against records of four (0.104% in frequency at
`ff_hot` against a 0.1% aim) and the down mirror's diode voltage at
`ff_hot`.

## CPU time of the sign-off

The clean-clone `.ci/run` of commit 930e173 took 13 min 1 s of wall time on
8 cores and 85.3 CPU minutes (5077 s user and 38 s system time of
`/usr/bin/time`), which includes netlisting, drawing, the Tcl tests (147
passed, 0 failed) and both sign-off runs. The first clean-clone run with the
`model` testbench, of commit 0fb371f, took 91.2 CPU minutes, over the 90
budgeted; the records of a session then moved their start nearer the trip
point (design notes 4.8). The clean-clone run of commit 08eefb0, whose
changes since 930e173 are a model test and documents, gave the same figure
for every row and took 11 min 40 s and 79.1 CPU minutes (4709 s user and
35 s system time), with 148 Tcl tests passed. The clean-clone run of commit
7cab253, which shares one least-squares solver between the fit and the SNDR
code, also gave the same figure for every row, with both sign-offs ending in
`SIGNOFF PASS`, and took 12 min 29 s and 84.4 CPU minutes (5026 s user and
36 s system time). Earlier runs of one commit varied by up to 15%
on this machine (77.4 and 87.3 CPU minutes for commits whose figures were
identical). The table below splits the macro's sign-off of commit 930e173
by testbench. Each figure adds up the wall time of that testbench's run
folders, each run a single ngspice thread, so it stands for CPU time.

| Testbench | Runs | CPU (min) |
|---|---|---|
| `trim` | 55 | 48.1 |
| `psr_ripple_10mhz` | 3 | 7.8 |
| `psr_step` | 3 | 7.2 |
| `psr_ripple` | 3 | 5.7 |
| `startup` | 3 | 3.7 |
| `model` | 3 | 3.1 |
| `bias_codes` | 3 | 1.5 |
| `modulate` | 3 | 1.0 |
| `slope` | 3 | 0.8 |
| `power` | 1 | 0.6 |
| `bias` | 15 | 0.5 |
| `osc` | 3 | 0.3 |
| `ota` | 3 | 0.0 |
| fault `ota_mirror_area` (reruns `model`) | 3 | 2.8 |
| fault `ota_tail_width` (reruns `slope`) | 3 | 0.7 |
| core configuration (DRC, LVS, extraction, `osc`, fault) | 3 | about 1 |
| total of the testbenches above | | 84.8 |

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
Magic, KLayout, netgen, Icarus Verilog 13 (`iverilog`, `vvp`), Verilator 5,
Tcl 8.6 with tcllib, GNU make and `signoff`, the sign-off command of this
machine. `signoff run` judges every row of the
specification on `signoff/asdm.toml` (the macro) and `signoff/asdm_osc.toml`
(the drawn core), and only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, with its reason.

| Command | What it does |
|---|---|
| `make netlists` | netlists the xschem leaf cells into `build/xschem/` |
| `make layout` | draws the oscillator core with Magic into `build/layout/asdm_osc.gds` |
| `make sim` | runs the modulator, its power and its trim at the typical corner and prints the figures |
| `make tcltest` | runs the Tcl tests of the duty extraction, the figures, the trim search, the ngspice sessions, the SNDR measurement, the model fit and the model in Icarus and Verilator |
| `make model-check` | builds the model in Icarus and Verilator and runs its tests alone |
| `make model-params` | runs the `model` bench at the three corners and copies the fitted parameter files into `model/` |
| `make datasheet-plots` | redraws the datasheet's curves from the runs of the model and the sign-off (needs matplotlib) |
| `make test` | all of the above, then `signoff run` on both configurations and the pending list; `.ci/run` calls it |
| `make plots`, `make layout-plot` | redraw `doc/waveform_tt.png` (needs matplotlib) and `doc/asdm_osc_layout.png` |
| `make crossings` | the blocks, the macro and the drawn core at the crossings of the ranges, outside CI |
| `make blocks` | the oscillator's first-stage terms on the schematic and the bias block's settling, outside CI |
| `make records` | records of one cycle against records of four at `tt`, `ss_cold` and `ff_hot`, outside CI |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics `asdm_bias`, `asdm_ota`, `asdm_osc` |
| `spice/` | the top cell `asdm.spice` |
| `layout/` | the Magic script of the oscillator core |
| `benches/` | ngspice testbenches and fixtures, the trim command bench, the figure script and the configurations for runs outside CI |
| `tcl/` | duty-cycle extraction, bench figures, the production trim, the ngspice sessions, the SNDR measurement and the model's driver |
| `model/` | the SystemVerilog model and its testbench, the fit, and the parameter files of each corner |
| `tests/` | Tcl tests, the synthetic modulator they use, their inputs in `cases/` and the planted faults in `faults/` |
| `signoff/` | the sign-off configurations, the copied limits and `pending` |
| `doc/` | datasheet, design review, design notes and the plots with their scripts |
