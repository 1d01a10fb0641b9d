# Splitter tails 7 % low

## What we saw
The operating point at tt (schematic, the .op of the sparams bench) gave 2.78 mA and 4.63 mA in the splitter tails against the planned 3 mA and 5 mA.

## Cause
The tail runs at 0.3 V of drain while its reference diode sits at 0.86 V. Channel-length modulation at L = 0.5 um takes about 7 % of the copied current.

## Fix
The tail cells are 3.9 um wide against the reference's 3.6 um. tests/test_operating_point.py now holds each tail to 5 % of its planned current at tt and at ss_cold with 1.71 V.
