# Stress attempt 7: KICK's fall behind TRKY at track entry

Change (commit a4a3395): the TRKE input of KICK's NOR is a weak device (0.3/1.2 um), so KICK falls after TRKY has risen at normal track entry, while forced-track entry keeps its fast KICK.

Run: `signoff sim signoff/louvik.toml stress --corner C` at commit a4a3395, extracted core, and `make crossings` at commit ebf9d2b.

| Corner | Overstress | Undershoot | Worst |
|---|---|---|---|
| tt | 342 mV | -284 mV | XMKP of the charge-gate latch, NC1 |
| slow | 363 mV | -291 mV | XMKP, NC1 |
| fast | 307 mV | -302 mV | XMKP, NC1 |
| crossings | 290 to 379 mV | -260 to -307 mV | the same latch |

Analysis: every case left is a node of the charge-gate latch (CHG, NC1, BLOCK) that TRKBL releases at track entry, pushed by the channel charge of XMCT, which must be 1.5 um to flip the stronger XMCP of the settling mend, and by the phases that move within the same nanosecond. Holding the latch would need a phase that releases it only after every other phase has settled, while the top plate must still float before the gate is boosted, which the settling row needs.
