# Sequencer testbench: first runs in Icarus

## Failure

- The first complete run of tb/coch_seq_tb.sv against the unchanged RTL printed 120 failures.
  Most case names had an empty state (drop__clock_high), and vvp printed "get_word(vvp_vector4_t)
  not implemented for 17vvp_darray_string" for every case. The next run, with the names built in
  the loop bodies, stopped with a segmentation fault in vvp.
- Every failure came from the bench. In the en pulses of 1 to 3 periods from OFF, and in the cases
  where en was raised again after a drop, the law and the sequencer saw en on different sides of
  its change for one edge.

## Cause

- Icarus 13 cannot read an element of an unpacked array of strings. The crash came with a string
  declared inside a loop body and set from a conditional expression of strings.
- Those steps ended with `repeat (N) @(posedge clk)` followed by the change of en, so en moved in
  the same time step as a rising edge. The law's process and the synchroniser then sampled en in
  either order.

## Fix

- Names come from functions (state_name, state_period) and no string is declared inside a loop.
- Every change of en that a clock edge can sample falls a quarter period after a rising edge
  (clock high) or three quarters after it (clock low), never on an edge.

## Results

With the unchanged RTL the bench then printed `failures = 0` after 2537 checks, in 0.03 s of CPU
for 54 ms of simulated time.
