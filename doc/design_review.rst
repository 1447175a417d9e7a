Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who worked only from the requirements and the plan, by hand and without simulation. A second review added one more case later. Every fault they could show is listed below with its fix and the test or run that covers it. Where that test comes with later work, the row says so, and the part stands in ``signoff/pending`` until it is built.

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
     - The wakeup bench at the fast corner. It runs the RTL for now, so ``powerdown_current`` stays pending until the synthesised sequencer runs as transistors. The flow's fill setting comes with the flow.
   * - DR-3
     - Two synchroniser clocks and 64 counted clocks put READY on edge 66 with no margin, and a release inside the first flip-flop's recovery window gives 67.
     - serious
     - READY rises on the 65th rising edge after the release, the 66th at worst.
     - The wakeup bench releases one macro mid-period and one 0.5 ns before a rising edge. The sequencer's own bench, with releases on both sides of an edge, comes with later work.
   * - DR-4
     - Forced track either leaves the boost capacitor's bottom-plate ground device on, which divides the input, or lets the first valid track phase run unboosted, which moves the first sample by 0.55 to 0.7 mV.
     - serious
     - Forced track holds the switch gate statically at AVDD with the bottom-plate device off, and TRACK_FORCE falls one clock before READY, so one normal hold recharges the boost capacitor.
     - The wakeup bench at +1 V and -1 V differential input, and the transfer bench, which runs in forced track.
   * - DR-5
     - A reference that stays on in power-down pulls 1 uA through the parked mirror diode, five times the power-down limit, and a bench whose reference follows PD cannot show it.
     - serious
     - A series hv switch opens IBIAS from the mirror in power-down, and every bench takes its reference from a kit NMOS mirror that stays on for the whole run.
     - The wakeup bench's power-down window.
   * - DR-6
     - At the fast corner the held charge varies as kT(Cs+Cg)/Cs^2 and a floating gate raises the follower noise by 1/(1-k), which the .noise bench hides. With a long follower gate the bench reads 98 uVrms while the held noise is about 130 uVrms.
     - serious
     - Cs of 1.75 pF and CL of 3.5 pF sized at cap_bcs, the follower's gate coupling k kept at 0.05 or less, and the noise bench scales both terms by 1/(1-k)^2 with k measured in a short clocked run.
     - The noise bench at every corner at 85 C, which prints ``gate_coupling``. In the sign-off run of commit ad965ed it reads 0.08 to 0.10, above the 0.05 of the fix, and the noise row still meets its limit with the scaling. The gate coupling stays open in ``signoff/pending``.
   * - DR-7
     - In hold the input keeps moving, and 0.18 fF from an input net to its sampled net uses the whole 0.25 mV settling limit. The schematic cannot show it.
     - serious
     - An off dummy of the switch from the opposite input onto each sampled node, a VSS shield between input and sampled nets, and less than 0.05 fF of coupling per side in the layout.
     - The settling bench, whose steps change 0.2 us into hold. The layout and its extracted run come with later work.
   * - DR-8
     - An HD2 budget of -78 dBc alone caps SFDR at 78 dB, and four HD3 terms in one bin add up to -74.5 to -77.5 dBc.
     - minor
     - Distortion is budgeted as amplitudes at every corner, HD2 under -80 dBc with mismatch and each HD3 mechanism under -90 dBc.
     - The transfer and sine benches at every corner.
   * - DR-9
     - 36 units in a dummy ring fill the whole planned core.
     - minor
     - A core of about 170 by 150 um for 42 units, and wire-load estimates taken from that floorplan.
     - The layout's area, with later work. The schematic's wire loads use this floorplan now.
   * - DR-10
     - With AVDD up and DVDD down the level shifters settle by mismatch and may bias the followers, and with DVDD first READY can rise before AVDD is valid.
     - minor
     - Every level shifter is skewed to power up low, and the port table says that PD stays high until both supplies are valid.
     - A supply-ramp run outside CI, recorded with the crossings in later work.
   * - SR-1
     - Each wakeup macro has a constant input, so the first sample after READY passes even if the boost circuit was not recharged and the switch stays off in the first valid track phase.
     - serious
     - The wakeup bench switches each macro's input to the opposite level 0.2 us into the last hold before READY and keeps it there.
     - The wakeup bench at every corner.
