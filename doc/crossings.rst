Crossings and supply ramps
==========================

The three sign-off corners pair each process corner with the supply, temperature and passives that usually go with it: slow devices at 3.0 V and -40 C with the worst-case resistors and capacitors, and fast devices at 3.6 V and 85 C with the best-case ones. The specification's ranges (AVDD 3.0 to 3.6 V, DVDD 1.08 to 1.32 V, -40 to 85 C) and the kit's passive corners also allow the other combinations, and a block can fail at one of them while it passes at all three corners. The crossings run the shortest bench of each block once at each of these combinations. The supply-ramp bench powers the macro up with AVDD first and with DVDD first, which is the case of DR-10 in the design review, and a short mismatch run of the sine bench checks the whole circuit at the typical corner. None of this is part of CI.

Crossing corners
----------------

.. list-table::
   :header-rows: 1
   :widths: 26 10 10 12 14 10 30

   * - Corner
     - Devices
     - AVDD
     - Temperature
     - Resistors and capacitors
     - DVDD
     - Crossing
   * - ``slow``
     - ss
     - 3.0 V
     - -40 C
     - wcs
     - 1.08 V
     - slow and cold at low supply (the sign-off slow corner)
   * - ``fast_3v0``
     - ff
     - 3.0 V
     - 85 C
     - bcs
     - 1.08 V
     - fast and hot at low supply
   * - ``slow_3v6``
     - ss
     - 3.6 V
     - -40 C
     - wcs
     - 1.08 V
     - slow and cold at high supply
   * - ``fast_cold``
     - ff
     - 3.6 V
     - -40 C
     - bcs
     - 1.08 V
     - fast and cold at high supply
   * - ``slow_small_passives``
     - ss
     - 3.0 V
     - -40 C
     - bcs
     - 1.08 V
     - slow devices against small passives
   * - ``fast_large_passives``
     - ff
     - 3.6 V
     - 85 C
     - wcs
     - 1.08 V
     - fast devices against large passives

DVDD is at the low end of its range at every crossing, because the level shifters' pull-downs are weakest there. The corners are kept in ``benches/crossings.toml``, which includes the sign-off configuration for its cells, benches and rows. The file lies outside ``signoff/`` so that CI, which runs every configuration there, never runs it, and the corners of the locked limits are left as they are.

Five benches serve as the shortest bench of each block:

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Bench
     - Blocks it exercises
     - Notes
   * - transfer
     - switches, followers, bias mirror, level shifters and clock driver in forced track
     - DC sweep, run once without mismatch
   * - noise
     - the same, and the clocked copy for the gate coupling k
     - The noise row runs at 85 C at every corner, as the row says, so a cold crossing runs the bench twice (k at the corner's temperature, noise at 85 C)
   * - settling
     - the whole circuit with the sequencer, from power-down through wake-up
     - alternating and steady ±1 V steps
   * - stress
     - the switch chain and the core over wake-up, clocking and PD rising in track and in hold
     - overstress, junction and undershoot rows
   * - sine
     - the whole circuit with the sequencer, clocked at 100 kHz
     - SFDR at 15/32 fs, the dynamic figure that the sampling edge sets

Every bench runs on the extracted core (``build/gds/louvik_core.gds``) with the clock driver, level shifters and kit buffers as schematics, as the sign-off run did before the leaves were drawn.

Running them
------------

Build the sequencer and the layout first, then run the crossings and the mismatch run of the sine bench:

.. code-block:: sh

   make rtl layout
   make crossings
   make mismatch-sine

``make crossings`` makes 39 runs of ``signoff sim`` (five benches at six crossings and nine supply-ramp runs), two at a time with one core each unless ``CROSSING_JOBS`` says otherwise, and takes more than an hour on this machine, most of it in the supply ramps. Each run has its own folder under ``build/crossings/runs/`` and its own log under ``build/crossings/logs/``. The target prints every log at the end and fails if any run failed or missed a row, after all runs have finished. ``make mismatch-sine`` runs the sine bench at ``tt`` and at ``slow`` with five mismatch samples each, one core a corner.

To repeat one run, call ``signoff sim`` with the same arguments, for example:

.. code-block:: sh

   signoff sim benches/crossings.toml settling --corner fast_cold --samples 0 -j 1

Results
-------

The crossings ran with ``make crossings`` at commit ebf9d2b, whose circuit has the reordered sampling edge (XMIN on TRKY, XMB1 on TRKB, the top-plate recharge on TRKBL) and the logic-supply detector, with the sine bench added to the benches of each crossing. The noise bench at ``slow``, ``fast_cold`` and ``slow_small_passives`` found no operating point in that run and ran into its time-out (Design failures, noise bench without an operating point at -40 C), and at ``fast_large_passives`` it ran with a solver setting that was tried and dropped. Those four were run again with the noise bench of commit f2ba000 (``signoff sim benches/crossings.toml noise --corner C --samples 0 -j 1``), and their figures stand in the table. Every bench then gave a value at every crossing, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 18 10 11 11 8 10 16 16

   * - Crossing
     - SFDR
     - HD3 (DC, no mismatch)
     - Noise at 85 C
     - k
     - Settling error
     - Overstress, undershoot
     - Junction, kick
   * - ``slow``
     - 109.3 dB
     - -113.3 dBc
     - 89.2 uVrms
     - 0.024
     - 0.010 mV
     - 363 mV, -291 mV
     - 4.45 V, -7.0 fC
   * - ``fast_3v0``
     - 105.0 dB
     - -107.5 dBc
     - 97.8 uVrms
     - 0.032
     - 0.015 mV
     - 290 mV, -260 mV
     - 4.33 V, -8.3 fC
   * - ``slow_3v6``
     - 108.8 dB
     - -115.8 dBc
     - 88.7 uVrms
     - 0.024
     - 0.013 mV
     - 379 mV, -307 mV
     - 5.05 V, -9.0 fC
   * - ``fast_cold``
     - 109.4 dB
     - -114.5 dBc
     - 97.4 uVrms
     - 0.030
     - 0.021 mV
     - 325 mV, -305 mV
     - 4.93 V, -9.2 fC
   * - ``slow_small_passives``
     - 113.3 dB
     - -113.3 dBc
     - 98.2 uVrms
     - 0.029
     - 0.014 mV
     - 341 mV, -294 mV
     - 4.37 V, -7.1 fC
   * - ``fast_large_passives``
     - 104.4 dB
     - -108.1 dBc
     - 88.4 uVrms
     - 0.027
     - 0.014 mV
     - 329 mV, -302 mV
     - 5.02 V, -10.4 fC

SFDR is 104.4 dB or more at every crossing, against the 74 dB limit and the project's own 90 dB row, and HD3 sets it everywhere. The charge drawn from each input between the clock edge and the switch's turn-off is 4.1 to 9.6 fC. Settling uses at most 8 % of its limit. The stress bench misses the overstress row at every crossing (290 to 379 mV over AVDD, worst at ``slow_3v6``), and the undershoot row at ``slow_3v6``, ``fast_cold`` and ``fast_large_passives`` (-302 to -307 mV), in the same charge-gate latch as at the sign-off corners.

The supply ramps of the same run:

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 18 20

   * - Corner
     - AVDD current, AVDD first and DVDD at 0 V
     - Power-down current, both supplies up
     - ENH at AVDD while DVDD rises, AVDD first
     - READY, AVDD first and DVDD first
   * - ``tt``
     - 23.6 nA
     - 34.0 nA
     - none
     - 65, 65
   * - ``slow``
     - 26.7 nA
     - 38.9 nA
     - none
     - 65, 65
   * - ``fast``
     - 22.2 nA
     - 31.5 nA
     - 2.37 us
     - 65, 65
   * - ``fast_3v0``
     - 17.3 nA
     - 24.4 nA
     - none
     - 65, 65
   * - ``slow_3v6``
     - 33.9 nA
     - 50.1 nA
     - none
     - 65, 65
   * - ``fast_cold``
     - 41.8 nA
     - 63.0 nA
     - none
     - 65, 65
   * - ``slow_small_passives``
     - 26.6 nA
     - 38.9 nA
     - none
     - 65, 65
   * - ``fast_large_passives``
     - 22.3 nA
     - 31.6 nA
     - none
     - 65, 65

With DVDD at 0 V the AVDD current is now 17 to 42 nA at every corner, against up to 1.47 uA before the logic-supply detector (commit 4d66a24), and most of it is the detector's own reference. The power-down current of the ramp deck rises by the same amount, to 24 to 63 nA. READY comes on the 65th clock after the release in both supply orders at every corner. At ``fast`` ENH still goes to AVDD for 2.4 us while DVDD rises after AVDD, from the co-simulated sequencer's unknown state through the BIAS_EN buffer, as in the earlier run, and at the other hot crossings it no longer does.

The earlier run
~~~~~~~~~~~~~~~

The crossings ran before with ``make crossings`` on a clean clone of commit 4d66a24, whose circuit is the one that the CI run of commit d8bd960 signed, with the transfer bench's 1 TOhm shunt added. The table gives the figure of each bench at each crossing, on the extracted core. Every bench ran to its end, except the settling bench at two crossings.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 10 12 14 16

   * - Crossing
     - HD3 (DC, no mismatch)
     - Noise at 85 C
     - k
     - Settling error
     - Overstress, undershoot
     - Junction, kick
   * - ``slow``
     - -113.3 dBc
     - 89.2 uVrms
     - 0.024
     - 0.134 mV
     - 359 mV, -351 mV
     - 4.37 V, -28.5 fC
   * - ``fast_3v0``
     - -107.5 dBc
     - 97.8 uVrms
     - 0.032
     - 0.210 mV
     - 323 mV, -323 mV
     - 4.19 V, -23.9 fC
   * - ``slow_3v6``
     - -115.8 dBc
     - 88.8 uVrms
     - 0.024
     - 0.124 mV
     - 414 mV, -390 mV
     - 4.97 V, 18.7 fC
   * - ``fast_cold``
     - -114.6 dBc
     - 97.4 uVrms
     - 0.030
     - no value
     - 385 mV, -358 mV
     - 4.85 V, 16.9 fC
   * - ``slow_small_passives``
     - -113.3 dBc
     - 98.2 uVrms
     - 0.029
     - 0.176 mV
     - 350 mV, -350 mV
     - 4.29 V, -27.4 fC
   * - ``fast_large_passives``
     - -108.1 dBc
     - 88.4 uVrms
     - 0.027
     - no value
     - 413 mV, -362 mV
     - 4.91 V, 21.6 fC

The noise bench now finds its operating point at every crossing and measures the gate coupling at -40 C, which the shunt and solver settings of commits 462259e and a337462 made possible. HD2 without mismatch lies at -168 to -190 dBc at every crossing, so the offsets of the two sides at the ss crossings of commit 37d09cf do not come back. The settling bench gave no value at ``fast_cold`` and ``fast_large_passives`` for the reason found before, a time reversal in the Icarus shim of the co-simulated sequencer at 1.00 us, and the other four use up to 84 % of the limit (``fast_3v0``). The stress rows miss at every crossing, by as much as at the sign-off corners and by most at ``slow_3v6``.

In the supply ramps of the same run, READY rose on the 65th clock in both orders at all eight corners, and the AVDD current in power-down was 1.0 to 1.6 nA. With AVDD up and DVDD at 0 V the macro drew 1.9 to 9.5 nA at tt and the ss corners, and 185 nA (``fast_3v0``), 265 nA (``fast_cold``), 405 nA (``fast_large_passives``) and 1.47 uA (``fast``) at the ff corners, as at commit 37d09cf. At ``fast``, ``fast_3v0`` and ``fast_large_passives`` the BIAS_EN level shifter passed the co-simulated sequencer's unknown state to AVDD for 0.7 to 5.1 us during the DVDD ramp. The ramp with five mismatch samples at tt finished every sample, and in each of them one macro's READY never rose (macro B in sample 1, macro A in samples 2 to 5), so the ramp_mismatch row was not measured. Without mismatch both macros rose at every corner. The cause was not found in this run.

The paragraphs below keep the record of commit 37d09cf.

Every figure below comes from ``make crossings`` at commit 37d09cf, the switch with the clock phases KICK, TRKE and TRKY and the bottom-plate pull-downs. Commit 462259e, which followed, added two minimum NMOS on FRC that hold two inner nodes of each switch (NG1 and NK1) in forced track, and a solver shunt in the noise bench, and commit a337462 gave the noise bench the stress bench's truncation and pivoting settings. The crossings have not been run again on either, so the noise bench's failures below may not hold there. A verdict is against the limit of the row, as printed by ``signoff sim``.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 15 12 15 10

   * - Corner
     - HD2 (dBc)
     - HD3 (dBc)
     - Noise at 85 C (uVrms, at most 120)
     - k (at most 0.05)
     - Settling (mV, at most 0.25)
     - Verdict
   * - ``slow``
     - -120.4
     - -109.4
     - 89.2
     - **no value**
     - 0.144
     - **k not measured**
   * - ``fast_3v0``
     - -180.4
     - -107.5
     - 97.9
     - 0.032
     - 0.213
     - met
   * - ``slow_3v6``
     - -104.2
     - -108.3
     - 88.8
     - **no value**
     - 0.125
     - **k not measured**
   * - ``fast_cold``
     - -176.8
     - -114.5
     - 97.4
     - **no value**
     - **no value**
     - **k and settling not measured**
   * - ``slow_small_passives``
     - -120.4
     - -109.4
     - 98.3
     - **no value**
     - 0.178
     - **k not measured**
   * - ``fast_large_passives``
     - -179.7
     - -108.1
     - 88.4
     - 0.027
     - **no value**
     - **settling not measured**

Without mismatch the two sides should match exactly, and at the four ff crossings HD2 lies at the numerical floor (-177 to -180 dBc) with an offset under 2 nV. At the ss crossings they do not. HD2 reads -120.4 dBc at ``slow`` and ``slow_small_passives``, with an offset of 0.41 µV, and -104.2 dBc at ``slow_3v6``, above HD3, with an offset of -1.34 µV. The cause has not been looked into. Note that the transfer bench runs in forced track, where the devices of commit 462259e act. None of this bears on the HD2 row, which takes the worst of 30 mismatch samples at the typical corner and is not run here. The DC transfer does not depend on the capacitors, so ``slow`` and ``slow_small_passives`` give the same transfer figures.

Every row that was measured meets, except the stress rows below. These runs failed or gave no value:

- The gate coupling k was not measured at any of the four crossings at -40 C. At ``slow``, ``slow_3v6`` and ``slow_small_passives`` the noise bench found no operating point at the corner's temperature ("Transient op failed, timestep too small", then "The operating point could not be simulated successfully"), so none of its copies ran. Note that ``slow`` is the sign-off slow corner, so the same failure stands in the sign-off run (Design failures, inner nodes held by leakage in forced track). At ``fast_cold`` the operating point solved, but the clocked copy stopped at 10.0094 µs with "Timestep too small" at ``nref_c``, the node of the bench's own reference mirror. In every case the row fails as a check that could not run. The noise row, run at 85 C, meets at all six crossings.
- The settling bench gave no value at ``fast_cold`` and ``fast_large_passives``. In both runs ngspice printed "time reversal ... in Icarus Shim VPI!" for the co-simulated sequencer at 1.003 µs (``fast_cold``) and 1.002 µs (``fast_large_passives``), during the supply ramp, and ``signoff sim`` takes a run with an error as one without a value. The transient itself ran to its end at 867 µs, but the settling error was not read from it. The other four crossings read 0.125 to 0.213 mV.
- The stress bench misses the overstress and undershoot rows at every crossing, as described below.

The stress bench is judged by its own rows in the sign-off configuration, whose limits head the columns below. The kick has no row.

.. list-table::
   :header-rows: 1
   :widths: 22 16 14 16 12 20

   * - Corner
     - Overstress (mV, at most 0)
     - Junction (V, at most 6.0)
     - Lowest node (mV, at least -300)
     - Kick (fC)
     - Verdict
   * - ``slow``
     - **516**
     - 4.37
     - **-374**
     - -27.7
     - **overstress and undershoot missed**
   * - ``fast_3v0``
     - **460**
     - 4.19
     - **-342**
     - -23.2
     - **overstress and undershoot missed**
   * - ``slow_3v6``
     - **577**
     - 4.98
     - **-415**
     - 17.5
     - **overstress and undershoot missed**
   * - ``fast_cold``
     - **505**
     - 4.86
     - **-378**
     - 15.7
     - **overstress and undershoot missed**
   * - ``slow_small_passives``
     - **502**
     - 4.29
     - **-372**
     - -26.6
     - **overstress and undershoot missed**
   * - ``fast_large_passives``
     - **522**
     - 4.92
     - **-382**
     - 20.1
     - **overstress and undershoot missed**

Every crossing ran to its end, and the figures fall in the same places at each. The worst overstress is on ``xswp.xmtg`` 4 to 5 ns after forced track begins at 80 µs. The worst junction is on ``xswp.xmgc`` 12 to 21 ns after the sampling edge at 55 µs. The lowest node is ``xswp.chg`` or ``xswp.nc1`` within 4 ns of a track entry at 40 or 60 µs. The largest kick into a 1 kOhm source comes at the sampling edge of 55 µs (35 µs at ``fast_cold``) and lies between 15.7 and 27.7 fC in size. ``slow_3v6`` (ss, 3.6 V, -40 C) is the worst crossing for both missed rows.

Supply ramps
------------

The ramp bench (``python3 -m louvik.ramp``) runs ``benches/ramp.sp`` twice side by side, each deck in its own folder with one macro and one ngspice thread. Macro A takes AVDD first. Its AVDD ramps from 0 V over 50 µs, and its DVDD stays at 0 V until 100 µs and then ramps over 50 µs. Macro B takes the supplies in the opposite order. PD and CLK come through kit buffers on the macro's DVDD, as the chip's logic would drive them, so PD is only as high as DVDD while DVDD ramps. PD is held until 173 µs, 23 µs after both supplies are valid, as the port table of the architecture requires. The clock starts at 160 µs, after both supplies are up, so that no clock edge meets PD while it ramps. The reference is on for the whole run and the input is at +1 V differential. The run ends at 845 µs, after READY.

A supply counts as valid from 99 % of its final level and as down below 5 %. Every figure carries the prefix ``avdd_first_`` (macro A) or ``dvdd_first_`` (macro B).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``enh_peak_dvdd_down_v``
     - Highest level-shifted BIAS_EN (ENH, at AVDD level) while DVDD is down, macro A only
   * - ``dvdd_down_na``
     - Mean AVDD current from AVDD valid until DVDD leaves 0 V, macro A only
   * - ``clkh_dvdd_down_v``, ``tfh_dvdd_down_v``
     - Mean level of the CLK and TRACK_FORCE level shifters' outputs over the same window
   * - ``enh_peak_v``, ``enh_high_us``
     - Highest ENH from the start to the PD release, and the time it spends above half of AVDD
   * - ``parked_na``
     - Mean AVDD current over the last 10 µs before the release, both supplies up and PD high
   * - ``ready_peak_dvdd_ramp_v``
     - Highest READY while DVDD ramps
   * - ``ready_peak_avdd_down_v``
     - Highest READY with DVDD valid and AVDD not yet valid, macro B only
   * - ``ready_after_valid_us``, ``ready_clocks``
     - When READY rises after both supplies are valid, and the rising clock edges from the release to READY

Note that the sequencer runs as RTL through d_cosim. Its outputs stay unknown until its input bridge reads PD high at half of the final DVDD, and the output bridge drives an unknown as 0.5 V into the macro's DVDD buffers. The figures over the DVDD ramp (``enh_peak_v``, ``enh_high_us``, ``ready_peak_dvdd_ramp_v``) therefore show the RTL's unknown state. A sequencer of kit cells, held in reset by PD, may clear its outputs at a lower DVDD, which this bench cannot show. The figures with DVDD at 0 V and with AVDD ramping under a valid DVDD do not depend on this.

Every figure below comes from ``make crossings`` at commit 37d09cf, without mismatch. Every ramp run ended with figures. In both orders and at every corner, READY rose on the 65th rising clock edge after the release, 670.5 µs after both supplies were valid, and the AVDD current with both supplies up and PD high was 1.0 to 1.6 nA.

.. list-table:: AVDD first (macro A)
   :header-rows: 1
   :widths: 22 13 14 13 12 13 13

   * - Corner
     - ENH, DVDD at 0 V (V)
     - AVDD current, DVDD at 0 V (nA)
     - ENH peak before release (V)
     - ENH high (µs)
     - READY peak, DVDD ramping (V)
     - Parked (nA)
   * - ``tt``
     - 0.181
     - 9.4
     - 0.181
     - 0
     - 0.745
     - 1.16
   * - ``slow``
     - 0.284
     - 2.0
     - 0.284
     - 0
     - 0.754
     - 1.05
   * - ``fast``
     - 0.083
     - **1470**
     - **3.600**
     - **5.1**
     - 0.715
     - 1.55
   * - ``fast_3v0``
     - 0.080
     - 185
     - **3.000**
     - **1.1**
     - 0.621
     - 1.12
   * - ``slow_3v6``
     - 0.287
     - 2.4
     - 0.287
     - 0
     - 0.754
     - 1.26
   * - ``fast_cold``
     - 0.204
     - **265**
     - 0.204
     - 0
     - 0.690
     - 1.31
   * - ``slow_small_passives``
     - 0.286
     - 1.9
     - 0.286
     - 0
     - 0.754
     - 1.05
   * - ``fast_large_passives``
     - 0.082
     - **405**
     - **3.600**
     - **0.7**
     - 0.621
     - 1.55

.. list-table:: DVDD first (macro B)
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Corner
     - ENH peak before release (V)
     - READY peak, AVDD down (µV)
     - READY peak, DVDD ramping (V)
     - Parked (nA)
   * - ``tt``
     - 0.187
     - 0.09
     - 0.746
     - 1.19
   * - ``slow``
     - 0.288
     - 0.03
     - 0.758
     - 1.07
   * - ``fast``
     - 0.089
     - 4.6
     - 0.714
     - 1.59
   * - ``fast_3v0``
     - 0.085
     - 4.8
     - 0.621
     - 1.16
   * - ``slow_3v6``
     - 0.291
     - 0.03
     - 0.758
     - 1.27
   * - ``fast_cold``
     - 0.210
     - 0.06
     - 0.693
     - 1.33
   * - ``slow_small_passives``
     - 0.291
     - 0.03
     - 0.758
     - 1.07
   * - ``fast_large_passives``
     - 0.086
     - 4.8
     - 0.621
     - 1.59

With DVDD first, the ramp of AVDD under a valid DVDD and a high PD works as DR-10 intends. ENH stays low, its highest level coming while AVDD is still under 0.6 V, and READY stays within 5 µV of VSS until the release.

With AVDD first and DVDD at 0 V, ENH stays low at every corner, so the followers and the bias mirror stay parked. ENH peaks at 0.08 to 0.29 V early in the AVDD ramp, while AVDD is under 0.6 V, and the CLK and TRACK_FORCE level shifters settle low too (under 1 µV). The macro still draws more from AVDD in this state than in power-down, however. IN and INB of each level shifter are then both at 0 V and neither pull-down conducts, which is where the latches drew current at commit fe0494c.

The AVDD current with DVDD at 0 V is 1.9 to 2.4 nA at the ss corners and 9.4 nA at ``tt``, but 185 nA at ``fast_3v0``, 265 nA at ``fast_cold``, 405 nA at ``fast_large_passives`` and 1.47 µA at ``fast``, against 1.0 to 1.6 nA once PD holds the macro in power-down with both supplies up. The specification sets no limit for this state, but the worst of these is seven times the power-down limit of 200 nA. Which node carries the current at commit 37d09cf was not read.

Once DVDD rises, ENH goes to AVDD for 0.7 to 5.1 µs at ``fast``, ``fast_3v0`` and ``fast_large_passives`` (85 C), while DVDD passes 0.52 to 0.66 V, and the followers draw their bias current meanwhile. It falls when the RTL is reset at half of the final DVDD. The unknown state of the RTL drives the BIAS_EN buffer, so the duration is the bench's, but the run shows that at fast and hot the level shifter passes a DVDD-domain high of about 0.5 V up to AVDD. Whether a sequencer of kit cells keeps BIAS_EN low over that part of the DVDD ramp is not shown.

READY follows DVDD up to 0.62 to 0.76 V during the DVDD ramp in both orders for the same reason, because the RTL's unknown READY passes through its DVDD buffer until the RTL sees PD. This is the bench's model of the logic and not a measurement of the macro.

Mismatch
~~~~~~~~

The ramp also runs at ``tt`` with five fixed-seed mismatch samples, in the same ``make crossings``, and ``signoff sim`` prints the highest ENH with AVDD first and DVDD at 0 V as the ``ramp_mismatch`` row. The latches of the level shifters settle with no input while DVDD is down, so mismatch may flip them.

At commit 37d09cf samples 1 to 3 finished, and the run was stopped during sample 4 to leave the cores to the five-seed sine run, so the row is not printed here, and samples 4 and 5 have no figures. In each of the three, one macro's READY never rose after the release (macro B in sample 1, macro A in samples 2 and 3). The post script stopped with "ready_b has no rising crossing" in sample 1 and "ready_a has no rising crossing" in sample 2, and had not yet run on sample 3, whose READY was read from its waves. The ENH of that macro stayed at 0 V after the release, while the other macro raised ENH to AVDD and READY at 820 µs, as without mismatch. This is the pattern that commit fe0494c showed, where a rerun of one such sample with a build of the RTL that prints its own inputs and state found the sequencer raising its outputs while the bridge outputs stayed at 0 V. There the outputs of the co-simulated sequencer were lost between Icarus and ngspice, which pointed to the co-simulation rather than the macro. Until it is understood, a READY that never rises in a d_cosim bench with two sequencers can come from the co-simulation rather than the circuit.

The figures with DVDD at 0 V do not depend on the sequencer. Read from the waves of samples 1 to 3 with the window of ``dvdd_down_na``, ENH with DVDD at 0 V peaks at 0.17 to 0.19 V and the AVDD current is 9.3 to 11.9 nA, so mismatch did not flip the BIAS_EN level shifter in any of them.

With one macro and one single-copy sequencer a deck (``signoff sim benches/crossings.toml ramp --corner tt -j 1`` at commit 19454be), all five samples finished, and READY rose on the 65th clock after the release in both supply orders in every sample. ENH with AVDD first and DVDD at 0 V peaks at 0.172 to 0.198 V (the ``ramp_mismatch`` row), and the AVDD current in that state is 7.9 to 10.9 nA.

With the reordered sampling edge and the logic-supply detector (``signoff sim benches/crossings.toml ramp --corner tt --samples 5 -j 5`` at commit ebf9d2b, run beside ``make crossings``), all five samples finished again, and READY rose on the 65th clock after the release in both supply orders in every sample. ENH with AVDD first and DVDD at 0 V peaks at 0.139 to 0.166 V, and the AVDD current in that state is 17.3 to 32.3 nA, most of it the detector's reference.

Mismatch sine
-------------

``make mismatch-sine`` runs the sine bench at ``tt`` and at ``slow``, each once without mismatch and then with the kit's mismatch models at seeds 1 to 5, against the SFDR limit of 74 dB, the project's 90 dB row and the sample error limit of 2 mV. It ran at commit 522ac46, whose circuit is that of commit ebf9d2b. Every sample meets the function, SFDR and power rows.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt, no mismatch
     - tt, seeds 1 to 5
     - slow, no mismatch
     - slow, seeds 1 to 5
   * - SFDR
     - 107.13 dB
     - 106.95 to 107.57 dB
     - 109.28 dB
     - 108.74 to 109.45 dB
   * - HD2
     - -111.8 dBc
     - -114.6 to -113.2 dBc
     - -112.5 dBc
     - -116.6 to -111.8 dBc
   * - HD3
     - -107.1 dBc
     - -107.6 to -107.0 dBc
     - -109.3 dBc
     - -109.5 to -108.7 dBc
   * - Sample error
     - 0.0094 mV
     - 0.0062 to 0.0071 mV
     - 0.0058 mV
     - 0.0050 to 0.0091 mV
   * - Sampling instant after the falling edge
     - 17.3 ns
     - 17.2 to 17.4 ns
     - 18.0 ns
     - 17.9 to 18.1 ns
   * - Supply power
     - 21.8 uW
     - 21.7 to 22.0 uW
     - 19.4 uW
     - 19.3 to 19.6 uW

HD3 still sets SFDR in every sample, and mismatch moves it by under 0.7 dB. The earlier run at commit 708b95b, with the first drawn sampling edge, read 82.08 to 82.25 dB at tt.

Open items
----------

The run of commit ebf9d2b leaves these items for the design:

- The stress bench misses the overstress row at every crossing (290 to 379 mV over AVDD, worst at ``slow_3v6``) and the undershoot row at three (-302 to -307 mV), as at the sign-off corners, where both rows stand in ``signoff/pending`` as out of reach with their records.
- At ``fast`` ENH goes to AVDD for 2.4 us while DVDD rises after AVDD, which the co-simulated sequencer's unknown state causes. A ramp bench with the sequencer as kit cells would show what the logic does there.

The items of the run of commit 4d66a24 are mended: settling gives a value at every crossing, the AVDD current with DVDD at 0 V is at most 42 nA, and READY rises in both supply orders at every corner.
