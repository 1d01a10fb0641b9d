# Splitter gain collapse at ss_hot

## What we saw
The sparams bench gave 3.7 dB of gain at ss_hot (schematic) against 16.9 dB at tt.

## Cause
The splitter cascode gates were held at 0.9 of the filtered supply by a divider. At ss_hot and 1.71 V the filter drop and the cascodes' own gate-source voltage (0.95 V at 50 uA/um when hot) left 0.17 V across the input pair, which went into triode and lost most of its gm.

## Fix
The cascode gates now sit on the filtered supply itself, which leaves about 0.3 V more across the input pair. The divider went away. The gain at ss_hot rose to 15.6 dB.
