* PACKAGE
lvdd supply vdd_package 1n
rvdd vdd_package vdd 0.2
lvss vss 0 0.2n

* IREF PIN
riref iref 0 1meg
ciref iref 0 0.5p

* DEVICE UNDER TEST
xdut inp inn outp outn iref vdd vss horizon_quad
.include "../spice/horizon_quad.spice"
