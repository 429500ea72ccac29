# Model bench: no operating point at ss_cold

## Failure

At ss_cold (`signoff sim signoff/channel.toml model --corner ss_cold`, extracted core) the block
deck's open-loop pass found no live operating point. Newton, gmin and source stepping failed, and
the transient fallback gave line currents near 1e-18 A, so the bench stopped with no figure. The
channel's ac deck in the same run converged and read 1817 Hz. The same happened with the block
deck's own settled state of 3.5 ms as the guess, with the channel's settled state of 8 ms, and
with the loop closed (the core itself in place of the split core, 8.8 minutes before the fallback),
and with the guesses on the bench's own nodes left out.

## Cause

The second envelope, which only the settling pass needs for env_tau and env_tap, stopped Newton.
It hangs on the channel's vbp, vbn and control lines, so its failure takes the whole operating
point down. At the end of the settling pass its input pair has stepped, while the operating point
sees the pair at rest (the step source at its dc value of 0).

The "dead state" of the earlier runs was not a state of the loop. The deck copied for the
open-loop pass keeps power_on = 1, so ngspice's transient fallback evaluates the supplies at
time 0 of their ramps, which is 0 V. Every current near 1e-18 A came from a channel without
supply. The bench still stops there, because the taps then carry no current.

## Attempts

Each row is one ngspice run at ss_cold on the deck or the bench named, with the extracted core.

| Run | Result |
|---|---|
| bench, settling pass of 8 ms, its own end state as guess (wrnodev, then .nodeset on every node inside xdut, copies at the values of the nodes that they copy) | Newton, gmin and source stepping failed, fallback with vdda at 0 V, no figure. 7.7 minutes |
| that deck's open-loop pass alone, printing the bias lines | act, vbp, iref and vdda near 0 V after the fallback, 3.1 minutes |
| that deck with the loop closed (line_mode = 0), own state as guess | Newton and gmin stepping failed |
| the same, step source held at 1 at DC to match the stepped guess of the second envelope | Newton and gmin stepping failed |
| the same, second envelope removed | converged by Newton in 19 s: g2_p 0.7783 V, each output 3.51 nA, each input line 0.42 nA |
| bench, second envelope left out of the open-loop pass, settling pass of 3.5 ms, own end state as guess | converged by Newton, cf_err_pct = 3.19, 4.5 minutes |
| the same with a settling pass of 8 ms | the open-loop point needed gmin stepping, run stopped at that point in favour of the 3.5 ms pass |

## Fix

- The settling pass writes its end state (wrnodev), and the open-loop pass takes it as its guess
  through model/blocks.py. The channel's ac deck no longer serves as the guess and gives the
  channel's CF alone.
- The second envelope and its guesses stay out of the open-loop pass (line_mode = 1). The
  settling pass and the power-down pass keep it. It sits on the bench's own supply and loads the
  channel's bias lines only by its gates, so the open-loop point is that of the channel.
- The settling pass keeps its 3.5 ms, so the parameters that it gives are unchanged at tt and
  ff_hot.

`signoff sim signoff/channel.toml model --corner ss_cold` then read model CF 1874.8 Hz, model peak
8.75 dB, channel CF 1816.8 Hz, channel peak 8.37 dB and cf_err_pct = 3.19 (model against the
channel with the extracted core, 4.5 minutes of one core).

The same bench read cf_err_pct = 3.53 at tt and 3.76 at ff_hot (3.50 and 3.72 before), in 3.8 and
2.9 minutes. The settling pass's parameters did not change. The open-loop parameters moved by
about 1e-4 (tau2 315.00 against 314.98 us and gain2 0.98447 against 0.98435 at ff_hot), which is
the operating point's reltol. We did not separate that from the gate load of the envelope that
left the pass.
