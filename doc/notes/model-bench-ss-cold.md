# Model bench: no operating point at ss_cold

## Failure

At ss_cold (`signoff sim signoff/channel.toml model --corner ss_cold`, extracted core) the block
deck's open-loop pass found no live operating point: Newton, gmin and source stepping failed, and
the transient fallback gave line currents near 1e-18 A, so the bench stopped with no figure. The
channel's ac deck in the same run converged and read 1817 Hz. The same happened with the block
deck's own settled state of 3.5 ms as the guess, with the channel's settled state of 8 ms, and
with the loop closed (the core itself in place of the split core, 8.8 minutes before the fallback),
and with the guesses on the bench's own nodes left out.

## Cause

Not found. The block deck holds the channel's blocks under the same instance names as the channel,
so the channel's settled state should serve it. What it adds at DC is the bench's read taps on the
input lines, the unit taps on the open lines, the held drains and a second envelope on the bench's
supply, any of which may move Newton at the slow, cold corner.

## Fix

None yet, so the model_cf row has no figure at ss_cold. The power-down pass of the same deck,
which also stopped at ss_cold, now runs there (doc/notes/model-bench-powerdown.md).
