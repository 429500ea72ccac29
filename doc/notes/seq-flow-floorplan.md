# Sequencer flow: floorplan against the power grid

## Failure

The first floorplan of coch_seq was a 45 um core in an 80 um die, with the platform's 17.5 um
margin for the power rings. The power grid step stopped with PDN-0185: the TopMetal1 straps of the
platform's grid need 40 um of width past their 13.6 um offset, and the core gave 44.6 um.

With a 60 um core in a 95 um die the flow finished, but detailed routing took 110 s of the flow's
123 s. Its first pass left 21 violations, and one of them (Metal3 spacing between clk and VDD, at
the die's right edge) remained through the next 15 iterations. The clk pin sat 0.42 um
above a Metal1 follow-pin row, where the row's via stack to the power ring also lands on Metal3.

## Cause

The platform's grid is sized for cores far larger than this block of 13 flip-flops. The pins are
placed on the die edge, and with the 17.5 um margin the outer ring ends 1 um inside that edge, so
a pin could land right beside a via stack and had no room to jog around it.

## Fix

The core is 60 um wide (20 um to 80 um) in a 100 um die. The extra 2.5 um between the rings and
the die edge let the router clear the violations of its first pass in the next iteration. The
whole flow then took 66 s of wall time and 77 s of CPU time on two cores (`make flow`), and
detailed routing took 8 s.
