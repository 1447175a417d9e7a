# Louvik

Louvik is a differential track-and-hold hard macro for the 12-bit, 100 kS/s SAR converter of a microcontroller, built in IHP SG13G2 on the 3.3 V sg13_hv devices. Each side is an open-loop sampler with no OTA. A bootstrapped NMOS switch charges a 1.75 pF cap_cmim sampling capacitor, and a PMOS source follower in weak inversion, whose body is tied to its source in its own n-well, buffers the held sample onto a 3.5 pF load for the SAR. The two sides cancel even-order distortion. The design descends from the paper "A 25 uW Differential Track-and-Hold Circuit" (J. Salvia and C. H. Daigle), whose sections II.A to II.E set the noise, swing, follower linearity, switch and settling arguments used here.

```
  INP -[1k]-+-> bootstrap_switch P --+-- Cs_p    follower P --+-- CL_p --> OUTP
            |                        +----------> (gate)      |
  INN -[1k]-+-> bootstrap_switch N --+-- Cs_n    follower N --+-- CL_n --> OUTN
                       ^                                ^
                  clock_driver                     bias_mirror <-- IBIAS (1 uA)
                       ^                                ^
          level_shifter x3 (DVDD to AVDD): CLK, BIAS_EN, TRACK_FORCE
                       ^
  CLK, PD --> wake_sequencer (VDDL, switched from DVDD) --> output gates (DVDD) --> BIAS_EN, TRACK_FORCE, READY
```

CLK high is track and its falling edge samples. The SAR may read the outputs from 1 us after the falling edge until CLK rises. After PD falls, the wake-up sequencer enables the bias, holds the switches in forced track, and raises READY on the 65th rising clock edge.

## Results

The datasheet (doc/datasheet.rst) is the user guide to the macro. It gives the operation and timing, power-down and wake-up, the results at every corner with the run behind each figure, the figure of merit and its comparison with the reference paper, and the main curves.

The analog figures below come from the CI run of commit e3f10a6 (`.ci/run` on a clean clone with an empty HOME, 1287 s, SIGNOFF PASS for louvik_core and SIGNOFF OPEN for louvik with 22 of 24 rows met and the two stress rows open, all three faults of louvik and the layout fault of louvik_core caught), in which every row simulated the extraction of the drawn core. The clock driver, the level shifters, the logic-supply detector and the kit's cells are schematics, which is why `signoff` labels the whole-circuit rows "schematic". The typical corner is tt, 3.3 V, 27 C, DVDD 1.2 V, and the worst of the three corners is given beside it. The datasheet gives every corner.

| Figure | Limit | Typical | Worst corner | Bench | Source |
|---|---|---|---|---|---|
| SFDR, 2 Vpp differential at 15/32 fs | at least 74 dB, own row 90 dB | 107.4 dB | 105.0 dB (fast) | sine | extracted core |
| Sample error after a fit of gain, offset and delay | at most 2 mV | 0.0066 mV | 0.0077 mV (fast) | sine | extracted core |
| Supply power, AVDD and DVDD | at most 60 uW | 21.8 uW | typical only | sine | extracted core |
| Track-plus-hold output noise at 85 C, .noise estimate | at most 120 uVrms | 92.9 uVrms | 97.4 uVrms (fast) | noise | extracted core |
| Gate coupling k | at most 0.05 | 0.028 | 0.032 (fast) | noise | extracted core |
| Settling error after alternating +/-1 V steps | at most 0.25 mV | 0.014 mV | 0.018 mV (fast) | settling | extracted core |
| HD2 of the DC transfer, worst of 30 mismatch samples | at most -74 dBc | -147.6 dBc | typical only | transfer | extracted core |
| Output offset, 3 sigma of 30 mismatch samples | reported | -2.8 to 3.0 mV | typical only | transfer | extracted core |
| Power-down current, sequencer as kit cells | at most 200 nA at fast | 34.8 nA | 107.9 nA (fast) | wakeup | extracted core |
| Clocks from release to READY | at most 66 | 65 | 65 | wakeup | extracted core |
| First sample after READY against the 20th | at most 0.5 mV | 0.014 mV | 0.018 mV (fast) | wakeup | extracted core |
| AVDD current with DVDD at 0 V, never up and fallen | at most 200 nA | 21.1 nA | 24.4 nA (slow) | dvdd_off | extracted core |
| Largest excess over AVDD of any device | at most 0 mV | 342 mV | 363 mV (slow), open | stress | extracted core |
| Lowest node below VSS | at least -300 mV | -284 mV | -302 mV (fast), open | stress | extracted core |
| Largest junction or n-well reverse bias | at most 6.0 V | 4.69 V | 4.92 V (fast) | stress | extracted core |
| Model SNDR against transistor SNDR | at most 3 dB | 0.90 dB | typical only | model | model, parameters from the extracted core |
| Model SNDR, stretch | at least 74 dB | 77.5 dB | typical only | model | model |
| Sequencer testbench failures, reset unknowns | 0, 0 | 0, 0 | no corners | sequencer | RTL in Icarus |
| Sequencer route violations, setup and hold slack | 0, at least 0 ns | 0, 7998.6 ns, 0.12 ns | slow and fast Liberty | flow | stock OpenROAD flow |
| Drawn core DRC, LVS, extraction | zero errors, match | pass | | louvik_core | layout |

The sine bench with 2 kOhm sources in place of 1 kOhm reads 109.7 dB at tt (`signoff sim signoff/louvik.toml sine --corner tt --at rsource=2k` at commit f318121) and 109.0 dB at slow (the same at commit ebf9d2b). Each input gives up 4 to 10 fC between the clock edge and the switch's turn-off, and takes at most 10.7 fC of kick at the edge (stress bench, same CI run).

The drawn core is 174.1 by 243.7 um with its substrate ring. The overstress and undershoot rows stay open in `signoff/pending` after seven recorded attempts, as the design failures describe, marked out of reach with their records. The power-down row is met with the sequencer as kit cells, because its flip-flops and gates sit on a supply that a thick-oxide header opens in power-down; the clock gate, a power-good gate and the output clamps stay on DVDD. That switched supply is simulated but not drawn, since the stock flow lays the sequencer out on one supply, and it stands in `signoff/pending`. The crossings of the specification's ranges, the supply ramps of DR-10 and the mismatch sine runs are in the document Crossings and supply ramps, outside CI.

![louvik_core, drawn by layout/louvik_core.py](doc/layout.png)

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| INP, INN | input | analog | Input, 0.9 V common mode, 2 Vpp differential full scale (0.4 to 1.4 V each side) |
| OUTP, OUTN | output | analog | Held output, about 1.5 V common mode, valid from 1 us after CLK falls until CLK rises |
| IBIAS | input | analog | 1 uA reference, drawn out of the pin to VSS by the chip's bias generator; it may stay on in power-down, when the pin is opened |
| CLK | input | DVDD | Sample clock, 100 kHz, 50 % duty |
| PD | input | DVDD | Power-down, active high, asynchronous; it must stay high until AVDD and DVDD are both valid |
| READY | output | DVDD | High when samples are valid |
| AVDD | supply | 3.0 to 3.6 V | Analog supply |
| DVDD | supply | 1.08 to 1.32 V | Logic supply |
| VSS | ground | | One ground and one substrate for both domains |

## Files

| Path | Contents |
|---|---|
| circuits/ | One hand-written SPICE subcircuit a block: bootstrap_switch, cap_array, follower, bias_mirror, clock_driver, level_shifter, sequencer_supply (the sequencer's switched supply and output gates), and the levels louvik_core, louvik_analog, louvik (sequencer as RTL) and louvik_gates (sequencer as kit cells) |
| rtl/ | The wake-up sequencer in SystemVerilog and its wrapper for ngspice's d_cosim |
| flow/ | The script, configuration and constraints that take the sequencer through the kit's stock OpenROAD flow and time it at the slow and fast corners |
| benches/ | Plain ngspice decks: sine, settling, wakeup and its power-down deck, noise, transfer, stress, the supply ramp, and the model's DC, noise and clocked runs, and `crossings.toml`, the corners of the crossings, which CI does not run |
| louvik/ | Python code that turns the decks' records into figures (`python3 -m louvik.post BENCH`, `python3 -m louvik.stress`, `python3 -m louvik.ramp`), the sequencer bench's runner (`python3 -m louvik.sequencer`), the model of errors and noise (`python3 -m louvik.model`), the FOM (`python3 -m louvik.fom`), the datasheet's plots (`python3 -m louvik.plots`), and the sizing script that builds gm/ID and delay tables |
| layout/ | The gdstk script that draws louvik_core from the kit's device cells (`louvik_core.py`, with `draw.py` and `cells.py`), the picture script, and the project's own checks of LU.b and the wide-metal spacing rules |
| tables/ | gm/ID and delay tables, generated by `make tables` from ngspice sweeps of the kit's devices |
| tests/ | pytest tests of the Python code and the layout checks, their own small cases in tests/cases/, the sequencer's Icarus testbench and reset test in tests/sequencer/, and the planted faults in tests/faults/ |
| signoff/ | The sign-off configurations of the whole circuit (louvik.toml) and of the drawn core (louvik_core.toml), the locked limits and the list of open items |
| doc/ | The datasheet and its curves (doc/plots/), the design review, the design failures met, the crossings and supply ramps, and the layout picture |

## Tools

You need the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice 45 with its XSPICE code models and Icarus support (`ivlng`), Icarus Verilog, Yosys, OpenROAD and OpenSTA with OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), Python 3 with numpy, pytest, gdstk, klayout and matplotlib (`requirements.txt`), GNU make and patch, and `signoff`, the project's sign-off command. `signoff` runs every bench at the typical, slow and fast corners, with a fixed-seed mismatch run where matching matters, and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`.

## Use

Run the sine bench at the typical corner, which prints SFDR and supply power among its figures:

    make sine

On a fresh clone it first installs the Python packages of `requirements.txt` with pip and builds the sequencer, its gate netlist and the drawn core, as `make test` does.

Draw the core and render its picture (build/gds/louvik_core.gds and doc/layout.png):

    make layout

Run the tests, which are the unit tests, the own layout checks and then the whole sign-off of the drawn core and of the circuit:

    make test

`make sequencer` runs the sequencer's self-checking testbench and its reset test in Icarus (logs in build/sequencer/). `make tables` rebuilds the sizing tables. `make crossings` runs the shortest bench of each block at the crossings of the supply, temperature and passive ranges and the supply-ramp bench, and `make mismatch-sine` runs the sine bench with five mismatch samples. Neither is part of `make test`, and their results are in the document Crossings and supply ramps. `make pd-edge` raises PD at thirteen leads around a rising clock edge, then at up to three rounds of four more inside the bracket where the gated clock first passes a pulse, in the transistor view `louvik_gates`, at fast and slow, and prints whether the gated clock and the level shifter's output gave no pulse, a whole one or a shortened one; it is not part of `make test` either, and its results are in the datasheet. `make long-spectrum` runs the model bench at tt and computes the model's 4096-point spectrum and full transfer error into build/model/long.txt. `make flow` takes the sequencer through the stock OpenROAD flow in build/flow and prints its route violations and its worst setup and hold slack over the slow and fast corners, as the flow bench does. `signoff sim signoff/louvik.toml BENCH --corner CORNER` runs one bench at one corner while you design.

## Limitations

The sequencer runs as RTL in Icarus through d_cosim in the whole-circuit benches. Every deck holds one macro and one sequencer. The wakeup bench runs three decks, two at a time, each in its own folder with one ngspice thread: a short power-down deck of the transistor view `louvik_gates`, with the synthesised sequencer as kit cells, up to the clock that releases the bias, and a wake-up deck with the RTL for each of its two macros, because a whole wake-up of kit cells takes about half an hour. The supply-ramp bench runs its two supply orders side by side in the same way. The noise figures are estimates from .noise, because ngspice has no periodic noise analysis, and the hold part is scaled by the gate coupling measured in a short clocked run. The clock driver, the level shifters and the sequencer are not drawn, so their wiring is not in the figures. The open items are listed in `signoff/pending`.
