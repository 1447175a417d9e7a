# Stress attempt 6: the reordered sampling edge and TRKY on TRKB

Change: XMIN on TRKY and XMB1 on TRKB (commit 95db1ef), then TRKY's NOR on TRKB in place of TRKBL.

Run: `signoff sim signoff/louvik.toml stress --corner C`, extracted core.

| Corner | Overstress | Undershoot | Worst |
|---|---|---|---|
| tt | 342 mV | -342 mV | XMCC, NC1 at track entry |
| slow | 345 mV | -345 mV | XMCC, NC1 at track entry |
| fast | 325 mV | -325 mV | XMCC, NC1 at track entry |

KICK's fall came beside TRKY's rise and pushed the gate and the charge gate, just released by TRKBL, below VSS. A weaker taper stage that delayed every fall of KICK made PASS fall to -0.38 V at forced-track entry and was dropped.
