Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who worked only from the requirements and the plan, by hand and without simulation. A second review added one more case later. Later reviews read two landings of the design as netlists, sign-off figures and probe waveforms (the RV rows), and two later changes of the plan in the same way as the first (the LR and MR rows). Every fault they could show is listed below with its fix and the test or run that covers it. Where that test comes with later work, the row says so, and the part stands in ``signoff/pending`` until it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The sine's slope of 0.295 mV/ns turns the sampling delay into a quadrature residual of up to 9 mV when the samples are fitted for gain and offset alone, so the function rows fail on a working circuit.
     - serious
     - ``sample_error_mv`` comes after a fit of gain, offset and delay at the known frequency, and the sine bench prints the fitted delay as ``aperture_ns``.
     - The unit test of a record with a known delay, and the sine bench at every corner.
   * - DR-2
     - The sequencer's flip-flops, their clock energy and decap fill exceed the 200 nA power-down limit, while the RTL in d_cosim draws nothing, so ``powerdown_na`` passes on a macro that fails.
     - serious
     - CLK is gated by PD ahead of its level shifter and the flip-flops, the sequencer has about ten flip-flops, the flow's fill has no decap cells, and the power-down window must run the synthesised sequencer as kit transistors.
     - The wakeup bench at the fast corner, whose power-down deck runs a macro with the synthesised sequencer as kit cells from the supply ramp, with the clock running, to the clock that releases its bias, and the flow's fill setting (fill cells alone). With every cell on DVDD the macro drew 339 nA, of which the logic drew 306 nA (``signoff sim signoff/louvik.toml wakeup --corner fast`` at commit 40d51fb), because at ff and 85 C each flip-flop leaks about 21 nA, not the 2.4 nA of the slow Liberty at 125 C that the plan took. The flip-flops and gates now sit on a supply that a thick-oxide header opens in power-down, with the clock gate, a power-good gate and four small output gates on DVDD, and the macro draws 80.1 nA (same command at commit fa9db18). The same deck fails the bench if the gated clock passes a pulse in power-down, if the switched supply is not parked, if the bias is released on another clock than the RTL's, or if PD rising inside a clock pulse cuts it short.
   * - DR-3
     - Two synchroniser clocks and 64 counted clocks put READY on edge 66 with no margin, and a release inside the first flip-flop's recovery window gives 67.
     - serious
     - READY rises on the 65th rising edge after the release, the 66th at worst.
     - The wakeup bench releases one macro mid-period and one 0.1 µs before a rising edge, each in its own deck, because its post refuses a run in which PD and CLK change within 1 ns of each other. The sequencer bench releases from 7.5 µs before to 5 µs after a rising edge and on the edge, and accepts the 66th edge only for a release on an edge or at most 1 ns before one.
   * - DR-4
     - Forced track either leaves the boost capacitor's bottom-plate ground device on, which divides the input, or lets the first valid track phase run unboosted, which moves the first sample by 0.55 to 0.7 mV.
     - serious
     - Forced track holds the switch gate statically at AVDD with the bottom-plate device off, and TRACK_FORCE falls one clock before READY, so one normal hold recharges the boost capacitor.
     - The wakeup bench at +1 V and -1 V differential input, the transfer bench, which runs in forced track, and the sequencer bench, which checks that TRACK_FORCE falls one edge before READY.
   * - DR-5
     - A reference that stays on in power-down pulls 1 uA through the parked mirror diode, five times the power-down limit, and a bench whose reference follows PD cannot show it.
     - serious
     - A series hv switch opens IBIAS from the mirror in power-down, and every bench takes its reference from a kit NMOS mirror that stays on for the whole run.
     - The wakeup bench's power-down window.
   * - DR-6
     - At the fast corner the held charge varies as kT(Cs+Cg)/Cs^2 and a floating gate raises the follower noise by 1/(1-k), which the .noise bench hides. With a long follower gate the bench reads 98 uVrms while the held noise is about 130 uVrms.
     - serious
     - Cs of 1.75 pF and CL of 3.5 pF sized at cap_bcs, the follower's gate coupling k kept at 0.05 or less, and the noise bench scales both terms by 1/(1-k)^2 with k measured in a short clocked run.
     - The noise bench at every corner at 85 C, which prints ``gate_coupling``, and the ``gate_coupling`` row of the project's own configuration. In the CI run of commit d8bd960 it reads 0.024 to 0.032 on the extracted core, after the follower resize of RV-1.
   * - DR-7
     - In hold the input keeps moving, and 0.18 fF from an input net to its sampled net uses the whole 0.25 mV settling limit. The schematic cannot show it.
     - serious
     - An off dummy of the switch from the opposite input onto each sampled node, a VSS shield between input and sampled nets, and less than 0.05 fF of coupling per side in the layout.
     - The settling bench on the extracted core, whose steps change 0.2 us into hold: 0.134 to 0.174 mV in the CI run of commit d8bd960. Note that the extraction gives each sampled node about 1.2 to 1.3 fF to each input, more than the 0.05 fF of the fix, but nearly equal to both inputs, so the opposite input's share cancels it. The imbalance is 0.047 fF on SP and 0.083 fF on SN.
   * - DR-8
     - An HD2 budget of -78 dBc alone caps SFDR at 78 dB, and four HD3 terms in one bin add up to -74.5 to -77.5 dBc.
     - minor
     - Distortion is budgeted as amplitudes at every corner, HD2 under -80 dBc with mismatch and each HD3 mechanism under -90 dBc.
     - The transfer and sine benches at every corner.
   * - DR-9
     - 36 units in a dummy ring fill the whole planned core.
     - minor
     - A core of about 170 by 150 um for 42 units, and wire-load estimates taken from that floorplan.
     - The layout's area, 311.5 by 232.9 um (``make layout`` at commit a337462), larger than both plans. The schematic's wire loads were removed when the core was drawn, and every row simulates the extraction.
   * - DR-10
     - With AVDD up and DVDD down the level shifters settle by mismatch and may bias the followers, and with DVDD first READY can rise before AVDD is valid.
     - minor
     - Every level shifter is skewed to power up low, and the port table says that PD stays high until both supplies are valid.
     - The supply-ramp bench of both orders at every crossing, outside CI, in the document Crossings and supply ramps. BIAS_EN stays low with DVDD at 0 V, and READY comes on the 65th clock with DVDD first. The level shifters' current from AVDD with DVDD at 0 V is listed in ``signoff/pending``.
   * - SR-1
     - Each wakeup macro has a constant input, so the first sample after READY passes even if the boost circuit was not recharged and the switch stays off in the first valid track phase.
     - serious
     - The wakeup bench switches each macro's input to the opposite level 0.2 us into the last hold before READY and keeps it there.
     - The wakeup bench at every corner.
   * - RV-1
     - The noise bench read a gate coupling k of 0.083 to 0.103 against the 0.05 of the noise budget, so the noise row met by only 0.7 dB at the fast corner, before the extracted gate wiring added to it.
     - serious
     - The follower is 50/0.7 um in ten fingers instead of 100/1 um, which keeps its gm/ID near 20 and its headroom, with a quarter of the gate area. ``gate_coupling`` is a row of the project's own configuration, at most 0.05 at every corner.
     - ``gate_coupling`` and ``noise`` of the noise bench on the extracted core at every corner (0.028 at tt in ``signoff sim signoff/louvik.toml noise --corner tt`` at commit 3b36e28).
   * - RV-2
     - Devices of the boosted domain saw up to 0.66 V over AVDD at clock edges at 3.6 V, and the bottom plate went 0.4 V below VSS.
     - serious
     - The pass-gate kick moved to a hold-only phase (KICK), every pull-down of a boosted node ends on the bottom plate, the gate is pre-charged from AVDD before the top plate connects, and BLOCK is pulled down from the start of track. The stress bench holds every device to AVDD. The remaining excess is listed in ``signoff/pending`` after three recorded attempts (see Design failures).
     - ``overstress``, ``junction`` and ``undershoot`` of the stress bench at every corner.
   * - RV-3
     - Each input net was kicked by 0.19 to 0.29 V for under 0.1 ns at the sampling edge.
     - minor
     - The stress bench prints the charge kicked into the 1 kOhm source at the sampling edge as ``kick_fc``. It is bounded and not mended, because the kick capacitor, the bottom-plate pull-down and the switch's own channel charge set it, and a cure would need a slower edge or a compensating device. The datasheet gives the bound.
     - ``kick_fc`` of the stress bench at every corner: -18.2 fC at tt, -28.5 fC at slow and 20.4 fC at fast on the extracted core in the CI run of commit d8bd960.
   * - RV-4
     - SFDR read 82.0 dB at tt and 77.5 dB at slow on the extracted core, and probes of the sine bench showed that the sampling instant was not the cause. At the sampling edge XMB1 grounded the bottom plate while XMIN still tied it to the input and XMS was still on, so the input dipped behind its 1 kOhm source by 14, 47 and 96 mV at 0.43, 0.90 and 1.37 V (tt). Cs kept +3.3, +0.8 and -2.7 mV of that dip at tt and +3.2, 0.0 and -4.6 mV at slow, which alone gives HD3 of -81 dBc at tt and -77 dBc at slow. The aperture spread is worth only -117 dBc.
     - serious
     - XMIN is gated by TRKY, which falls first at hold entry, so the bottom plate is off the input before KICK and TRKB move. XMB1 grounds the bottom plate on TRKB and pulls the gate down at a rate that does not depend on the input. The top-plate recharge (XMCT, which opens XMCH) is moved to a later phase, TRKBL, which rises one starved inverter after TRKB and falls at once at track entry. The design failure "Sampling instant that follows the input" now gives the true cause.
     - The sine bench at every corner on the extracted core in CI, with a row of the project's own configuration that requires at least 90 dB SFDR. The sine bench at the six crossings (``make crossings``) and in five mismatch samples at tt and at slow (``make mismatch-sine``), both recorded in the document Crossings and supply ramps. ``edge_charge_inp_fc`` and ``edge_charge_inn_fc`` of the stress bench, the charge drawn from each input between the clock edge and the switch's turn-off, printed beside ``kick_fc``.
   * - RV-5
     - In the supply-ramp bench with mismatch at tt one macro never raised READY, in each of five samples. The two macros' sequencers ran as two copies in one d_cosim instance, and when their input edges landed 15 to 35 ps apart (the kit buffers' mismatch) the d_cosim of ngspice 45 dropped every later output change of the copy whose edge came first. The wakeup bench used the same two-copy image.
     - serious
     - Every deck contains one macro and one single-copy sequencer. The ramp and wakeup benches run two decks side by side, each in its own folder with one ngspice thread. The two-copy image is removed.
     - The ramp bench with five mismatch samples at tt and at the crossings (``make crossings``), and the wakeup bench at every corner in CI.
   * - RV-6
     - The settling bench gave no value at fast_cold and fast_large_passives, because ngspice reported a time reversal in the Icarus shim of d_cosim at 1.00 us. The row could not be judged at those two crossings.
     - minor
     - Mended by the CLK and PD timing of MR-1.
     - ``make crossings``, which must give a value from every bench at every crossing.
   * - RV-7
     - In the CI run the sine, settling and stress benches reached their operating point only through the transient fallback of ngspice, which signoff notes as "a node may float or be unsettled", although every supply starts at 0 V.
     - minor
     - The input sources started at 0.9 or 1.4 V into an unpowered macro. The inputs now ramp from 0 V with the supplies in the sine, settling, stress, wakeup and power-down decks.
     - The sign-off notes of those benches in the CI run.
   * - RV-8
     - With AVDD up and DVDD at 0 V the macro drew up to 1.47 uA at the fast corner (185 to 405 nA at the other ff crossings), seven times the power-down limit. A chip may power its logic down while the analog supply stays up.
     - minor
     - The current came from the floating latch of each level shifter, which held its output inverter in its crowbar region. An AVDD-side detector of DVDD (``circuits/dvdd_detector.sp``) resets each latch through a minimum NMOS on its SET node, so CLKH, ENH and TFH (the clock, bias enable and track force on the AVDD side) are low whenever DVDD is absent. The detector contains a self-starting reference of about 10 nA from AVDD, an hv NMOS gated by DVDD against a copy of that current, a keeper and two inverters that give LOST.
     - The logic-supply-off bench (``dvdd_off``) at every corner, with a row that holds the AVDD current with DVDD never up to at most 200 nA.
   * - RV-9
     - Only louvik_core was drawn. The clock driver, the level shifters, the sequencer's switched supply and the top cell had no layout and the macro no LEF, so it could not be placed, and its wiring was in no figure. The core was 311.5 by 232.9 um, twice the plan's area.
     - minor
     - The clock driver, the level shifter and the logic-supply detector are drawn as cells of their own (``layout/leaves.py``), the sequencer's supply cell with its always-on row of kit cells (``layout/sequencer_supply.py``), and the top cell places them with the core and the routed sequencer and wires them (``layout/louvik.py``). Magic writes the LEF abstract from the GDS. The whole-circuit rows simulate the extracted core, clock driver, level shifters and detector.
     - ``signoff run signoff/louvik_macro.toml`` (DRC, LVS, extraction, the lef check and the power-down row at fast), the layout fault ``shifter_on_wrong_input`` caught by LVS, and each leaf's own rows in ``signoff/louvik_core.toml``.
   * - RV-10
     - The settling residue (0.153 mV at tt and 0.174 mV at fast against 0.25 mV) alternated in sign with the previous level. With each step moved from 0.2 us into hold to 50 ns before track the bench still read 0.15326 mV at tt, so the residue was a memory of the previous sample, about 0.3 LSB of the SAR, and not hold feedthrough.
     - minor
     - A probe showed that the boost voltage held the memory. At track entry XMCH still tied the top plate to AVDD for about 2 ns after the gate was boosted, while Cs gave its previous sample back into the source. XMCP is now 1/0.4 um, and XMCT, XMCC and XMCF are 1.5 um wide so that they still flip it at hold entry. CHG then reaches the top plate before the gate is boosted.
     - The settling bench at every corner in CI and at the crossings. The probe is recorded in Design failures, under "Settling residue from the top plate at track entry".
   * - RV-11
     - Wrong versions of five measurements, applied to a copy, passed all 187 tests: SNDR from the largest spur alone, the NMOS junction sign and worst-of picks of the stress figures, ``ready_clocks`` from one macro only, the model's settling residue without its slew phase, and the model's clocked and DC results with signs inverted or gm off by 2. The FOM command printed nan and exited 0 for a NaN SNDR.
     - serious
     - A test for each with a known answer, with unequal values in both orders where a worst is picked. The FOM command calls ``post.check_finite``, and a test feeds it a NaN.
     - pytest in CI.
   * - RV-12
     - On a fresh clone ``make sine``, the README's main job, failed on every row with "there is no file build/gds/louvik_core.gds", because the target built the sequencer but not the layout that the rows simulate. Neither README command installed requirements.txt.
     - serious
     - ``make sine`` and ``make test`` install requirements.txt and build the sequencer, the gate netlist and the layout. ``.ci/run`` runs ``make sine`` on its clean checkout before ``make test``.
     - ``.ci/run`` on a clean clone.
   * - RV-13
     - The LEF gave no pin a DIRECTION or USE, so a place-and-route tool would take the supplies for signals.
     - minor
     - The LEF script sets each pin's direction and use from the Ports table.
     - The views' test in pytest.
   * - MR-1
     - A single sequencer copy in each deck did not end the d_cosim faults. The one-copy settling deck stopped with a time reversal in the Icarus shim at 1.002 and 1.003 us at fast_cold and fast_large_passives, where PD and CLK, buffered by identical kit cells on the bench's ramping supply, crossed the bridge threshold at the same instant. The sine deck had the same stimulus, and in the ramp deck PD passed half of DVDD just as CLK fell.
     - serious
     - Every bench holds CLK low until the supplies are up and starts it at 10 us, and PD edges are placed mid-period. Each post fails a run in which PD and CLK cross the bridge threshold within 1 ns of each other (``post.check_input_gap``).
     - The benches of RV-5 and RV-6, and the unit tests of ``post.check_input_gap`` with a passing and a failing record in pytest.
   * - MR-2
     - Grounding the bottom plate later is not enough on its own. XMCT, on TRKB, opened XMCH at the sampling edge, which tied the top plate (Vin plus AVDD) to AVDD and pulled the bottom plate down through the 0.45 pF boost capacitor. XMIN supplied that charge from the input until the gate fell past Vin plus Vth. At slow with a 1.4 V input XMCH carries about 130 uA against 420 uA in XMB1, so about a third of the dip would remain, with HD3 near -87 dBc.
     - serious
     - XMCT is on TRKBL. Because XMIN is off before the edge, nothing that the boost capacitor draws reaches the input.
     - The sine bench at every corner and crossing, and ``edge_charge_inp_fc`` and ``edge_charge_inn_fc`` of the stress bench.
   * - MR-3
     - When DVDD fell during operation, PD, CLK and both inputs of each level shifter fell to 0 V together. PD then read as released and each latch kept its last state, because the power-up skew acts only at power-up. At fast and 85 C with READY high, BIAS_EN stays at AVDD and the followers and mirror draw about 6 uA, thirty times the limit. A deck that ramps AVDD with DVDD never up cannot show this.
     - serious
     - The DVDD detector of RV-8, which holds CLKH, ENH and TFH low whenever DVDD is absent, also after DVDD falls with READY high.
     - The logic-supply-off bench (``dvdd_off``) at every corner, with a row that holds the AVDD current after DVDD falls with READY high to at most 200 nA, and a row that requires READY on the 65th or 66th clock after the release that follows.
   * - MR-4
     - The macro's LVS schematic could not match the routed sequencer. The transistor view's sequencer was the Yosys netlist with the clock gate on DVDD, while the routed block adds clock-tree and port buffers, and a flow on VDDL alone would put the clock gate on VDDL. A schematic that follows the layout instead would leave the power-down row and the PD-edge sweep judging an undrawn netlist.
     - serious
     - The flow hardens only the registers (``wake_sequencer_core``) on VDDL. The clock gate and the other always-on gates sit in a row of kit cells on DVDD in the supply cell, with the header, its park device and its decoupling. The registers' SPICE view is typed from the flow's final netlist by ``louvik/gates.py``, and the power-down decks and the PD-edge sweep run it.
     - LVS of the macro in ``signoff run signoff/louvik_macro.toml`` against ``circuits/louvik_macro.sp``, the macro's power-down row on its extraction, and the wakeup bench's power-down deck.
   * - MR-5
     - With INN at VSS the sensor range is unipolar, 0 to +1.2 V differential, so a symmetric SAR with a 1.2 V reference loses a bit and one with a 1 V reference clips, and at fast the outputs' common mode moves from 0.46 to 1.06 V against the 1.5 V of the port table.
     - minor
     - INN is held at 0.6 V, the sensor's mid-scale reference, for a bipolar range of +/-0.6 V, and the port table gives both ranges' output levels.
     - The rows ``sensor_sfdr`` and ``sensor_settling`` at every corner, and the sensor range's HD2 over 30 mismatch samples printed by ``sensor_transfer``.
   * - LR-1
     - Once the core has its layout key, a circuit fault that patches only the schematic leaves the extraction unchanged, so the faults check fails on a sound design.
     - serious
     - Both circuit faults patch the layout script as well as the schematic, and their builds remake the layout.
     - The ``follower_well_on_avdd`` fault of ``signoff/louvik.toml``, caught by ``hd2_mismatch`` on the extracted core, and the ``small_sampling_capacitor`` fault, caught by the noise row (144.7 uVrms at the fast corner and 85 C in ``signoff sim signoff/louvik.toml noise --corner fast --at temp=85`` on a copy of commit d55e3ee with the patch applied and the layout remade). The model bench on the patched copy moves its kT/C term from 69.3 to 121.1 uVrms as the Cs that it reads from the extraction falls from 1.80 to 0.63 pF (``signoff sim signoff/louvik.toml model --corner tt`` on the same copy with the model decks of commit 6aca661, against the same command at commit 6aca661), and a unit test applies the patch to the schematic and checks that the model's kT/C term grows by the square root of three.
   * - LR-2
     - The model would take the follower's gm from an operating point, but the extracted netlist renumbers its devices, so such a probe voids the model bench.
     - serious
     - The model takes gm from node voltages only, as the output's move under a 20 nA step of the load current in a DC sweep, and the follower's current from the supply and reference currents.
     - The model bench on the extracted core at tt (gm of 52.1 uS in ``signoff sim signoff/louvik.toml model --corner tt`` at commit 6aca661).
   * - LR-3
     - Holding every pair of terminals to AVDD would flag the gate-discharge cascode's drain, which sits at Vin plus AVDD over a bulk at VSS, so a correct switch would fail, and skipping bulk pairs would weaken the rule.
     - serious
     - Gate to source, gate to drain, drain to source, and gate to bulk with the channel off are held to AVDD. Junction and n-well reverse bias is a separate figure, at most twice the lowest AVDD. The bench runs with a 1.4 V input.
     - ``overstress`` and ``junction`` of the stress bench at every corner, and the unit tests of the stress figures.
   * - LR-4
     - PD may rise in track, while the top plate and the gate are boosted, and no bench asserted PD during operation.
     - minor
     - The stress bench ends with PD rising once in track (62 us) and once in hold (107 us).
     - ``undershoot`` and ``overstress`` of the stress bench over those two events.
   * - LR-5
     - In a 7 by 6 grid the centre column maps onto itself and 7 units cannot centre on an even number of rows, so the two sides' wiring and centroids differ.
     - minor
     - A 7 by 7 grid inside a ring of dummy units, its centre column on the axis holding 7 dummies, each unit's mirror image holding the same capacitor of the other side, and each capacitor's centroid exactly at the array's centre. The core is 311.5 by 232.9 um (``make layout`` at commit a337462), larger than the plan's 170 by 210 um, because each block is one row of devices under its own channel of tracks. Redrawn with the bias mirror in two rows and the switch capacitors over their channel, it was 174.1 by 243.7 um (``make layout`` at commit d5b698b), and 177.6 by 243.7 um once XMPF was lengthened (commit dbdaf44).
     - The layout script's centroid check, which stops the build on any offset, and the layout picture in the README.

