# libedge-comb

A delay-locked loop holds eight stages at one period of a 160 MHz reference, and an edge combiner makes 640 MHz from its taps.

## Use

This paragraph is not part of the description.
