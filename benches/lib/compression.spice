* COMPRESSION AT CF
* Control lines, included inside the .control block of a deck that has just sourced its own copy at
* rest with the next-stage loads, with the tone frequency in $centre, the small-signal gain there in
* $reference (output current over drive, from the deck's ac sweep) and the drive in the sine of vd.
* The 1 dB point is taken against that ac gain, because every tone in transient is already
* compressed (0.008 dB at 0.5 mV and 0.024 dB at 1 mV at ss_cold). The first tone is 30 mV, and
* later ones are placed from the losses until two tones bracket the point within a ratio of 1.3. Every
* tone writes tone{N}.dat (drive and output) for the figures, the ac gain goes to reference.dat,
* and $compression holds the deck's own log-log interpolation of the bracket in V, which only sets
* the bench's test tones.
* Each tone runs 4.5 ms from rest in second-order Gear with steps of 1 us and is read over its last
* two periods. First-order Gear damps the resonator by about omega h / 2 and so lowers the swing
* inside it, which sets the compression. Trapezoidal integration read a 36 mV tone at tt 0.4 dB low
* at 2 us and 0.2 dB low at 1 us. With 2 us steps second-order Gear stopped with a timestep too small
* at node inp on that tone, and halving the step to 0.5 us moves the 1 dB point by less than 1%
* (make dr-step). Newton gets 100 iterations a step, because with the default 10 a 30 mV tone at
* ss_cold stopped the same way.
set tone_step = 1u
echo "$centre $reference" > reference.dat
option maxord=2 itl4=100
set tone = 0
set amplitude = 30e-3
set lower = 0
set lower_loss = 0
set upper = 0
set upper_loss = 0
set previous = 0
set previous_loss = 0
repeat 6
  alter @vd[sin] = [ 0 $amplitude $centre ]
  save v(vd) i(vload_p) i(vload_n)
  tran $tone_step 4.5m 0 $tone_step
  let output = i(vload_p) - i(vload_n)
  set file = tone{$tone}.dat
  wrdata $file v(vd) output

  * component at CF over the last two periods, on a uniform grid
  * The grid spans no whole number of periods, so a Hann taper keeps the leakage that a plain mean
  * would let in (0.01 dB) out of the estimate.
  linearize output
  let last = time[length(time) - 1]
  let first = last - 2 / $centre
  let taper = (time ge first) * (1 - cos(2 * pi * (time - first) / (last - first)))
  let phase = 2 * pi * $centre * time
  let inphase = mean(taper * output * cos(phase)) / mean(taper)
  let quadrature = mean(taper * output * sin(phase)) / mean(taper)
  let gain = 2 * sqrt(inphase^2 + quadrature^2) / $amplitude
  let loss = 20 * log10($reference / gain)
  set loss = "$&loss"
  echo "tone $tone: $amplitude V, $loss dB below the ac gain"
  if loss lt 1
    set lower = $amplitude
    set lower_loss = $loss
  else
    set upper = $amplitude
    set upper_loss = $loss
  end
  let step = $tone + 1
  set tone = "$&step"

  * NEXT TONE
  * Between two bracketing tones the next one goes 4% past the interpolated point, to the far side
  * of the tone just run. Otherwise the loss is extrapolated as a power law, with the exponent of
  * the last two tones once there are two (0.8 before), aimed 0.12 dB past 1 dB, and a step is
  * held to a factor of 1.5, because a 105 mV tone at tt stopped with a timestep too small.
  if ($lower gt 0) & ($upper gt 0)
    if $upper / $lower le 1.3
      break
    end
    let fraction = (1 - $lower_loss) / ($upper_loss - $lower_loss)
    if $lower_loss gt 0
      let fraction = ln(1 / $lower_loss) / ln($upper_loss / $lower_loss)
    end
    let next = $lower * ($upper / $lower)^fraction * 0.96
    if loss lt 1
      let next = $lower * ($upper / $lower)^fraction * 1.04
    end
  else
    let exponent = 0.8
    if ($previous gt 0) & ($previous_loss gt 0.05) & (loss gt 0.05)
      let exponent = ln(loss / $previous_loss) / ln($amplitude / $previous)
    end
    if exponent lt 0.3
      let exponent = 0.3
    end
    let aim = 0.88
    if loss lt 1
      let aim = 1.12
    end
    let next = 1.5 * $amplitude
    if loss gt 0.05
      let next = $amplitude * (aim / loss)^(1 / exponent)
    end
    if next gt 1.5 * $amplitude
      let next = 1.5 * $amplitude
    end
    if next lt $amplitude / 1.5
      let next = $amplitude / 1.5
    end
  end
  set previous = $amplitude
  set previous_loss = $loss
  set amplitude = "$&next"
end
option maxord=1 itl4=10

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
