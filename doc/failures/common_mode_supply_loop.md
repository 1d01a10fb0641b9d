# Common-mode output reflected gain through the supply

## What we saw
The first complete circuit had k_cm of -26 at 2.09 GHz at tt in the sparams bench (schematic). The common-mode reflection at the output rose to 1.7 between 1.1 and 3 GHz, while the differential mode was stable.

## Cause
The units are pseudo-differential, so their common-mode current is as large as their differential current, and it flows through vdd and vss. With the package (1 nH on vdd, 0.2 nH on vss) the on-chip supply moves with that current. The interstage coils hang from vdd, so the ripple reaches the unit gates through each Q 1.5 interstage and closes a loop around the units. Runs with ideal supply and ground gave k_cm above 100, and runs with the unit gates held at AC ground gave a passive output, which located the loop.

## Fix
Each splitter and its two output interstages now run from their own supply, filtered from vdd by res_high_po segments (20 ohm for SP2, 34 ohm for SP1) and a MIM reservoir (20 pF and 15 pF). k_cm is now above 1 at every corner (see the README's table). A larger cascode gate capacitor (10 pF) and a damped centre tap on the feed coils were tried first and did not bring k_cm above 1.
