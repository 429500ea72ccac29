# Wake bench: LPF1's vq above vdda in power-down at ff_hot

## Failure

`signoff sim signoff/channel.toml wake --corner ff_hot` (core extracted, the other blocks on schematic) gave no figure. The bench's post rejected the power-down state written before enable because a node lay 0.0428 V outside the rails. In that state (wake_state.ic) the node vq of LPF1 sits at 1.3628 V in the channel under test and at 1.3609 V in the no-tone channel, with vdda at 1.32 V. Every other node lies within the rails.

## Cause

Not established. vq is the common-mode line of LPF1's splitter, inside the extracted core, and nothing drives it while the bias is off. Like s in the envelope at its power-down edge, it is probably left above vdda by coupling and held there by junction and subthreshold currents of a few femtoamps. The run followed a change to the envelope's maximum cell only, which has no path to vq.

## Fix

None yet. A power-down clamp that holds vq at vdda, as the filter capacitors have, would be the direct remedy, and it changes the drawn core. Until then the wake rows at ff_hot have no figure from this run.
