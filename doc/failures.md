# Design failures

Each entry is a failure met while designing, with its cause and its fix. Figures name the bench and corner that showed them.

## Behavioural loop never corrected its phase

The first behavioural loop (`dev/behavioural_loop.sp`) held its 1.4 ns starting error for the whole run. The XSPICE flip-flops reset on a high level, and the reset path was a NAND, so both flip-flops were held in reset except during the overlap. The reset path is now an AND with the overlap delay. The loop then settled to -6 ps with the reshaper and -23 ps bypassed (ngspice, behavioural blocks, no corner).

## Pulse width spread in the edge combiner

The first pulse generator delayed its NAND input through a long-channel pull-down (0.42/0.8 um). It gave 109 ps at ff against the 150 ps minimum, with a 1.84 ratio from ss to ff, because the long-channel device follows temperature strongly. The delay is now a `res_high_po` RC (about 1.55 ratio) with a 3 um PMOS on the delayed NAND input (comb bench, tt ss ff).

## Tap path skew in the AND tree

NAND and NOR input positions with slow edges gave +14, -13 and +8 ps at the three tree levels, 35 ps in all. Skewed sizing brought it to 6 ps, and split stacks with swapped inputs in levels 1 and 2 to 2.3 ps (comb bench, tt).

## Toggle rise-fall skew

The TSPC toggle output rises two stages after its clock and falls one stage after it, 30 ps apart. A weak 0.75/0.75 um falling stack, a 4 um pull-up and a wider first PMOS in the output buffer bring it to 2.8 ps at tt and 5.4 ps at ff (comb bench).

## Select retime failure at ss and -40 C

At the ss crossing (-40 C) the retimed select stopped at 0.9 V, so a select took effect one cycle late and the comb bench counted 10 glitches. The retime pulse was soft on a slow `rclk` edge and drove a weak latch PMOS. A longer resistor in the retime pulse and wider NAND, inverter and latch devices fix it (comb bench, ss at -40 C).
