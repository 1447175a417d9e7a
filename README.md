# Louvik

Louvik is a differential track-and-hold hard macro for the 12-bit, 100 kS/s SAR converter of a microcontroller, built in IHP SG13G2 on the 3.3 V sg13_hv devices. Each side is an open-loop sampler with no OTA. A bootstrapped NMOS switch charges a 1.75 pF cap_cmim sampling capacitor, and a PMOS source follower in weak inversion, whose body is tied to its source in its own n-well, buffers the held sample onto a 3.5 pF load for the SAR. The two sides cancel even-order distortion. The design descends from the paper "A 25 uW Differential Track-and-Hold Circuit" (J. Salvia and C. H. Daigle), whose sections II.A to II.E set the noise, swing, follower linearity, switch and settling arguments used here.

![The whole macro, drawn by layout/louvik.py](doc/layout.png)

The macro is drawn whole and is 224.9 by 413.5 um, 0.0930 mm2 with its substrate ring (`make layout` at commit 61aea80). The core with its capacitor array lies at the bottom, the logic-supply detector stands beside it, and the clock driver, the three level shifters and the sequencer lie above the switches. The analog pins leave at the bottom edge and the logic pins at the top edge.

```
  INP -[1k]-+-> bootstrap_switch P --+-- Cs_p    follower P --+-- CL_p --> OUTP
            |                        +----------> (gate)      |
  INN -[1k]-+-> bootstrap_switch N --+-- Cs_n    follower N --+-- CL_n --> OUTN
                       ^                                ^
                  clock_driver                     bias_mirror <-- IBIAS (1 uA)
                       ^                                ^
          level_shifter x3 (DVDD to AVDD): CLK, BIAS_EN, TRACK_FORCE, reset by the DVDD detector
                       ^
  CLK, PD --> always-on gates (DVDD) <--> wake_sequencer_core (VDDL, switched from DVDD) --> READY
```

CLK high is track and its falling edge samples. The SAR may read the outputs from 1 us after the falling edge until CLK rises. After PD falls, the wake-up sequencer enables the bias, holds the switches in forced track, and raises READY on the 65th rising clock edge, or on the 66th when the release falls on an edge or shortly before one, within the time that the header takes to bring VDDL up. A second input range serves a 1.2 V sensor: drive INP from 0 to 1.2 V and hold INN at 0.6 V.

## Results

The datasheet (doc/datasheet.rst) is the user guide to the macro, with every corner, the timing, power-down and wake-up, the sensor range and the main curves. Every row below simulated the extracted core, clock driver, level shifters and detector. The typical corner is tt, 3.3 V, 27 C, DVDD 1.2 V, and the worst of the three corners is given beside it.

| Figure | Limit | Typical | Worst corner | Run |
|---|---|---|---|---|
| SFDR, 2 Vpp differential at 15/32 fs | at least 74 dB, own row 90 dB | 107.9 dB | 105.1 dB (fast) | A |
| Sample error after a fit of gain, offset and delay | at most 2 mV | 0.0091 mV | 0.0091 mV (tt) | A |
| Supply power, AVDD and DVDD | at most 60 uW | 23.6 uW | typical only | A |
| Track-plus-hold output noise at 85 C, .noise estimate | at most 120 uVrms | 92.9 uVrms | 97.4 uVrms (fast) | A |
| Gate coupling k | at most 0.05 | 0.028 | 0.032 (fast) | A |
| Settling error after alternating +/-1 V steps | at most 0.25 mV | 0.021 mV | 0.035 mV (fast) | A |
| HD2 of the DC transfer, worst of 30 mismatch samples | at most -74 dBc | -145.4 dBc | typical only | B |
| Output offset, 3 sigma of 30 mismatch samples | reported | -3.1 to 2.6 mV | typical only | B |
| Power-down current of the extracted macro | at most 200 nA at fast | | 85.4 nA (fast) | D |
| Power-down current, wakeup bench's transistor view | at most 200 nA at fast | 37.5 nA | 85.1 nA (fast) | A |
| Clocks from release to READY | at most 66 | 65 | 65 | A |
| First sample after READY against the 20th | at most 0.5 mV | 0.021 mV | 0.035 mV (fast) | A |
| AVDD current with DVDD at 0 V, never up, and 3 to 11 us after it falls with READY high (later it rises to about the never-up figure) | at most 200 nA | 20.4 and 0.50 nA | 24.2 nA (slow, never up) | A |
| Largest excess over AVDD of any device | at most 0 mV | 255 mV | 255 mV (tt), open | A |
| Lowest node below VSS | at least -300 mV | -255 mV | -255 mV (tt) | A |
| Largest junction or n-well reverse bias | at most 6.0 V | 4.56 V | 4.78 V (fast) | A |
| Sensor range SFDR, 1.2 Vpp on INP at 15/32 fs | at least 74 dB | 81.7 dB | 77.9 dB (fast) | A |
| Sensor range settling after alternating 0 and 1.2 V steps | at most 0.25 mV | 0.014 mV | 0.025 mV (fast) | A |
| Sensor range HD2 of the DC transfer, worst of 30 mismatch samples | reported | -89.4 dBc | typical only | B |
| Model SNDR against transistor SNDR | at most 3 dB | 0.90 dB | typical only | A |
| Model SNDR, stretch | at least 74 dB | 77.5 dB | typical only | A |
| Sequencer testbench failures, reset unknowns | 0, 0 | 0, 0 | no corners | A |
| Sequencer route violations, setup and hold slack | 0, at least 0 ns | 0, 7998.9 ns, 0.12 ns | slow and fast Liberty | A |
| Macro DRC, LVS, extraction and LEF | zero errors, match | pass | | D |
| Core and leaves DRC, LVS, extraction and own rows | zero errors, match, rows met | pass | | C |

| Run | Command | Commit |
|---|---|---|
| A | `signoff sim signoff/louvik.toml BENCH --corner C -j 1` at tt, slow and fast, one bench at one corner a run | 61aea80 |
| B | the same at tt with `--samples 30` | 61aea80 |
| C | `signoff run signoff/louvik_core.toml` | 6e1468f |
| D | `signoff run signoff/louvik_macro.toml` | 6e1468f |

The CI run of commit b014012 (`.ci/run` on a clean clone with an empty HOME, 1526 s) gave every figure of this table again, with SIGNOFF PASS for louvik_core and louvik_macro and SIGNOFF OPEN for louvik, 25 of 26 rows met.

The overstress row stays open in `signoff/pending` after nine recorded attempts, as the design failures describe, marked out of reach with its records. The power-down row is met with the sequencer's registers on a supply that a thick-oxide header opens in power-down, while the clock gate, a power-good gate and the output clamps stay on DVDD.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| INP, INN | input | analog | Main range: 0.9 V common mode, 2 Vpp differential full scale (0.4 to 1.4 V each side). Sensor range: INP 0 to 1.2 V, INN held at 0.6 V |
| OUTP, OUTN | output | analog | Held output, valid from 1 us after CLK falls until CLK rises. About 1.5 V common mode in the main range. In the sensor range OUTP runs from 0.60 to 1.80 V and OUTN sits at 1.20 V at tt |
| IBIAS | input | analog | 1 uA reference, drawn out of the pin to VSS by the chip's bias generator; it may stay on in power-down, when the pin is opened |
| CLK | input | DVDD | Sample clock, 100 kHz, 50 % duty |
| PD | input | DVDD | Power-down, active high, asynchronous; it must stay high until AVDD and DVDD are both valid |
| READY | output | DVDD | High when samples are valid |
| AVDD | supply | 3.0 to 3.6 V | Analog supply |
| DVDD | supply | 1.08 to 1.32 V | Logic supply |
| VSS | ground | | One ground and one substrate for both domains |

The analog pins leave the macro at its bottom edge and the logic pins at its top edge, on Metal4. AVDD and VSS are on TopMetal2 at the bottom edge, DVDD and a second VSS pin at the top edge.

## Views

| View | File | Built by |
|---|---|---|
| GDS | build/gds/louvik.gds | `make layout` |
| LEF | build/lef/louvik.lef, written from the GDS by Magic, with each pin's direction and use from the Ports table: AVDD and DVDD as power, VSS as ground, and the analog pins as analog | `make layout` |
| SPICE, RTL view | circuits/louvik.sp, the sequencer's RTL through d_cosim | committed |
| SPICE, transistor view | circuits/louvik_macro.sp, with the registers typed from the routed netlist | `make layout` |
| Verilog | rtl/louvik.sv, the macro's pins and READY; rtl/wake_sequencer.sv and rtl/wake_sequencer_core.sv | committed |

In the RTL views the registers reset on a rising edge of PD, so start a simulation with PD at 0 or unknown and then raise it. PD held at 1 from time zero leaves READY unknown, also after the release.

## Files

| Path | Contents |
|---|---|
| circuits/ | One hand-written SPICE subcircuit a block: bootstrap_switch, cap_array, follower, bias_mirror, clock_driver, level_shifter, dvdd_detector, sequencer_supply (the always-on gates and the registers' switched supply), and the levels louvik_core, louvik_analog, louvik_boundary, louvik (sequencer as RTL), louvik_gates and louvik_macro (registers as kit cells from the routed netlist) |
| rtl/ | The wake-up sequencer in SystemVerilog, its registers hardened by the flow, its wrapper for ngspice's d_cosim, and the macro's logic view |
| flow/ | The script, configuration, constraints and power grid that take the registers through the kit's stock OpenROAD flow and time them at the slow and fast corners |
| benches/ | Plain ngspice decks: sine, settling, wakeup and its power-down deck, the macro's power-down deck, the logic-supply-off deck, noise, transfer, stress, the sensor range's sine, settling and transfer, each leaf's own deck, the supply ramp, the PD-edge sweep and the model's DC, noise and clocked runs, and `crossings.toml`, the corners of the crossings, which CI does not run |
| louvik/ | Python code that turns the decks' records into figures, the sequencer bench's runner, the typing of the routed netlist into kit-cell instances (`gates.py`), the model of errors and noise, the FOM, the datasheet's plots, and the sizing script |
| layout/ | The gdstk scripts that draw the core (`louvik_core.py`), the leaves (`leaves.py`), the sequencer's supply cell (`sequencer_supply.py`) and the whole macro (`louvik.py`, with its router in `route.py`) from the kit's device and standard cells, the Magic script of the LEF, the picture script, and the project's own checks of LU.b and the wide-metal spacing rules |
| tables/ | gm/ID and delay tables, generated by `make tables` from ngspice sweeps of the kit's devices |
| tests/ | pytest tests of the Python code, the layout checks and the views' pins, their own small cases in tests/cases/, the sequencer's Icarus testbench and reset test in tests/sequencer/, and the planted faults in tests/faults/ |
| signoff/ | The sign-off configurations of the whole circuit (louvik.toml), of the drawn core and leaves (louvik_core.toml) and of the drawn macro (louvik_macro.toml), the locked limits, the stress records and the list of open items |
| doc/ | The datasheet and its curves (doc/plots/), the design review, the design failures met, the crossings and supply ramps, and the pictures of the macro and the core |

## Tools

You need the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice 45 with its XSPICE code models and Icarus support (`ivlng`), Icarus Verilog, Yosys, OpenROAD and OpenSTA with OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), Magic, Python 3 with numpy, pytest, gdstk, klayout and matplotlib (`requirements.txt`), GNU make and patch, and `signoff`, the project's sign-off command. `signoff` runs every bench at the typical, slow and fast corners, with a fixed-seed mismatch run where matching matters, and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`.

## Use

Run the sine bench at the typical corner, which prints SFDR and supply power among its figures:

    make sine

On a fresh clone it first installs the Python packages of `requirements.txt` with pip and builds the sequencer and every layout, as `make test` does.

Draw the macro, write its LEF and render its pictures (build/gds/, build/lef/louvik.lef, doc/layout.png and doc/core.png). This runs the stock flow on the sequencer's registers and takes about a minute and a half:

    make layout

Run the tests, which are the unit tests, the own layout checks and then the whole sign-off of the drawn core and leaves, of the drawn macro and of the circuit:

    make test

`make sequencer` runs the sequencer's self-checking testbench and its reset test in Icarus (logs in build/sequencer/). `make tables` rebuilds the sizing tables. `make crossings` runs the shortest bench of each block at the crossings of the supply, temperature and passive ranges and the supply-ramp bench, and `make mismatch-sine` runs the sine bench with five mismatch samples. Neither is part of `make test`, and their results are in the document Crossings and supply ramps. `make pd-edge` raises PD at leads around a rising clock edge in the transistor view `louvik_gates`, at fast and slow, and prints whether the gated clock and the level shifter's output gave no pulse, a whole one or a shortened one; its results are in the datasheet. `make long-spectrum` runs the model bench at tt and computes the model's 4096-point spectrum. `make flow` takes the registers through the stock OpenROAD flow in build/flow, as `make layout` does, and prints their route violations and worst setup and hold slack. `signoff sim signoff/louvik.toml BENCH --corner CORNER` runs one bench at one corner while you design.

## Limitations

The sequencer runs as RTL in Icarus through d_cosim in the whole-circuit benches. Every deck holds one macro and one sequencer. The wakeup bench runs a short power-down deck of the transistor view `louvik_gates`, with the routed registers as kit cells, up to the clock that releases the bias, and a wake-up deck with the RTL for each of its two macros, because a whole wake-up of kit cells takes about half an hour. The noise figures are estimates from .noise, because ngspice has no periodic noise analysis. The sensor range's sine and settling benches run the whole wake-up as the main benches do, because decks of the analog level alone stopped in the solver. The crossings of the specification's ranges and the mismatch sine runs in the document Crossings and supply ramps were made on the first drawing of the core with the leaves as schematics. The open items are listed in `signoff/pending`.
