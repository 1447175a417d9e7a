# Stress attempt 8: the drawn clock driver and level shifters

Change (commits fbdb602 and dbdaf44): the whole-circuit rows now simulate the extracted clock driver, level shifters and detector, which first raised the stress to 754 and -754 mV at tt. Three causes were found in hand runs of that deck, each removed by a variation of the extracted netlist, and mended: XMPF is 0.3/4 um, so PASS is still high when KICK falls at forced-track entry; LOST runs between the level shifter's SET and SETB tracks as a shield; XMD1P is 6/0.4 um and XMDC 8/4 um, so HOLDD holds against the falls of TRKB and TRKBL at track entry (Design failures, switch stress after the leaves were drawn).

Run: `signoff sim signoff/louvik.toml stress --corner C -j 1` at commit dbdaf44, extracted core, clock driver, level shifters and detector.

| Corner | Overstress | Undershoot | Worst |
|---|---|---|---|
| tt | 298 mV | -268 mV | see the run's post.log |
| slow | 256 mV | -253 mV | see the run's post.log |
| fast | 357 mV | -338 mV | XMO1P of the track-force level shifter, SETB pushed below VSS when SET falls |

Analysis: undershoot is met at tt and slow. At fast the track-force level shifter's SETB, which floats at VSS while its weak pull-up turns on, still takes 4.5 fF from SET in the drawn cell (9.6 fF before the shield), and SET's fall pushes it 0.34 V below VSS. The charge-gate latch of attempt 7 is no longer the worst case. Each step of this attempt traded timing margin (TRKBL now rises 31 to 34 ns after TRKB) for stress, and the remaining coupling lies in the level shifter's stubs and capacitor plates rather than its tracks.
