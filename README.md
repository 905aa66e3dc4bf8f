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
(0.65 V, 70 C). Every figure is from the schematic netlists in ngspice, made
by `signoff run signoff/asdm.toml`, the full sign-off that `make test` ran in
a clean clone (27 min 24 s on 8 cores). No figure is from an extracted layout
or from the model yet.

| Row | Limit | Worst value | Where | Status |
|---|---|---|---|---|
| `function_tt` duty swing, +-10 mV | 0.2 to 0.8 | 0.487 | tt | met |
| `function` duty swing, +-10 mV | 0.2 to 0.8 | 0.359 (0.567 at ss_cold) | ff_hot | met |
| `startup` to the third edge of `y` | at most 200 us | 196.2 us | ss_cold | met |
| `freq_trimmed` | 47.5 to 52.5 kHz | 47.73 and 52.44 kHz | ss_cold, ff_hot | met |
| `freq_held` | 42.5 to 57.5 kHz | 40.97 and 67.78 kHz | ss_cold 0 C 0.55 V, ff_hot 70 C 0.55 V | missed, pending |
| `freq_trimmed_mismatch`, 10 samples | 47.5 to 52.5 kHz | 49.53 to 50.55 kHz | tt | met |
| `freq_held_mismatch`, 10 samples | 42.5 to 57.5 kHz | 45.56 to 57.02 kHz | tt | met |
| `offset_trimmed` | +-1 mV | -0.077 mV | tt | met |
| `offset_trimmed_mismatch` | +-1 mV | 0.214 mV | tt | met |
| `offset_held` | +-3 mV | -0.553 mV | ss_cold 70 C 0.65 V | met |
| `offset_held_mismatch` | +-3 mV | 0.619 mV | tt 0 C 0.55 V | met |
| `offset_sigma_untrimmed` (reported) | none | 0.82 mV sigma | tt | reported |
| `duty_slope` | 15 to 30 /V | 17.9 and 28.3 /V | ff_hot, ss_cold | met |
| `psr_step` | +-2 mV | -0.465 mV | ss_cold | met |
| `psr_ripple`, 1 MHz | +-2 mV | 0.017 mV | tt | met |
| `psr_ripple_10mhz` (stretch) | +-2 mV | -0.008 mV | tt | met |
| `power` | at most 150 nW | 99.3 nW | tt | met |
| `sndr`, `sndr_54`, `model_agreement` | 50 dB, 54 dB, 0.01 | none | | model not built, pending |

Everything not yet met or built is listed in `signoff/pending` with its
reason.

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
Magic, KLayout, netgen, Tcl 8.6 with tcllib, GNU make and `signoff`, the
sign-off command of this machine. `signoff run` judges every row of the
specification on `signoff/asdm.toml` (the macro) and `signoff/asdm_osc.toml`
(the drawn core), and only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, with its reason.

| Command | What it does |
|---|---|
| `make netlists` | netlists the xschem leaf cells into `build/xschem/` |
| `make layout` | draws the oscillator core with Magic into `build/layout/asdm_osc.gds` |
| `make sim` | runs the modulator, its power and its trim at the typical corner and prints the figures |
| `make tcltest` | runs the Tcl tests of the duty extraction, the figures, the trim search and the ngspice sessions |
| `make test` | all of the above, then `signoff run` on both configurations and the pending list; `.ci/run` calls it |
| `make plots`, `make layout-plot` | redraw `doc/waveform_tt.png` (needs matplotlib) and `doc/asdm_osc_layout.png` |
| `make crossings` | the blocks, the macro and the drawn core at the crossings of the ranges, outside CI |
| `make blocks` | the oscillator's first-stage terms on the schematic and the bias block's settling, outside CI |
| `make records` | records of one cycle against records of four at `tt` and `ss_cold`, outside CI |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics `asdm_bias`, `asdm_ota`, `asdm_osc` |
| `spice/` | the top cell `asdm.spice` |
| `layout/` | the Magic script of the oscillator core |
| `benches/` | ngspice testbenches and fixtures, the trim command bench, the figure script and the configurations for runs outside CI |
| `tcl/` | duty-cycle extraction, bench figures, the production trim and the ngspice sessions |
| `tests/` | Tcl tests, the synthetic modulator they use and the planted faults in `faults/` |
| `signoff/` | the sign-off configurations, the copied limits and `pending` |
| `doc/` | datasheet, design review, design notes and the plots with their scripts |
