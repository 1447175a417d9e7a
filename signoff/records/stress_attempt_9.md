# Stress attempt 9: the level shifter's latch capacitors

Change (commit 61aea80): after attempt 8, the track-force level shifter's SETB still went 0.34 V below VSS at fast when SET fell, through 4.5 fF of the drawn cell. A hand run of that deck with XCUP doubled held SETB above -0.22 V, and SET, pushed by SETB's fall in the same way, became the lowest node at -0.29 V. Both latch capacitors are now 96 fF (8.06 um cmim) and lie over the device row.

Run: `signoff sim signoff/louvik.toml stress --corner C -j 1` at commit 61aea80, extracted core, clock driver, level shifters and detector.

| Corner | Overstress | Undershoot | Worst |
|---|---|---|---|
| tt | 255 mV | -255 mV | XMD1P of the clock driver, HOLDD at track entry |
| slow | 253 mV | -253 mV | XMD1P, HOLDD |
| fast | 252 mV | -252 mV | XMD1P, HOLDD |

Analysis: undershoot is now met at every corner. The overstress left is HOLDD's dip below VSS at track entry, when TRKB and TRKBL fall beside it in the drawn clock driver, which puts XMD1P's drain to source about 0.25 V over AVDD. Attempt 8 widened XMD1P and doubled XMDC, which took HOLDD from -0.57 to -0.27 V in hand runs, and each further step costs TRKBL's delay or the driver's area for a few tens of millivolts, while the row's limit is 0 mV. Holding HOLDD to VSS would need its tracks away from TRKB and TRKBL in the driver's channel, which the single-row driver does not allow without redrawing it.
