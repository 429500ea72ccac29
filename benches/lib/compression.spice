* COMPRESSION AT CF
* Control lines, included inside the .control block of a deck that has just sourced its own copy at
* rest with the next-stage loads, with the tone frequency in $centre and the drive in the sine of vd.
* A reference tone of 2 mV sets the small-signal gain. Each later tone is placed in proportion to
* the loss of the one before, aimed 0.15 dB beyond 1 dB, until two of them bracket the 1 dB point,
* because the loss grows nearly in proportion to the amplitude and a square law falls short. Every
* tone writes tone{N}.dat (drive and output) for the figures, and $compression holds the deck's own
* log-log interpolation of the bracket in V, which only sets the bench's test tones.
* The reference runs 4 ms and every later tone 3 ms, and each gain is read over the last two
* periods, where the tone has settled (see the design note on the compression tones). Every tone keeps the deck's first-order
* Gear and 2 us steps, whose damping at CF cancels in the ratio of the gains, because the
* second-order method stopped with a timestep too small at 32 mV.
set tone = 0
set amplitude = 2e-3
set tone_stop = 4m
set reference = 0
set lower = 0
set lower_loss = 0
set upper = 0
set upper_loss = 0
repeat 6
  alter @vd[sin] = [ 0 $amplitude $centre ]
  save v(vd) i(vload_p) i(vload_n)
  tran 2u $tone_stop 0 2u
  let output = i(vload_p) - i(vload_n)
  set file = tone{$tone}.dat
  wrdata $file v(vd) output

  * component at CF over the last two periods, on a uniform grid
  * The 2 us grid spans no whole number of periods, so a Hann taper keeps the leakage that a plain
  * mean would let in (0.01 dB) out of the estimate.
  linearize output
  let last = time[length(time) - 1]
  let first = last - 2 / $centre
  let taper = (time ge first) * (1 - cos(2 * pi * (time - first) / (last - first)))
  let phase = 2 * pi * $centre * time
  let inphase = mean(taper * output * cos(phase)) / mean(taper)
  let quadrature = mean(taper * output * sin(phase)) / mean(taper)
  let gain = 2 * sqrt(inphase^2 + quadrature^2) / $amplitude

  if $tone = 0
    set reference = "$&gain"
    let next = 30e-3
  else
    let loss = 20 * log10($reference / gain)
    set loss = "$&loss"
    echo "tone $tone: $amplitude V, $loss dB below the reference gain"
    if loss lt 1
      set lower = $amplitude
      set lower_loss = $loss
      let next = $amplitude * 1.15 / loss
      if loss lt 0.01
        let next = 2 * $amplitude
      end
    else
      set upper = $amplitude
      set upper_loss = $loss
      let next = $amplitude * 0.85 / loss
    end
    * at most a factor of two a step
    if next gt 2 * $amplitude
      let next = 2 * $amplitude
    end
    if next lt $amplitude / 2
      let next = $amplitude / 2
    end
  end
  set amplitude = "$&next"
  set tone_stop = 3m
  let step = $tone + 1
  set tone = "$&step"
  if ($lower gt 0) & ($upper gt 0)
    break
  end
end

* INTERPOLATION
let compression = 0
if ($lower gt 0) & ($upper gt 0)
  let fraction = (1 - $lower_loss) / ($upper_loss - $lower_loss)
  if $lower_loss gt 0
    let fraction = ln(1 / $lower_loss) / ln($upper_loss / $lower_loss)
  end
  let compression = $lower * ($upper / $lower)^fraction
end
set compression = "$&compression"
echo "1 dB compression at $compression V"
