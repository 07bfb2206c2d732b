# Design failures

Each entry is a failure met while designing, with its cause and its fix. Figures name the bench and corner that showed them.

## Behavioural loop never corrected its phase

The first behavioural loop (`dev/behavioural_loop.sp`) held its 1.4 ns starting error for the whole run. The XSPICE flip-flops reset on a high level, and the reset path was a NAND, so both flip-flops were held in reset except during the overlap. The reset path is now an AND with the overlap delay. The loop then settled to -6 ps with the reshaper and -23 ps bypassed (ngspice, behavioural blocks, no corner).
