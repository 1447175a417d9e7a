Design failures
===============

Each failure met while designing Louvik is kept here with its cause and its fix, so that you do not meet it again.

Clock driver TRKB polarity
   The first clock driver built TRKB from TRK through two inverters, so TRKB equalled TRK and the operating point failed with NaN on every node. TRKB is now taken from the NAND3 output through two inverters.

Falling gate dragging the boost capacitor
   At the sampling edge the gate pull-down drained the floating boost capacitor through the top-plate-to-gate PMOS before its own pull-up could turn it off. The bottom plate went to -0.5 V, the input was kicked by up to 0.3 V and the pedestal slope reached 0.55 to 0.72 mV/V in a single-side transient of the switch chain (kit buffers, level shifter, clock driver and switch) at the three corners. A 37 fF capacitor from TRKB to the PMOS gate now turns it off at the edge, the bottom plate stays within 0.18 V of VSS and the slope fell to about 0.26 mV/V in the same transient.

Ratioed pass latch at track start
   A stronger pull-up on the pass gate (1 um) turned the top-plate PMOS off sooner but stopped the boosted gate from rising at the fast corner, because it fights the pass gate's pull-down at the start of track. The pull-up is now weak (0.3/0.8 um) and the pull-downs are 1 um.

Boost capacitor too small
   With 0.3 pF the boosted gate reached only Vin + 0.88 AVDD at the fast corner in the switch-chain transient, because the n-wells on the top plate add about 35 fF, so the capacitor was only 7.5 times its load. It is now 0.45 pF, 13 to 17 times its load in the same transient.

Bias-line noise from short mirror fingers
   With 4/4 um load and diode fingers the common-mode noise on each output was 1.3e-9 V2 at typical in a .noise run of the bias mirror with one follower, because the mirror's flicker noise passes the decoupling capacitor and the load carries it to the output. Fingers of 4/16 um (gm/ID near 5) cut the block's own share to 0.05e-9 V2 or less, and two decoupling units serve as well as four. The benches' reference mirror uses the same 4/16 um devices for the same reason.

Two Icarus sequencers in one deck
   A second d_cosim instance of Icarus in one ngspice process fails, because ngspice loads the Icarus runtime once a process, and a private copy of the runtime for each instance aborted the run. The two-macro wakeup bench then built one image with both sequencers and wired each copy to its macro, which lost outputs (Two sequencer copies in one d_cosim instance, below).

Double-counted clock edges through the input bridge
   With different low and high thresholds on the adc_bridge, each clock edge passed through an unknown state, and the RTL counted 0 to x and x to 1 as two rising edges, so READY rose after 32 periods instead of 65 in the sine bench at the typical corner. The bridge now has one threshold at half of DVDD.

Icarus top module
   iverilog took every cell of the kit's Verilog file as a top module, and d_cosim then saw the wrong port counts. The build names the wrapper with ``-s wake_sequencer_cosim``.

Two operating points in forced track
   Two of 30 mismatch samples of the transfer bench at the fast corner (``signoff sim signoff/louvik.toml transfer --corner fast``) gave a gain of 0.5, because one side's switch stayed off. In forced track the bottom plate was tied to the input only through a device whose gate is the switch gate, so the operating point could settle with the gate at VSS and the bottom plate floating high, where the top-plate PMOS stays off. A small NMOS on FRC now ties the bottom plate to the input in forced track, which leaves one operating point.

Outputs floating in power-down
   In the sine bench at the slow corner the operating point of the whole circuit failed in power-down, with NaN on the outputs. There the follower and its load are both off, so each output had no DC path but leakage at -40 C. A minimum NMOS on PARK now parks each output at VSS.

Gate coupling above the plan
   The noise bench measures a gate coupling k of 0.08 to 0.10 in the sign-off run of commit ad965ed, against the 0.05 of the plan. The follower (100/1 um) puts its gate capacitance to its own n-well, which is the output, and that capacitance stays when the output moves in hold. An AC run of the follower alone, which measures the gate current with the output following, read only 0.01 and hid it. The follower is now 50/0.7 um in ten fingers, a quarter of the gate area at the same gm/ID, and k is 0.028 at tt on the extracted core (``signoff sim signoff/louvik.toml noise --corner tt`` at commit 3b36e28).

Follower headroom at the fast corner
   A DC run of the follower alone at the fast corner leaves 0.87 V across the follower with the gate at 0.4 V, against the 1 V of the headroom budget, because its gate-source voltage falls by 0.27 V from the slow to the fast corner while the window between the two headroom bounds is only 0.15 V. HD3 of that run is still -110 dBc, so the follower is unchanged and the miss stays in ``signoff/pending``.

Noise bench without an operating point
   The first noise bench at the typical corner stopped at its operating point, because its clocked copy started in hold, where the sampled nodes and the boosted nodes have no DC path. The clocked copy now starts in forced track and leaves it at 2 us, before its clock first rises.

Measures on a differential voltage
   ngspice rejected ``meas tran ... find v(a, b) at=...`` as bad syntax, so the gate coupling was never computed. The bench now forms the differential voltages with ``let`` and measures those.

Gate coupling read while the switch was still on
   The first gate coupling reading, 20 ns after the falling clock edge, fell inside the 17 ns aperture of the sine bench, so it mixed the last of the track phase into k. The bench now reads 100 ns after the edge, with a 1 V step 100 ns before it, so the outputs still slew in hold.

Sine record shorter than its window
   With READY on the 65th edge at 670 us, the 32 sampled periods end at 1015 us, but the sine bench stopped at 1007 us and its post refused the record. The transient now runs to 1016 us.

Aperture sign
   The sine post first printed the fitted input lag, which reads -17 ns at typical for a switch that opens 17 ns after the clock edge. aperture_ns now gives the sampling instant after the falling edge, positive when the switch opens late, and the post tests check both signs.

Switch stress at clock edges
   The stress bench (1.4 V input, power-down, wake-up, clocking, PD in track and in hold) on the extracted core at commit 7c26c02 gave 1039 mV of overstress and -1039 mV of undershoot at tt, and 1098 mV and -1098 mV at the fast corner. The worst case was the pass gate of the N switch at forced-track exit, where the falling TRKB pushed it through its 37 fF kick capacitor from the input level to 1 V below VSS. Other cases were the charge gate pulled to VSS while the top plate was still boosted, and BLOCK falling with its floating node at hold entry. Three attempts followed, each run with ``signoff sim signoff/louvik.toml stress --corner C --schematic``.

   1. The kick moved to its own phase, KICK, which rises after TRK falls and before TRKB rises and stays low in forced track. Every pull-down of a boosted node now ends on the bottom plate, a pre-charge phase (TRKY) lifts the gate from AVDD before the top plate connects, and TRKB is low in forced track. Overstress fell to 451 mV at tt and 506 mV at fast, the pass gate stayed above -0.22 V, and the charge gate still dipped to -0.3 V when TRKB fell at track start.
   2. BLOCK is pulled down by an early track phase (TRKE), so the charge gate is driven up as soon as TRKB releases it, a 13 fF capacitor makes BLOCK follow the bottom plate while it floats at hold entry, and the NOR that drives TRK has TRKN at the rail. Overstress fell to 337 mV at tt, and the level shifters' -0.39 V dips set 391 mV at fast.
   3. The level shifters' skew capacitors grew from 24 to 48 fF, which halves the dip that each side couples into the other, and the NAND that makes TRKN has PARKB at the rail. Overstress was 337 mV at tt, 285 mV at fast and 419 mV at slow, and undershoot -268, -289 and -323 mV. A weaker forced-track bottom-plate device was tried and dropped, because the bottom plate then fell to -0.30 V at forced-track entry.

   On the extracted core the first channel order put KICK beside the bottom plate and TRKB beside the gate, and the figures rose to 824 mV and -627 mV at tt. The switch's channel now has an empty track on each side of KICK and between the boosted nets and the control lines, which gave 429 mV and -312 mV (``signoff sim signoff/louvik.toml stress --corner tt`` at commit 3b36e28). The remaining cases are the top plate lifted over AVDD while the gate is still low at forced-track entry, stack nodes of the clock driver at power-down, and the level shifters, so ``overstress`` and ``undershoot`` stay in ``signoff/pending`` with these figures.

Strong pass-gate pull-up again
   Attempt 1 above made the pass-gate pull-up 1/0.4 um so that it follows the top plate down, and 4 of 30 mismatch samples of the transfer bench at tt then found no operating point (``signoff sim signoff/louvik.toml transfer --corner tt --schematic``). This is the ratioed latch above in a new form: the strong pull-up and the top-plate PMOS form a cross-coupled pair that fights the pull-downs. It is weak again (0.3/0.8 um), all 30 samples solve, and the overstress on the extracted core at tt rose to 523 mV, mostly at forced-track entry. With the later changes below, the stress bench on the extracted core at tt gives 524 mV of overstress, -382 mV of undershoot and 4.59 V of junction bias at commit 2f1c0f9.

Stress bench stopped by the solver
   The first stress bench stopped with "timestep too small" at a different clock or mode edge for each corner, and at its operating point for some. Capacitors on the reference nodes and ideal clock sources only moved the failure to another edge, and so did the original switch. The bench now ramps both supplies up from 0 V, so that its operating point has every node at 0 V, takes its figures from 5 us on, and runs with ``trtol=1 pivrel=1e-2 pivtol=1e-11``, with which it finished at all three corners.

Capacitor plates over the wrong tracks
   The layout script places each cap_cmim over the channel and drops its plates straight down onto their nets' tracks. A 3 um plate covers only three tracks, so the first script stopped with "track of BLOCK_P is not under the plate". The switch's channel now starts with BLOCK, the bottom plate and the pass gate, under the two small capacitors.

Sampling instant that follows the input
   With the gate pull-down ending on the bottom plate, the sine bench at tt fell to 78.1 dB SFDR on the extracted core (HD3 -78 dBc, ``signoff sim signoff/louvik.toml sine --corner tt`` at commit f546e44). The pull-down's source sits at the input until the bottom plate is grounded, so the gate falls at a rate that depends on the input, and so does the sampling instant. A stronger device grounding the bottom plate pulls the gate towards VSS at a rate set by AVDD alone, but it also pulls on the input through the bottom-plate switch while that is still on. On the extracted core at tt a 2 um device gave 91.3 dB SFDR and 0.253 mV of settling error, over the 0.25 mV limit, and a 1 um device gives 82.3 dB and 0.158 mV. The 1 um device is kept. At commit 2f1c0f9 (1 um) the slow corner gives 77.9 dB and 0.144 mV and the fast corner 84.4 dB and 0.179 mV (``signoff sim signoff/louvik.toml sine --corner C`` and ``settling --corner C``).

   That reading of the cause was wrong. A probe of the extracted core at commit af5c2e5 (design review, RV-4) showed that XMB1, on TRKB, grounded the bottom plate while XMIN still tied it to the input and XMS was still on, so the input dipped behind its 1 kOhm by 14 to 96 mV in proportion to its level, and Cs kept +3.3 to -2.7 mV of the dip at tt. That term alone gave HD3 of -81 dBc at tt and -77 dBc at slow. The aperture spread was worth only -117 dBc, a 3.125 kHz input kept the same HD3, and a 1 mOhm source raised SFDR to 106 dB. The stronger ground device above gained SFDR because it ended the dip sooner, not because the gate fell at a rate set by AVDD. The sampling edge that replaced it is described under "Bottom plate lifted at the sampling edge".

Settling residue from the top plate at track entry
   The settling bench reads 0.282 mV at tt and 0.391 mV at fast against 0.25 mV (``signoff sim signoff/louvik.toml settling --corner C`` at commit 13567f3), and each alternating sample is off in the direction of the step from the previous one. Copies of those runs with the core's inner nodes saved, run with ``ngspice -b``, placed each candidate mechanism against the last steady sample of the same level:

   .. list-table::
      :header-rows: 1
      :widths: 52 24 24

      * - Node, alternating against steady (tt)
        - P side falls 1 V
        - P side rises 1 V
      * - Output read 1 us after the edge, differential
        - -0.282 mV
        - +0.260 mV
      * - Output 20 ns before the edge, differential
        - under 0.02 uV
        - under 0.02 uV
      * - Sampled nodes 20 ns before the edge, differential
        - under 0.01 uV
        - under 0.01 uV
      * - Bias line at the edge, common to both sides
        - +1.2 uV
        - +8.0 uV
      * - Boost capacitor at the end of hold, both sides
        - under 1 uV
        - under 1 uV
      * - Boost capacitor at the edge, P and N side
        - -58.5 and +52.0 mV
        - +53.0 and -57.5 mV
      * - Input pin INP, peak within 40 ns of track entry (steady: -41 mV at 0.4 V, -143 mV at 1.4 V)
        - +240 mV
        - -393 mV

   The follower and the sampled node have settled long before the edge, so the gate coupling has nothing to carry, and the boost capacitor starts each track at 3.300 V. The boost voltage itself keeps the memory. At track entry the gate is boosted and XMS and XMIN conduct within about 2 ns, but CHG, lifted by the weak XMCP once BLOCK falls, reaches the top plate some 2 ns later, and until then XMCH ties the top plate to AVDD. In those nanoseconds Cs gives its previous sample back through the switch into the 1 kOhm source, which moves the input, and the bottom plate with it through XMIN, towards the old level. The boost voltage is thus taken against a bottom plate that still carries the old sample. At the edge each side's sample then moves with the boost, by about 2.4 mV per volt.

   Variations of the same copies confirm it:

   .. list-table::
      :header-rows: 1
      :widths: 60 20 20

      * - Copy of the deck
        - tt
        - fast
      * - As run
        - 0.282 mV
        - 0.391 mV
      * - Extracted couplings between the sampled nodes and OUTP and OUTN (39 to 49 fF each) removed
        - 0.292 mV
        -
      * - Source of 1 mOhm in place of 1 kOhm
        - 0.010 mV
        -
      * - XMCH replaced by an ideal switch that opens as TRKBL falls
        - 0.056 mV
        - 0.071 mV
      * - XMCP 1/0.4 um in place of 0.3/0.8 um
        - 0.036 mV
        - 0.045 mV

   With XMCH out of the race the boost memory falls from 52 to 58 mV to about 8 mV at tt and from 67 to 74 mV to about 10 mV at fast, and with the stronger XMCP to 3.6 and 4.5 mV. The mend belongs to the sampling edge, in the switch and its phases: the top plate must float before TRKY and KICK raise the gate. XMCP is now 1/0.4 um, and XMCT, XMCC and XMCF are 1.5 um, so that they still flip it at hold entry against the stronger pull-up. The settling bench then read 0.036 mV at tt (``signoff sim signoff/louvik.toml settling --corner tt``, circuit of commit 3265ef8 before its channel order), and 0.016 mV at tt with the sampling edge of commit 95db1ef.

Bottom plate lifted at the sampling edge
   The first reordered edge kept XMIN on the gate and moved XMB1 and XMCT to a later phase, TRKBL. Three attempts followed, each read with ``signoff sim signoff/louvik.toml sine --corner C`` on the extracted core:

   1. TRKBL rose 0.76 ns after TRKB (commit abb46dd). SFDR was 78.1 dB at tt and 65.2 dB at slow, because TRKBL came before the switch was off. A starved inverter then put TRKBL some 14 ns after TRKB (commit fbe9769), which gave 89.3 dB at tt and 81.1 dB at slow.
   2. The gate pull-down was doubled (XMGT 2 um, XMGC 4 um, commit 13567f3), which gave 89.1 dB at tt, 84.5 dB at slow and 80.7 dB at fast.
   3. PASS was moved two tracks away from the bottom plate, where it had coupled 9.2 fF (1.8 fF after), and the top plate was released sooner at track entry (commit 3265ef8). This gave 84.7 dB at slow and 86.4 dB at fast.

   Copies of the fast run of attempt 2 with the switch's nodes saved, run with ``ngspice -b``, showed the cause. With XMIN off the gate, nothing held the bottom plate once TRKB rose. The gate's charge, which XMGT pours into the bottom plate, and the lift of PASS at the kick raised the bottom plate by 0.5 to 0.9 V within a nanosecond. XMIN then fed that charge into the input while the switch was still on (the input rose 100 to 118 mV behind its 1 kOhm). The gate fell only to the lifted bottom plate, so the switch turned off over some 20 ns, until TRKBL grounded the plate. A 1 mOhm source raised SFDR at fast from 80.7 to 99.0 dB. A 1 pF capacitor from each bottom plate to VSS, added to the copy, held the plate (it rose 0.1 V) and gave 95.2 dB at fast, but 80.2 dB at slow and 88.7 dB at tt. At slow the switch then turned off about 0.7 ns later at 1.4 V than at 0.4 V (gate 1.13 V against 0.09 V over the sampled node, 21.5 ns after the clock edge), because XMGT's overdrive is AVDD less the input less its threshold, and the sampling instant followed the input.

   The mend takes the bottom plate off the input before the edge instead. XMIN is gated by TRKY, which falls first at hold entry, and XMB1 grounds the bottom plate on TRKB, so the gate falls at a rate set by AVDD and what the bottom plate draws no longer reaches the input. The same change in a copy of the extracted netlist read 107.8 dB at slow and 104.6 dB at fast, and the redrawn core (commit 95db1ef) reads 107.7 dB at tt, 109.5 dB at slow and 105.0 dB at fast. The stress bench's charge drawn from each input before the switch turns off fell from about -39 fC to 7 to 10 fC at fast.

Switch stress after the reordered edge
   The new TRKBL phase raised the stress bench at fast to 570 mV over AVDD and 570 mV below VSS (commit 13567f3), because the long device of its starved inverter, switched by TRKB, pushed HOLDD below VSS through its own gate capacitance when TRKB fell. The issue reopened the two rows after the first three attempts (above), and four more followed, each read with ``signoff sim signoff/louvik.toml stress --corner C`` on the extracted core:

   4. A short switching device with the long starving device below it took HOLDD out of the worst case (444 mV and -418 mV at fast). What remained was the charge gate and the bottom plate at track entry. A TRKBL that fell only after TRKB, tried next, made KICK fall before TRKY rose and pushed the gate to -0.31 V, so it was dropped.
   5. The channel order of the switch block was changed (commit 3265ef8 and the redraw after it). With TRKE beside TRKY, TRKY's rise lifted TRKE 0.4 V over AVDD at track entry (481 mV at fast), and with PARK beside the phases, PARK fell to -0.30 V. Empty tracks now part every pair of phases that switch together, and PARK and FRC have 1 um pull-downs. A stronger TRKE driver, tried with them, made KICK fall as TRKB fell and was dropped. This gave 323 mV at fast and 350 mV at slow, both at the charge gate's stack node NC1 at track entry.
   6. The reordered sampling edge (commit 95db1ef), with TRKY then moved onto TRKB, left 325 mV at fast, 345 mV at slow and 342 mV at tt, with the undershoot equal to the overstress, because KICK's fall came beside TRKY's rise and pushed the gate and the charge gate, which TRKBL had just released, below VSS. A weaker taper stage that delayed every fall of KICK made PASS fall to -0.38 V at forced-track entry, where FRC holds PASS before KICK falls, and was dropped.
   7. A weak TRKE input to KICK's NOR delays KICK's fall at normal track entry only (commit a4a3395, which also holds TRKY on TRKB). KICK now falls after TRKY has risen, and the figures are 342 mV and -284 mV at tt, 363 mV and -291 mV at slow, and 307 mV and -302 mV at fast, the overstress at BLOCK's pull-up XMKP, whose gate CHG dips while its source is the top plate, and the undershoot at NC1.

   Every case that remains is a node of the charge-gate latch (CHG, NC1, BLOCK) that TRKBL releases at track entry, pushed by the channel charge of XMCT, now 1.5 um so that it can flip the stronger XMCP of the settling mend, and by the phases that move within the same nanosecond. Holding them would need a phase that releases the latch only after every other phase has settled, while the top plate must still float before the gate is boosted, which the settling row needs. The rows stay open with these figures.

Solver stopped by the detector's start-up
   Once the logic-supply detector was in, the sine and wakeup benches stopped at the fast corner with "timestep too small" at 0.748 us, 0.75 us into the 2 us supply ramp, naming the bench's reference node (``signoff sim signoff/louvik.toml sine --corner fast`` at commit a4a3395 and ``wakeup --corner fast`` at commit f318121). The settling, noise and stress benches ran at the same corner. A 3 us AVDD ramp moved the failure out of the sine bench (commit f318121), and so did 48 fF from the detector reference's NG node to VSS (commit 4451f0e). That capacitor was wrong. In the CI run of commit af7cad3 the reference no longer started at tt and slow, so the macro drew 2.6 and 6.0 uA after DVDD fell with READY high (the AVDD current with DVDD never up read 1.7 nA, without the reference's own 20 nA), and the model bench's clocked deck stopped at 280 us with "timestep too small". The capacitor is gone. With the bench buffers powered from the start, so that PD reaches the sequencer high from time zero (commit ebf9d2b), the sine bench at fast runs through the ramp without it (105.0 dB, ``signoff sim signoff/louvik.toml sine --corner fast`` at commit 972526e), the wakeup bench at fast runs too, and the sine bench's ramp is back at 2 us.

Noise bench without an operating point at -40 C
   With the bottom plate grounded on TRKB, the noise bench found no operating point at ``slow``, ``fast_cold`` and ``slow_small_passives`` (``make crossings`` at commit ebf9d2b): gmin and source stepping failed and the transient fallback ran into the time-out. Forced track holds the same DC state whichever phase drives XMB1, and a copy with XMB1 on TRKBL solved, so the failure lay in the solver's path. In copies of the slow run, the default sparse solver without the bench's ``pivrel=1e-2 pivtol=1e-11`` solved, and so did KLU, which ngspice refuses for .noise, and a 10 GOhm shunt, which moved k from 0.024 to 0.016. The noise bench now runs without the tight pivoting (commit f2ba000), and reads 89.2 uVrms and k of 0.024 at slow.

PD crossing the bridge during the supply ramp
   The sine bench at ``slow`` stopped with "time reversal (1.0064 us) in Icarus Shim VPI" in ``make crossings`` at commit f318121, and so did ``signoff sim signoff/louvik.toml sine --corner slow --at rsource=2k`` at commit a4a3395, although no two sequencer inputs changed together. PD is high from time zero and came through a kit buffer on the bench's supply, which ramped with DVDD, so PD crossed the bridge threshold (half of DVDD) at 1.006 us, in the middle of the ramp, and d_cosim could not follow the solver's step back past that event. The bench buffers of the sine, settling and wakeup benches are now on a supply that is up from time zero (commit ebf9d2b), so PD reaches the sequencer high from the start. The crossings and the 2 kOhm run at slow then ran through.

Feedback through KICK
   The first phase generator made KICK from TRK and TRKY, while TRK and TRKB waited for KICK, so two loops closed through it. The wakeup bench on the extracted core then found no operating point at tt. KICK now follows TRKN through four stages with no feedback, which keeps the phase order, because TRK and TRKY fall in one stage at hold entry and KICK falls one stage after TRKY rises at track entry.

Operating point from a DC start
   Even without those loops the wakeup bench on the extracted core stopped at its operating point at tt, while the schematic of the same circuit solved, and which netlists failed changed with small edits. The sine, settling, wakeup and stress benches now ramp their supplies and the reference up from 0 V over the first 2 us, so the operating point has every node at 0 V and the transient carries it from there.

Inner nodes held by leakage in forced track
   The CI run of commit 37d09cf found no operating point for the noise bench at the slow corner, where the gate coupling row runs at -40 C, and the first node to go to NaN was NG1 of each switch. In forced track both devices below NG1 are off and the cascode above it conducts only below its threshold, so NG1 and NK1 were held by leakage alone, which at -40 C is too little for the solver. Two minimum NMOS on FRC now hold both at a threshold under AVDD in forced track. The noise bench still failed there, because stack nodes of the clock driver that sit between two off devices have only leakage too, so it runs with a 1 TOhm shunt on every node, whose noise lies below 1 Hz.

READY read during the supply ramp
   Once the benches ramped their supplies, READY and CLK follow the DVDD ramp through their kit buffers for the first microsecond, and the sine post took that rise for READY. It fitted the wrong record and printed 17.7 dB SFDR and 769 ns of aperture at tt, while the samples themselves were right, and the wakeup post refused its clock as not uniform. The posts now read READY, PD and the clock only from 5 us on.

Inner nets missing on the extracted core
   The first stress post found none of the switches' inner nets once the core was extracted, because the flat extraction names a net x1/n as x1_n, and ngspice drops a save of a net it does not know without a word. The deck now saves both names of each inner net of the core, and the post reads whichever the record holds and fails when it holds neither.

Clock tree skipped behind a port buffer
   The first run of the stock flow on the sequencer built no clock tree. The tree builder reported "Net CLK_GATED already has clock buffer output4" (CTS-0105) and found no clock net, so the kit's latch gate drove the ten flip-flops and the CLK_GATED port buffer with no tree at all. The flow buffers every output port during global placement, and the tree builder takes any buffer on a clock net for a tree that was built before. The flow now removes the buffer on CLK_GATED just before the tree is built (``flow/pre_cts.tcl``), and a tree of three sg13g2_buf_4 then drives the flip-flops, with the port on its root net (``make flow`` at commit 4bfaaac: no route violation, 0.1195 ns of hold slack at the fast corner). Since the clock gate moved to the supply cell's always-on row, the block's clock enters at an input port, which the flow does not buffer, so that step is gone and the tree is rooted at the port.

Model transient stopped at track entry with a small Cs
   The model bench's clocked run, with a largest step of 100 ns, stopped with "Timestep too small" at a rising clock edge in the sine part (270 us) on the copy with the sampling capacitor at a third of its area, and again at 310 us with 50 ns. Shorter runs to 320 us tried the solver settings one at a time: a looser reltol stopped at the forced-track exit, a 1 GOhm shunt and a lower integration order stopped at 270 us, and only a largest step of 20 ns passed. The deck now holds the step to 20 ns, which costs about a minute and a half of the bench's run time.

Transfer bench with no operating point at the slow corner
   ``signoff sim signoff/louvik.toml transfer --corner slow --samples 0`` stopped with no operating point, because the clock driver's stack nodes between two off devices are held by leakage alone at -40 C, as the noise bench found before. CI runs the transfer bench only at tt with mismatch, so the sign-off never met it. The transfer and model DC decks now carry the noise bench's 1 TOhm shunt on every node, and the slow corner then gives HD3 of -113.3 dBc (same command with the decks of commit 3c6366b). At tt the figures did not move.

Follower headroom under the budget at the fast corner
   The plan keeps at least 1 V across each follower at the bottom of the input range. The transfer bench at the fast corner (``signoff sim signoff/louvik.toml transfer --corner fast --samples 0``, extracted core, design and deck of commit 51c4273) puts the lowest output at 0.871 V with an input side at 0.4 V, because the follower's ``|Vgs|`` at 85 C and ff is about 0.47 V. It is not mended. The follower is in weak inversion, where it stays saturated above a few tenths of a volt, and its static HD3 at that corner is -108.1 dBc in the same run, so the shortfall costs no linearity. At the slow corner the load keeps 0.861 V with an input side at 1.4 V (same command at the slow corner with the deck of commit 3c6366b), above the 0.85 V of the budget.

Logic leakage in power-down
   With the synthesised sequencer as kit cells (ten flip-flops, a latch clock gate and 22 gates), held in power-down with the clock running, the logic draws 306 nA from DVDD at the fast corner, and the macro 339 nA against the 200 nA of the specification (``signoff sim signoff/louvik.toml wakeup --corner fast`` at commit 40d51fb). The plan took 2.4 nA a flip-flop from the slow Liberty at 125 C, but at ff and 85 C a hand-run ngspice deck of single cells gives 21 nA for sg13g2_dfrbpq_1 held in reset, 18 nA for sg13g2_lgcp_1 and 1.4 nA for sg13g2_inv_1. Fewer flip-flops cannot reach the limit, because eight would still leak about 170 nA with the clock gate. Mended (commits 2bef7b2 and e7d3eb7): the flip-flops and gates now sit on a switched supply VDDL. A 16/0.45 um hv PMOS header opens it in power-down, and a minimum hv NMOS parks it at VSS. The same hand-run deck gives 39 pA for a 4 um hv header at ff and 85 C, against 14 nA for an lv one. The clock gate, a power-good gate (PDL = PD or not VDDL), the header's control, a gate that passes CLK_GATED only while VDDL is up, and three clamps that hold the other outputs low while PDL is high stay on DVDD. By the single-cell deck they leak about 41 nA together: 17 nA for the clock gate, 4.4 nA for the power-good gate, 6.7 nA for the header's control, 5.3 nA for the clock's gate and 2.8 nA for each clamp. The macro now draws 80.1 nA at the fast corner, 78.3 nA of it from DVDD (same command at commit fa9db18).

Kit-cell wake-up too slow for CI
   A wakeup bench whose two macros had their sequencers as kit cells ran for about half an hour at the fast corner, against about 9 minutes with the RTL in the CI run of commit d8bd960, and a variant with a third, kit-cell macro held in power-down had run 20 minutes when it was stopped. The bench then kept the RTL for the wake-up and added a lone copy of the kit-cell sequencer, held in power-down, whose current was added to each macro's. That took 19 minutes at the fast corner (commit 40d51fb) and 23 minutes at the slow corner in the CI run of commit 1fbaa8d, which set CI's length. Stopping the copy's clock after the two windows, through a behavioural source ahead of a kit buffer, made the run stop with "Timestep too small" at 0.73 us during the supply ramp (commit 321e12d). Since commit 2bef7b2 the wakeup bench is a command bench with two decks: a short power-down deck with one macro whose sequencer is kit cells, and the wake-up deck with the RTL. An early power-down deck with both macros took 8 minutes at slow, ahead of a wake-up deck of 13 minutes (``signoff sim signoff/louvik.toml wakeup --corner slow`` on the tree just before commit 2bef7b2), and in a hand run at fast the second macro, which differs only in the input's sign, drew the same current within 0.1 %, so the deck keeps one. With the solver settings that the next entry describes, the one-macro deck took 3 to 4.5 minutes in hand runs at the three corners, so since commit fa9db18 it runs beside the wake-up deck, in its own folder with its own ngspice thread, from the supply ramp to PD rising again at 42 us and the end of that clock pulse (47 us). The bench then took 13 minutes at fast (``signoff sim signoff/louvik.toml wakeup --corner fast`` at commit fa9db18). The whole CI run of commit 39874bc then took 895 s on a clean clone, and that of commit a47c70c 856 s.

Kit-cell power-down deck stopped by the solver
   The first power-down deck with the switched supply stopped with "Timestep too small" 0.6 ns into a 2 ns bench edge, at the release (33.0006 us) or at a clock edge (45.0006 us), naming a different node each time (the opened IBIAS node, the reference mirror, the bench's clock buffer). With a 20 ns PD edge it stopped 6 ns in, where a kit buffer's input crosses a threshold, and the step shrank to 1e-19 s without converging, as if a device gave no answer at one bias. Hand runs at fast on the circuits of commit 2bef7b2 tried, one at a time: 1 fF on every node (cshunt), trtol=1, both, a largest step of 20 ns, trapezoidal integration, 200 Newton iterations a step, gmin of 1e-10, looser abstol and vntol, reltol of 1e-3, the KLU solver, and ideal sources in place of the bench's kit buffers. Each stopped at one of those edges, and 10 fF on every node with trtol=1 ran to the end. On the circuits of commit e7d3eb7 that too stopped at the release. Of a charge tolerance of 0.1 fC in place of the default 10 fC, a largest step of 10 ns, reltol of 1e-5 and 1 ns bench edges, several passed at fast but only three sets passed at slow and tt as well, all with 10 fF on every node and trtol=1. The deck uses the charge tolerance of 0.1 fC with them, since the default is ten times a logic node's charge. The 10 fF on the clocked nodes adds about 3 nA of clock current at fast (79.7 nA against 76.5 nA with the charge tolerance alone, which passed only at fast), so the figure is pessimistic. The cause in the kit cells or the solver is not found.

Clamp that cut a clock pulse
   The first switched supply (commit 2bef7b2) clamped CLK_GATED low by PDL, the logic's power-down, like the other outputs. That kept the clock gate's latch, which may power up enabled, from passing CLK during the supply ramp, but it also ended a gated clock pulse the moment PD rose inside it, which the sequencer's own testbench counts as a failure ("a shortened pulse") and which the RTL view does not do. Fix (commit e7d3eb7): the header's control is now PD and not CLK_GATED, so VDDL stays up until a pulse that has begun ends with CLK, and CLK_GATED passes only while VDDL is up. The power-down deck raises PD 2 us into a clock pulse and fails the bench if the pulse does not end with CLK, if BIAS_EN or TRACK_FORCE does not fall within 20 ns of PD, or if VDDL is not parked at its end. Without the clamp, the same deck had shown CLK_GATED high from the supply ramp to the first falling CLK edge at 5 us (hand run at fast), as a transistor run of the kit-cell sequencer alone (branch gates) had found.

Two layout builds at once in the faults check
   The first CI run with two circuit faults (commit 4a40a47) stopped the small-capacitor fault in its build, which is no catch. The kit's PCell library writes a preprocessed module to a fixed name under TMPDIR (via_stack_code_pre.py) and removes it after loading, and the two faults' ``make layout`` ran at once, so one build removed the other's file. ``layout/draw.py`` now gives each PCell call a scratch TMPDIR of its own.

Two sequencer copies in one d_cosim instance
   In the supply-ramp bench with five mismatch samples at tt, one macro's READY never rose in every sample (Crossings and supply ramps). Both macros' sequencers ran as two copies in one d_cosim instance, and when their input edges landed 15 to 35 ps apart, which the kit buffers' mismatch gives, ngspice 45's d_cosim dropped every later output change of the copy whose edge came first. A 10 ps delay on d_cosim let both macros rise (design review, RV-5). Every deck now holds one macro and one single-copy sequencer, and the ramp and wakeup benches run one deck for each of their two macros, each in its own folder and ngspice process. The two-copy image is gone. In the ramp bench with five mismatch samples at tt, READY then rose on the 65th clock in both supply orders in every sample (``signoff sim benches/crossings.toml ramp --corner tt -j 1`` at commit 19454be).

Sequencer inputs that change together
   With one copy a deck, the settling bench still gave no value at ``fast_cold`` and ``fast_large_passives``, with a time reversal in the Icarus shim at 1.002 us (design review, MR-1). While the supplies ramp, PD and CLK are both high at their sources, and their identical kit buffers on the ramping bench supply cross the bridge threshold at the same instant. The ramp bench had the same hazard, because PD passed half of DVDD just as CLK fell. Every bench now holds CLK low until the supplies are up (10 us, or 160 us in the ramp bench), and PD falls mid-period or, for macro B of the wakeup bench, 0.1 us ahead of a rising edge. The posts of the decks with the RTL sequencer fail a run in which two of its bridge inputs cross the threshold within 1 ns of each other.

Inputs up at time zero
   The sine, settling and stress benches found their operating point only through ngspice's transient fallback, after gmin and source stepping had failed, because the input sources started at their levels (0.9 V common mode, 1.4 and 0.4 V in the settling and stress benches) into a macro whose supplies were at 0 V. An operating point of the settling deck at tt (the run deck of ``signoff sim signoff/louvik.toml settling --corner tt`` at commit 13567f3, with ``op`` in place of the transient) failed in the same way with PD's source at 0 V and solved at once with both inputs at 0 V. The input common mode and the differential level now ramp up from 0 V with the supplies over the first 2 us, in the wakeup bench's decks too, and the sine, settling, stress and wakeup benches then solve their operating point at once at tt (``signoff sim signoff/louvik.toml BENCH --corner tt -j 1`` with the decks of commit c1c126a). The power-down deck's current in power-down moved from 7.18 to 5.92 nA at tt with it, 1.19 nA of that from AVDD. The supply-ramp bench keeps its inputs and reference up from the start on purpose and still finds its operating point through the fallback.

A vector named i in wrdata
   The first one-macro wakeup deck stopped at its end with "Option 'singlescale' not possible", because ngspice's wrdata does not take a vector named ``i``. The deck names the supply current ``i_supply``.

Level shifters drawing current with DVDD at 0 V
   With AVDD up and DVDD at 0 V the macro drew 1.83 uA from AVDD at the fast corner, 30 us after the AVDD ramp and still falling slowly (a hand-run ngspice deck of the schematic louvik_boundary at commit 13567f3 with every device's drain and junction currents saved). Each level shifter's OUTB inverter carried 0.61 uA and nothing else in the macro more than 0.22 nA. Both pull-downs of each latch are off without DVDD, so SET is held by leakage alone, drifts to mid-supply and holds the OUTB inverter in its crowbar region. The same floating latch keeps its last state when DVDD falls, so ENH stays at AVDD and the followers stay biased. Mended (commit c225d00): an AVDD-side detector of DVDD (``circuits/dvdd_detector.sp``) drives LOST high while DVDD is absent, and a minimum NMOS on LOST in each level shifter holds SET at VSS, which drives CLKH, ENH and TFH low. The same deck then gives 21.3 nA, of which 19 nA is the detector's own reference.

Detector keeper node above AVDD
   The detector's first keeper was two 0.3/10 um PMOS in series. In the stress bench at tt (``signoff sim signoff/louvik.toml stress --corner tt`` at commit 1a0517e) the node between them, which has no DC path once both are off, was lifted to 3.57 V by the rising SENSEB and left XMK1 193 mV over AVDD. The keeper is now one 0.3/20 um device (commit 9774676), with the same release and detect levels in a hand-run deck of the detector alone.

Power straps parallel to the rails
   The sequencer block's first grid of its own put its strap pair on Metal5, and the flow stopped in its power grid step with "Unable to repair all channels" (PDN-0179), because Metal5 runs horizontally in this kit, as the Metal1 rails do, so no strap crossed a rail. The straps are now on TopMetal1, which runs vertically.

Block power pin with the kit's name
   The routed block passed DRC, but its LVS against the typed view failed with "the port VDDL has no label on a drawn shape of the top cell", because the flow names the cells' supply VDD and labels the straps with that name. The block's grid now connects the cells' VDD pins to a net VDDL, and the flow's final report, which looks up the supply by name for its IR-drop step (PSM-0028), is given VDDL's voltage. The block then passed DRC and LVS against the view typed from its routed netlist.

Via centres off the grid in the supply cell
   The supply cell's first drawing failed DRC on V1.a, V2.a and the Metal2 enclosures of both vias at three kit-cell pins, because their via centres were taken from the pin shapes at 2.5 nm steps, and snapping the via's edges to the 5 nm grid left vias of 0.185 and 0.195 um. Every pin via now sits on the 5 nm grid.

Via pads below the minimum area in the top cell
   The first drawing of the whole macro failed DRC on M3.d and M4.d (minimum area 0.144 um2) at eight places, where the top cell's wires rose from the routed block's Metal2 pins and from the supply cell's DVDD and VSS pins to Metal4 and TopMetal2. Each via there had only its own enclosure, 0.2 by 0.29 um, on the metals in between. Every via stack of the top cell now puts a 0.4 by 0.4 um pad on each thin metal above its lowest, and the macro passes DRC and LVS (``signoff run signoff/louvik_macro.toml`` at commit d0f046c).

Sensor decks on the analog level stopped by the solver
   The first sensor sine and settling decks ran ``louvik_analog`` without the sequencer, from the operating point in forced track with the bias on, so that they would skip the 65-clock wake-up. Every one of them stopped with "Timestep too small" (1.25e-19 s) at a clock edge, naming the bench's reference node NREF, or IBIAS when an ideal 1 uA sink stood in for the bench's mirror. Hand runs of the sine deck of commit 814e898 at tt varied one thing at a time, and each only moved the failure: forced track released on the first clock edge after the operating point (2.0145 us), the noise bench's 1 TOhm shunt (62 us, with trtol=1 too), no shunt (252 us, also at slow), 1 pF on NREF (62 us), a largest step of 20 ns (237 us), trapezoidal integration (22.0 us), a charge tolerance of 0.1 fC (62 us), and the model bench's supply ramp with trtol=1 and the stress bench's pivoting (280 us, and 330 us with a 20 ns step). The stress bench's pivoting at the operating point found none. With the shunt, a constant INP, inputs about 0.9 V on both sides and forced track released inside a track phase all left the failure at 62 us. The cause is not found. The sensor benches now run the whole macro from power-down through wake-up, as the main sine and settling benches do, and pass at tt (``signoff sim signoff/louvik.toml sensor_sine --corner tt`` and ``sensor_settling --corner tt`` at commit 672a1a0), at the cost of the 685 us of wake-up in each run.

Phases under the compacted switch capacitors
   When the core was compacted, the boost and pass-lift capacitors of each switch moved from beyond the device row onto the channel, over the tracks of every phase. The extracted core then coupled each phase more strongly to the bottom plate BOT_P than the first drawing did: TRKE from 0.04 to 0.47 fF, TRK from 0.06 to 0.43 fF, TRKBL from 0.07 to 0.43 fF, FRC from 0.99 to 1.52 fF and PARK from 0 to 0.30 fF, about 3 fF in all. These figures come from the coupling capacitors of the extracted netlists of ``signoff run signoff/louvik_core.toml --only pex`` at commit 238859e and on the redrawn core, compared net pair by net pair. A Metal4 sheet on VSS now lies under each capacitor, with a hole for its bottom plate's via (commit d5b698b). Every phase's coupling to BOT_P is then within 0.1 fF of the first drawing, and BOT_P has 31.7 fF to VSS instead of 11.9 fF.

Switch stress after the leaves were drawn
   With the extracted clock driver and level shifters in place of their schematics, the stress bench at tt read 754 mV of overstress and -754 mV of undershoot, against 342 and -284 mV before (``signoff sim signoff/louvik.toml stress --corner tt`` at commit c3f5d27, on the first core). Hand runs of that deck found three causes, each confirmed by a variation of the extracted netlist that removed it:

   - At forced-track entry, KICK now fell 1.25 ns after FRC rose instead of 0.45 ns, because of the wiring of the driver's KICK stages, so XMPF had already pulled PASS down to the input when KICK fell and pushed it to -0.75 V. With the clock driver's schematic in the same deck, PASS stayed above -0.04 V. XMPF is now 0.3/4 um, so PASS is still high when KICK falls, and PASS no longer goes below VSS with the extracted driver.
   - SETB coupled 9.6 fF into SET in the drawn level shifter, where their tracks ran side by side, and its fall at each rising input pushed SET 0.46 V below VSS. With that coupling set to 1 fF, SET stayed above -0.16 V. LOST, which is static while clocked, now runs between the two tracks.
   - HOLDD took 5.5 fF from TRKB and 5.2 fF from TRKBL in the drawn clock driver, and both falls at track entry pushed it 0.57 V below VSS. A wider XMD1P (2 um, then 6 um) gave -0.41 and -0.36 V, and a doubled XMDC on top of it -0.27 V. XMD1P is now 6/0.4 um in three fingers and XMDC 8/4 um in two, which delays TRKBL's rise to 31 to 34 ns after TRKB (stress bench at commit dbdaf44), still long before track.

   The compacted core was first suspected, because the N side's KICK-to-PASS coupling had fallen from 8.97 to 0.99 fF there, but lengthening both tracks to restore 8.8 to 8.9 fF left the stress at 678 mV at tt, and the same deck on the first core read 754 mV, so that change was taken back.

   With the three changes together the hand-run deck read 274 mV and -274 mV at tt, and the stress runs of commit dbdaf44 read 298, 256 and 357 mV of overstress and -268, -253 and -338 mV of undershoot at tt, slow and fast. At fast the track-force level shifter's SETB, floating at VSS while its weak pull-up turns on, still took 4.5 fF from SET and went 0.34 V below VSS when SET fell. A hand run of that deck with XCUP doubled held SETB above -0.22 V, and SET, pushed by SETB in the same way, became the lowest node at -0.29 V. Both latch capacitors are now 96 fF and lie over the level shifter's device row, which also shortens the cell from 71.1 to 49.9 um, and the stress runs of commit 61aea80 read 255, 253 and 252 mV of overstress and -255, -253 and -252 mV of undershoot, which meets the undershoot row at every corner.

Two TopVia2 arrays offset by 35 nm in the top cell
   While commit fbdb602 was drawn, the macro with the last level shifter's AVDD and VSS straps taken down as the core's own failed DRC on TV2.a at two places, because the level shifter's strap lay at 84.765 um while the core's strap lay at 84.8 um, and the two join vias merged into one shape that was no longer 0.9 um square. The top cell then set those straps from the core's strap positions, and the macro passed DRC. Since the level shifter was shortened (commit 61aea80) its straps no longer reach the core's, and each has its own.

Detector delay from the wiring of its sensed node
   The drawn detector raised LOST 3.0 us after DVDD fell at fast, against 1.02 us for its schematic, because about 14 fF of wire on SENSE had to be charged by its 10 nA pull-up. A hand-run copy of the schematic with 0, 14 and 28 fF on SENSE gave 1.02, 2.75 and 4.48 us. The detector's devices were moved to shorten SENSE (commit c3d3f24), and the delay is 1.85 to 3.01 us over the corners (``signoff run signoff/louvik_core.toml`` at commit 6e1468f). Its own row holds it to 4 us, the time before the logic-supply-off bench starts to average the current.

LEF pins without direction or use
   The LEF that Magic wrote from the macro's GDS gave no pin a DIRECTION or a USE, because the LEF script declared neither, and a place-and-route tool would then take AVDD, DVDD and VSS for signal pins. The LEF script now sets each pin's class and use with Magic's ``port`` command. A first try of the loop with no box set printed "Box must be present" for every pin and wrote the LEF unchanged, with exit 0. With ``box 0 0 0 0`` before the loop the same loop wrote DIRECTION and USE on all eleven pins (``make layout`` in the CI run of commit 71c1bc0). A pin name that Magic does not find only prints "No port found", so the views' test in pytest fails the LEF when any pin lacks its metal, direction or use.
