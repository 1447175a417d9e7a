Louvik track-and-hold
=====================

Louvik is a differential track-and-hold hard macro for the 12-bit, 100 kS/s SAR converter of a microcontroller, built in IHP SG13G2 on the 3.3 V sg13_hv devices. Each side is an open-loop sampler with no OTA. A bootstrapped NMOS switch charges a 1.75 pF cap_cmim sampling capacitor, and a PMOS source follower in weak inversion, whose body is tied to its source in its own n-well, buffers the held sample onto a 3.5 pF cap_cmim load. Body effect adds no distortion to the follower, and the two sides cancel even-order terms. You get 74 dB SFDR or better at 2 Vpp differential near Nyquist at every corner of the extracted core, for about 24 uW (Results).

Block diagram
-------------

::

  INP -[1k]-+-> bootstrap_switch P --+-- Cs_p    follower P --+-- CL_p --> OUTP
            |                        +----------> (gate)      |
  INN -[1k]-+-> bootstrap_switch N --+-- Cs_n    follower N --+-- CL_n --> OUTN
                       ^                                ^
                  clock_driver                     bias_mirror <-- IBIAS (1 uA)
                       ^                                ^
          level_shifter x3 (DVDD to AVDD): CLK, BIAS_EN, TRACK_FORCE
                       ^
  CLK, PD --> wake_sequencer (VDDL, switched from DVDD) --> output gates (DVDD) --> BIAS_EN, TRACK_FORCE, READY

The 1 kOhm resistors stand for your driver's source impedance, which every testbench includes. ``louvik_core`` holds the switches, the capacitor array, the followers and the bias mirror. The clock driver, three level shifters, the logic-supply detector and the sequencer complete the macro ``louvik``, and every block is drawn. The sequencer's registers are routed by the stock OpenROAD flow on their switched supply VDDL, and the clock gate and the other always-on gates sit in a row of kit cells on DVDD in the sequencer's supply cell.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 58

   * - Port
     - Direction
     - Level
     - Function
   * - INP, INN
     - input
     - analog
     - Input. Main range: 0.9 V common mode, 2 Vpp differential full scale (0.4 to 1.4 V each side). Sensor range: INP from 0 to 1.2 V with INN held at 0.6 V, +/-0.6 V differential
   * - OUTP, OUTN
     - output
     - analog
     - Held output, valid from 1 us after CLK falls until CLK rises. Main range: about 1.5 V common mode. Sensor range: OUTP 0.60 to 1.80 V and OUTN 1.20 V at tt, 0.47 to 1.66 V and 1.07 V at fast (Sensor range)
   * - IBIAS
     - input
     - analog
     - 1 uA reference, drawn out of the pin to VSS by your bias generator. It may stay on in power-down, when the pin is opened inside the macro
   * - CLK
     - input
     - DVDD
     - Sample clock, 100 kHz, 50 % duty. High is track, and the falling edge samples
   * - PD
     - input
     - DVDD
     - Power-down, active high and asynchronous. Keep it high until AVDD and DVDD are both valid
   * - READY
     - output
     - DVDD
     - High when the held samples are valid
   * - AVDD
     - supply
     - 3.0 to 3.6 V
     - Analog supply
   * - DVDD
     - supply
     - 1.08 to 1.32 V
     - Logic supply
   * - VSS
     - ground
     -
     - One ground and one substrate for both domains

Operation
---------

While CLK is high the switches track the inputs and the followers drive the outputs. The falling edge of CLK opens the switches and freezes the sample on the sampling capacitors. The sampling instant, fitted to a sine near Nyquist, lies 36.8 to 40.9 ns after the falling edge at the three corners, most of it the level shifter's delay. The outputs settle within 1 us, and your SAR reads them from then until CLK rises. Each output must see no more than a fixed 0.5 pF, which every testbench places on it. A SAR input that is reset and switched onto the outputs during the read window upsets the held value beyond the settling limit for a while after it connects.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Timing
     - Value
   * - Track phase
     - CLK high, 5 us at 100 kHz
   * - Sampling instant
     - 36.8 to 40.9 ns after CLK falls (``aperture_ns`` of the sine bench, run A of Results)
   * - Read window
     - From 1 us after CLK falls until CLK rises
   * - Wake-up
     - READY on the 65th rising edge of CLK after PD falls, the 66th at worst

The switch is bootstrapped, so its gate follows the input at one AVDD above it during track, and its resistance does not change with the signal. A cross-coupled off dummy on each sampled node cancels the feedthrough from the moving input in hold. The sampling edge runs in this order. TRKY falls first and takes the boost capacitor's bottom plate off the input, KICK then opens the path from the top plate to the gate, and TRKB grounds the bottom plate and pulls the gate down at a rate set by AVDD alone. So the switch opens at an instant that does not follow the input, and whatever the boost capacitor draws afterwards never reaches the input. The top plate is recharged on a later phase, TRKBL, about 12 ns after the switch is open. Each input takes a kick of at most 14.5 fC at the edge (``kick_fc`` of the stress bench at the fast corner, run A of Results), which your driver must absorb.

Power-down and wake-up
----------------------

With PD high the sequencer gates CLK, the level shifters hold BIAS_EN and TRACK_FORCE low, and the core parks every bias gate at a rail and opens the IBIAS pin. The sequencer's flip-flops and gates lose their supply: a thick-oxide PMOS header opens their supply VDDL, and a small NMOS parks VDDL at VSS, because at the fast corner and 85 C each of the kit's flip-flops would leak about 21 nA. The clock gate stays on DVDD, with a power-good gate and four small gates. Three of them clamp BIAS_EN, TRACK_FORCE and READY low while PDL, the logic's own power-down (PD, or VDDL not yet up), is high. The fourth passes CLK_GATED only while VDDL is up, so no clock reaches the switches in power-down, even from a clock-gate latch that powers up enabled while the supplies ramp. The extracted macro then draws 85.4 nA from AVDD and DVDD at 3.6 V, 1.32 V and 85 C at the fast corner, 53.9 nA of it from DVDD, against the specification's 200 nA (run D of Results, with the registers as the flow routed them). The wakeup bench's power-down deck, with the extracted core and leaves and the same registers, gives 85.1 nA at fast, 37.5 nA at tt and 40.8 nA at slow (run A). Both figures are a little pessimistic, because the simulation puts 10 fF on every node, which the clock charges.

When PD falls, the header brings VDDL up in about 10 ns, and PDL falls once VDDL crosses the power-good gate's threshold, so the flip-flops are held in reset while their supply rises. The sequencer then synchronises the release on two clock edges, enables the bias and holds the switches in forced track, with each switch's gate held statically at AVDD. Forced track ends one clock before READY, so one normal hold recharges the boost capacitors before the first valid sample. READY rises on the 65th rising edge of CLK after the release, or on the 66th when the release falls on an edge or shortly before one, within the time that the header takes to bring VDDL up and release PDL. The first sample after READY lies within 0.5 mV of the settled value.

PD may rise at any time, in track or in hold. BIAS_EN, TRACK_FORCE and READY fall at once, and the gated clock finishes a pulse that it has begun: the header keeps VDDL up until that pulse ends, and then opens. ``make pd-edge`` at commit c3f5d27 raised PD at 18 leads at fast and 22 at slow, from 3 ns before a rising CLK edge to just after it, in the transistor view with the registers as routed, and refined the lead where the gated clock first passes a pulse to 10 ps. At every lead the gated clock and the level shifter's output gave either no pulse or a whole pulse that ends with CLK, never a shortened one. The clock gate decides on PD about 0.16 ns before the edge at fast and about 0.45 ns before it at slow, counted from PD at the output of its buffer. Close to the decision the whole pulse starts late: 0.73 ns after the edge at fast and 6.43 ns after it at slow, at the leads 159 ps and 442 ps before the edge. Inside the 10 ps that the sweep leaves, a later start or a cut pulse cannot be ruled out by these runs, and the tt corner was not swept. So keep a rising PD at least 2 ns away from a rising CLK edge.

Layout and views
----------------

The macro is drawn whole, 224.9 by 413.5 um (0.0930 mm2) with its substrate ring (``make layout`` at commit 61aea80). The core lies at the bottom with its capacitor array in the middle, and the logic-supply detector stands on end beside it. Above the switches lie the clock driver, then the three level shifters, then the sequencer's supply cell and its routed registers. The analog pins leave at the bottom edge and the logic pins at the top edge, each on Metal4. AVDD and VSS leave at the bottom edge and DVDD and VSS at the top edge on TopMetal2. The DVDD domain meets AVDD nowhere, and every signal from DVDD to AVDD passes a level shifter. The core alone is 177.6 by 243.7 um in the same build.

.. figure:: layout.png

   The whole macro, drawn by ``layout/louvik.py`` from the core, the leaves, the supply cell and the routed registers, rendered by ``make layout`` at commit 61aea80.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - View
     - File
     - Built by
   * - GDS
     - ``build/gds/louvik.gds``, top cell ``louvik``
     - ``make layout``
   * - LEF
     - ``build/lef/louvik.lef``, written from the GDS by Magic (``lef write -hide``), with each pin's direction and use from the Ports table: AVDD and DVDD as power, VSS as ground, and the analog pins as analog
     - ``make layout``
   * - SPICE, RTL view
     - ``circuits/louvik.sp``, with the sequencer's RTL through ngspice's d_cosim
     - committed
   * - SPICE, transistor view
     - ``circuits/louvik_macro.sp``, with the registers typed from the routed netlist into ``build/gds/wake_sequencer_core.sp``
     - ``make layout``
   * - Verilog, macro
     - ``rtl/louvik.sv``, the macro's pins with READY from the sequencer's RTL
     - committed
   * - Verilog, sequencer
     - ``rtl/wake_sequencer.sv`` and ``rtl/wake_sequencer_core.sv``, and the routed netlist in ``build/flow/results/ihp-sg13g2/wake_sequencer_core/base/6_final.v``
     - committed, and ``make layout``

In the RTL views the registers reset on a rising edge of PD, so start a simulation with PD at 0 or unknown and then raise it. PD held at 1 from time zero leaves READY unknown, also after the release.

``signoff run signoff/louvik_macro.toml`` judges the drawn macro: DRC with the kit's deck, LVS of the flattened layout against the transistor view, the extraction, the LEF against the layout, and the power-down current of the extracted macro at fast and 85 C. A planted fault, one level shifter's output wired to the wrong clock-driver input, must fail its LVS. The leaves have their own rows on themselves alone in ``signoff/louvik_core.toml``: the fall of TRKY at the sampling edge, the level shifter's delay and its state at power-up, and the detector's delay to LOST.

Results
-------

The table gives every figure of the specification at the three corners. The corners are tt (3.3 V, 27 C, DVDD 1.2 V), slow (ss, 3.0 V, -40 C, DVDD 1.08 V, capacitors and resistors at their worst case) and fast (ff, 3.6 V, 85 C, DVDD 1.32 V, capacitors and resistors at their best case). The noise row runs at 85 C at every corner. Every row simulated the extracted core, clock driver, level shifters and detector, and the power-down row of the macro the whole extracted macro. Noise figures are estimates from .noise, because ngspice has no periodic noise analysis. A blank cell is a row that the specification sets at one corner alone. The CI run of commit b014012 on a clean clone with an empty HOME gave every figure of the table again.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 12 12 20

   * - Figure
     - Limit
     - tt
     - slow
     - fast
     - Run
   * - SFDR, 2 Vpp differential at 15/32 fs
     - at least 74 dB
     - 107.9 dB
     - 110.4 dB
     - 105.1 dB
     - A
   * - SFDR, own margin row
     - at least 90 dB
     - 107.9 dB
     - 110.4 dB
     - 105.1 dB
     - A
   * - SNDR of the noiseless transient
     - reported
     - 105.9 dB
     - 107.7 dB
     - 104.5 dB
     - A
   * - Sample error after a fit of gain, offset and delay
     - at most 2 mV
     - 0.0091 mV
     - 0.0063 mV
     - 0.0072 mV
     - A
   * - Supply power, AVDD and DVDD
     - at most 60 uW
     - 23.6 uW
     -
     -
     - A
   * - Track-plus-hold output noise at 85 C
     - at most 120 uVrms
     - 92.9 uVrms
     - 89.2 uVrms
     - 97.4 uVrms
     - A
   * - Gate coupling k of the floating follower gate
     - at most 0.05
     - 0.028
     - 0.024
     - 0.032
     - A
   * - Settling error after alternating +/-1 V steps
     - at most 0.25 mV
     - 0.021 mV
     - 0.011 mV
     - 0.035 mV
     - A
   * - HD2 of the DC transfer, worst of 30 mismatch samples
     - at most -74 dBc
     - -145.4 dBc
     -
     -
     - B
   * - Output offset, 3 sigma of 30 mismatch samples
     - reported
     - -3.1 to 2.6 mV
     -
     -
     - B
   * - Power-down current of the extracted macro, AVDD and DVDD
     - at most 200 nA at fast
     -
     -
     - 85.4 nA
     - D
   * - Power-down current, AVDD and DVDD, wakeup bench
     - at most 200 nA
     - 37.5 nA
     - 40.8 nA
     - 85.1 nA
     - A
   * - Clocks from release to READY
     - at most 66
     - 65
     - 65
     - 65
     - A
   * - First sample after READY against the 20th
     - at most 0.5 mV
     - 0.021 mV
     - 0.011 mV
     - 0.035 mV
     - A
   * - AVDD current with DVDD never up
     - at most 200 nA
     - 20.4 nA
     - 24.2 nA
     - 19.6 nA
     - A
   * - AVDD current 3 to 11 us after DVDD falls with READY high. Later the current rises to about the figure with DVDD never up
     - at most 200 nA
     - 0.50 nA
     - 0.37 nA
     - 2.38 nA
     - A
   * - Clocks to READY after DVDD returns and PD is released
     - 65 or 66
     - 65
     - 65
     - 65
     - A
   * - Largest excess over AVDD of any device
     - at most 0 mV
     - 255 mV
     - 253 mV
     - 252 mV
     - A, open
   * - Lowest node below VSS
     - at least -300 mV
     - -255 mV
     - -253 mV
     - -252 mV
     - A
   * - Largest junction or n-well reverse bias
     - at most 6.0 V
     - 4.56 V
     - 4.33 V
     - 4.78 V
     - A
   * - SNDR of the model, noise included
     - at least 74 dB, stretch
     - 77.5 dB
     -
     -
     - A
   * - Model SNDR against transistor SNDR
     - at most 3 dB
     - 0.90 dB
     -
     -
     - A
   * - Sequencer testbench failures and reset unknowns, in Icarus
     - 0 and 0
     - 0 and 0
     -
     -
     - A
   * - Registers' route violations, and setup and hold slack over the slow and fast Liberty corners
     - 0, at least 0 ns
     - 0, 7998.9 ns, 0.12 ns
     -
     -
     - A


.. list-table::
   :header-rows: 1
   :widths: 10 70 20

   * - Run
     - Command
     - Commit
   * - A
     - ``signoff sim signoff/louvik.toml BENCH --corner C -j 1``, one bench at one corner a run
     - 61aea80
   * - B
     - the same at tt with ``--samples 30``
     - 61aea80
   * - C
     - ``signoff run signoff/louvik_core.toml``
     - 6e1468f
   * - D
     - ``signoff run signoff/louvik_macro.toml``
     - 6e1468f

The stock OpenROAD flow routes the sequencer's registers on a 49.4 by 45.4 um die, and the slack is timed with a 5 % derate.

One row of the project's own stress bench is not met. The largest excess of any device voltage over AVDD is 252 to 255 mV at clock edges, against a limit of 0 mV, at XMD1P of the clock driver, whose drain HOLDD is pushed below VSS at track entry by TRKB and TRKBL falling beside it. The lowest node stays within 255 mV of VSS at every corner, which meets its row. The junction reverse bias of the boosted nodes stays at 4.78 V or less, against 6.0 V. The document Design failures records nine attempts, and the overstress row stands in ``signoff/pending`` as out of reach with its best figures.

The drawn leaves have their own rows in ``signoff/louvik_core.toml``:

.. list-table::
   :header-rows: 1
   :widths: 36 16 12 12 12 12

   * - Figure
     - Limit
     - tt
     - slow
     - fast
     - Run
   * - Fall of TRKY from 90 to 10 % at the sampling edge
     - at most 1 ns
     - 0.91 ns
     - 0.98 ns
     - 0.86 ns
     - C
   * - Level shifter's delay, slower edge
     - at most 50 ns
     - 33.6 ns
     - 35.9 ns
     - 31.5 ns
     - C
   * - Level shifter's highest OUT after AVDD ramps with DVDD at 0 V
     - -100 to 300 mV
     - 0.05 mV
     - 0.04 mV
     - 0.06 mV
     - C
   * - Detector's delay from DVDD falling to LOST
     - at most 4 us
     - 2.53 us
     - 1.85 us
     - 3.01 us
     - C

Source resistance
~~~~~~~~~~~~~~~~~

The sampling edge draws almost nothing from your driver before the switch opens: the stress bench counts 5 to 13 fC from each input between the falling clock edge and the switch's turn-off, and at most 14.5 fC of kick at the edge itself (run A of Results). SFDR therefore holds with a weaker driver. The sine bench with 2 kOhm in place of 1 kOhm (``--at rsource=2k``) gives:

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Source resistance, each side
     - tt
     - slow
     - Run
   * - 1 kOhm
     - 107.4 dB
     - 109.3 dB
     - commit a4a3395
   * - 2 kOhm
     - 109.7 dB
     - 109.0 dB
     - commit f318121 at tt, ebf9d2b at slow

These runs were made on the first drawing of the core with the clock driver and level shifters as schematics, and were not repeated on the drawn macro.

Sensor range
------------

You can also drive Louvik from a 1.2 V sensor, with no change to the macro and no mode pin. Drive INP single-ended from 0 to 1.2 V and hold INN at 0.6 V, the sensor's own mid-scale reference, so that your SAR sees +/-0.6 V differential and converts it with a 0.6 V reference. Each side keeps its 1 kOhm of source resistance. Only OUTP moves, so the outputs' common mode follows the signal, and the even-order terms of the two sides no longer cancel. HD2 therefore sets the SFDR of this range, and it is lowest at the fast corner.

The held output levels below are read 1 us after CLK falls, at the last of several samples at each input level of the settling bench.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Output, INP level
     - tt
     - slow
     - fast
   * - OUTP at 0 V
     - 0.602 V
     - 0.738 V
     - 0.466 V
   * - OUTP at 0.6 V
     - 1.200 V
     - 1.336 V
     - 1.064 V
   * - OUTP at 1.2 V
     - 1.799 V
     - 1.935 V
     - 1.663 V
   * - OUTN, INN at 0.6 V
     - 1.200 V
     - 1.336 V
     - 1.065 V
   * - Common mode at 0 V
     - 0.902 V
     - 1.038 V
     - 0.766 V
   * - Common mode at 1.2 V
     - 1.499 V
     - 1.635 V
     - 1.363 V

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 12 12 20

   * - Figure
     - Limit
     - tt
     - slow
     - fast
     - Run
   * - SFDR, 1.2 Vpp on INP at 15/32 fs
     - at least 74 dB
     - 81.7 dB
     - 82.3 dB
     - 77.9 dB
     - A
   * - HD2 of the same run
     - reported
     - -81.7 dBc
     - -82.3 dBc
     - -77.9 dBc
     - A
   * - Sample error after a fit of gain, offset and delay
     - reported
     - 0.060 mV
     - 0.049 mV
     - 0.096 mV
     - A
   * - Settling error after alternating 0 and 1.2 V steps on INP
     - at most 0.25 mV
     - 0.014 mV
     - 0.011 mV
     - 0.025 mV
     - A
   * - HD2 of the DC transfer at 0.6 V amplitude, worst of 30 mismatch samples
     - reported
     - -89.4 dBc
     -
     -
     - B

The runs are those of Results. The sine and settling benches run the whole macro from power-down through wake-up, as the main benches do. The DC transfer runs in forced track, with no sampling edge, and its HD2 lies about 8 dB below the sine's at tt.

.. figure:: plots/sensor_levels.png

   Output levels over the sensor range in forced track at tt, made by ``python3 -m louvik.plots --sensor`` from the sensor transfer bench of the CI run of commit b014012 (mismatch sample 1).

Figure of merit
---------------

The figure of merit is that of equations (1) and (2) of "A 25 µW Differential Track-and-Hold Circuit" (J. Salvia and C. H. Daigle), section I::

  FOM    = fs * SNDR / (Pckt + Pdrive)
  Pdrive = 6 * Vdd * 2 pi * (fs/2) * Cin * Vin

SNDR is the power ratio. Cin counts every capacitance that one input charges each cycle: the input net's wiring, the sampling capacitor with the wiring of the sampled node, the whole gate oxide of the follower, and the boost capacitor with its bottom plate and that net's wiring. ``python3 -m louvik.fom`` reads them from the extracted netlist of run A of Results at tt and gives 2.60 pF. With Vdd of 3.3 V, Vin of 0.5 V (the largest single-ended amplitude) and fs of 100 kHz, Pdrive is 8.1 uW. Pckt is the 23.6 uW of the sine bench at tt, and SNDR is the transistor SNDR of the model bench, 78.4 dB, which adds the .noise estimate to the distortion of a noiseless transient. The FOM is then 2.2e17 per joule.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Performance
     - Paper, simulated
     - Louvik, tt
     - Source of Louvik's figure
   * - Power dissipation
     - 25 uW
     - 23.6 uW
     - sine bench, run A
   * - Drive power
     - 39 uW
     - 8.1 uW
     - equation (2), Cin from the extracted netlist
   * - Track mode noise
     - 21 uVrms
     - 68 uVrms
     - noise bench at 27 C, estimate, run A
   * - Hold mode noise
     - 22 uVrms
     - 50 uVrms
     - noise bench at 27 C, estimate, run A
   * - SFDR
     - 92.2 dB
     - 107.9 dB
     - sine bench, run A
   * - SNDR
     - 86.1 dB
     - 78.4 dB
     - model bench, transistors with .noise, run A
   * - FOM
     - 6.4e17
     - 2.2e17
     - equations (1) and (2)

The paper's design samples onto 23 pF for a 2 V range, where Louvik uses 1.75 pF for 12 bits, so Louvik's noise is higher and its drive power lower. Its FOM is about a third of the paper's, because its noise-limited SNDR is 7.7 dB lower for a similar power.

Curves
------

Every curve below was made by ``python3 -m louvik.plots`` from the records of the CI run of commit b014012 (``signoff run signoff/louvik.toml`` on a clean clone), whose figures equal those of Results. Each PNG names its source in a text chunk.

.. figure:: plots/spectrum.png

   Output spectrum of the 32 held samples at tt. HD3 in bin 13 sets the SFDR, at 108 dB below the signal.

.. figure:: plots/transfer_error.png

   DC transfer error after a straight-line fit at tt in forced track, mismatch sample 1.

.. figure:: plots/settling.png

   Settling bench at tt, and each held sample against the last steady sample of its level.

.. figure:: plots/noise_density.png

   Noise density in track, at the sampled nodes, and in hold, at the outputs, at tt and 27 C.

.. figure:: plots/model_spectrum.png

   Spectrum of 4096 held samples from the model at tt, noise left out, computed as ``make long-spectrum`` does.

.. figure:: core.png

   The drawn core, 177.6 by 243.7 um, rendered by ``make layout`` at commit 61aea80.

Model
-----

``louvik/model.py`` predicts SNDR from block simulations of the extracted core at tt. HD2 and HD3 come from a fit of the forced-track DC transfer (c2 Vi/2c1 and c3 Vi^2/4c1), to which the pedestal of a short clocked run, measured at nine input levels, adds its own polynomial. Noise is 2kT/Cs plus the follower's 2nkT/CL, both scaled by 1/(1-k)^2 for the floating gate, with Cs and CL read from the extracted netlist, n from the follower's gm under a 20 nA load step, and k from the same clocked run. Slew at Ib/CL and linear settling with CL/gm give the residue at the read instant.

The table gives the model bench at tt (run A of Results).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Term at tt
     - Model
     - Transistors
   * - HD3, static transfer
     - -111.7 dBc
     -
   * - HD3, pedestal
     - -116.0 dBc
     -
   * - Distortion, all harmonics
     - -114.3 dBc
     - -106.2 dBc
   * - kT/C noise, at the output
     - 69.8 uVrms
     -
   * - Follower noise (n of 1.88)
     - 63.1 uVrms
     -
   * - Noise, total
     - 94.1 uVrms
     - 84.7 uVrms
   * - Slew of a 1 V step
     - 1.64 us
     -
   * - Settling time constant
     - 80 ns
     -
   * - SNDR
     - 77.5 dB
     - 78.4 dB

Noise sets the SNDR, and the model's lies 0.9 dB under the transistors' because 2nkT/CL with the n that the follower's gm gives is pessimistic for the hold phase. Since the sampling edge was reordered, the pedestal is no longer the leading distortion term, and the model's distortion lies about 8 dB under the transistors' at tt. The cause of that difference was not probed. ``make long-spectrum`` computes a 4096-point spectrum and the full transfer error from the model, which no CI run can afford in transistors. Its last run (commit 24b9e77, before the sampling edge was reordered) gave SFDR 82.2 dB, HD3 -82.2 dBc, SNDR with the model's noise 76.2 dB, and a largest transfer error of 0.25 LSB of a 2 V range against the end-point line, and it was not run again. The model leaves out the transistor noise in the spectrum and adds it as power, and it knows no mechanism beyond its terms, so a long record of the transistors could differ.
