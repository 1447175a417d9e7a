# Stress attempt 4: HOLDD's starving device

Change: the starving device of TRKBL's slow inverter moved below a short switching device, so TRKB's edges no longer push HOLDD below VSS through the long device's gate capacitance.

Run: `signoff sim signoff/louvik.toml stress --corner fast`, extracted core.

| Circuit | Overstress | Undershoot | Worst device, lowest node |
|---|---|---|---|
| Before, commit 13567f3 | 570 mV | -570 mV | clock driver XMD1P, HOLDD |
| After | 444 mV | -418 mV | XMKT of the N switch, CHG of the P switch, at track entry |

A TRKBL made as a plain inverter of HOLDD, tried next, made KICK fall before TRKY rose (438 mV, the gate at -0.31 V) and was dropped.
