# Combiner block run that never ended

## What we saw
The first model bench ran every block's .sp at tt, and the combiner's run, with all ten of its single-ended ports, was still running after ten minutes of CPU when we stopped it. The same deck with three frequency points hung as well, while its .op ended at once.

## Cause
The .sp analysis of ngspice 45 did not end with ten ports on this deck. Nine ports ran, and the CPU time rose steeply with the port count (0.6 s for 6 ports and 14 s for 8 ports over 51 points). We did not look further into ngspice for the reason.

## Fix
The combiner's block run is made in groups of three port pairs, with the pairs left out of a group closed in the ports' own 25 ohm. Each S-parameter of a group is then that of the whole 5-port, so model/network.py assembles the whole from six groups and requires the entries that two groups share to agree within 1e-6. The model bench takes about 6 s of CPU a corner, and its gain matches the first run made with groups of four pairs to the last digit printed.
