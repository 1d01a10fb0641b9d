# Start-up kick corners that ngspice could not step through

## What we saw
After the bias copies were tied (failure note on the bias copy drains), the third CI run with the ramp passed every row, and the planted start-up fault was not caught. Its start-up run at ss_cold stopped with "Timestep too small; time = 1.4005e-07" on the package node vdd_package, at the end of the kick's flat top. signoff counts a run that gives no value as an error, so the startup row did not go from pass to fail, although the other three corners read +15.5 to +18.9 dBm against the row's -50 dBm.

## Cause
The kick was a PWL pulse with 10 ps edges, and ngspice sets a breakpoint at each corner of a PWL source and cuts its step there. With the fault oscillating at about +17 dBm, ngspice could not take a step past the last corner at ss_cold. The change to hq_bias had moved that run enough for it to fall on a corner. The same deck with 20 ps edges ran the fault through at ss_cold (`ngspice -b` on a copy of the fault's run deck), and then a level start-up at tt stopped at its own kick corner, 1.06 ns.

## Fix
The kick is now a raised cosine, 100 ps wide with the same area as before, from behavioural sources, so it sets no breakpoint. With it `signoff sim` of the start-up bench at the four locked corners met every row (residual -141.95 dBm at worst, at ss_cold), the planted fault on a patched copy gave a value at all four corners and missed the row at each (+15.5 to +18.9 dBm), and the level start-up runs at the five ladder corners met their row.
