# CPU time of the benches

We read these times from the logs of one `signoff run signoff/horizon_quad.toml` on this machine (8 cores), schematic netlists. ngspice runs on one thread in every bench.

| Bench | What one corner runs | CPU at one corner | Planned |
|---|---|---|---|
| sparams | .op and two .sp sweeps | about 2 s, mostly loading the kit (the .sp analysis itself takes 0.04 s) | under 1 min |
| drive | .ac, then two or three runs of 120 cycles | 0.2 s for the .ac and 3.3 s a run, about 10 s in all | under 3 min |
| startup | one transient of 250 ns at 5 ps | 13 s of analysis | under 4 min |
| model | not built yet | | under 5 min |

The drive bench prints its own CPU time for each ngspice run in its log. The decks print ngspice's `rusage time` at the end of their control block.

The whole run (4 sparams, 14 drive, 4 startup) took between 45 and 75 s of wall time. That leaves the CI aim of 30 minutes far away, so the drive search runs the full 120 cycles at every step rather than short probes (see the failure note on the drive search).
