# Stress attempt 5: the switch channel's order and the static lines' drivers

Change (commit 3265ef8): two empty tracks keep PASS off the bottom plate, an empty track parts each pair of phases that switch within the same nanoseconds, and PARK and FRC have 1 um pull-downs. CHG's pull-up XMCP is 1/0.4 um with XMCT, XMCC and XMCF at 1.5 um (the settling mend).

Run: `signoff sim signoff/louvik.toml stress --corner C`, extracted core.

| Step | Overstress | Undershoot | Worst |
|---|---|---|---|
| PASS off the bottom plate, faster CHG, fast | 481 mV | -243 mV | TRKE lifted 0.4 V over AVDD by TRKY beside it |
| FRC and PARK between the phases, fast | 301 mV | -301 mV | PARK pushed below VSS |
| Empty tracks, 1 um PARK and FRC pull-downs, fast | 323 mV | -323 mV | NC1 at track entry |
| The same, slow | 350 mV | -350 mV | NC1 at track entry |

A stronger TRKE driver, tried with the empty tracks, made KICK fall as TRKB fell (418 mV at fast) and was dropped.
