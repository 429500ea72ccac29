coch_ctl bench: power-down leakage, active current with the channel's footer gates, output levels and edges
.include corner.spice
.include cells.spice
.option method=gear reltol=1e-4 abstol=1e-13

.param ton=20u tpoff=40u toff=60u tend=80u redge=20n rbuf=2k

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0

* BUFFER OUTPUTS
* Each input stands for a standard-cell buffer on vddd with a 20 ns edge and about 2 kOhm of drive.
vbias bias_s vss pwl(0 0 {ton} 0 {ton + redge} {vddd} {toff} {vddd} {toff + redge} 0)
vpre pre_s vss pwl(0 0 {ton} 0 {ton + redge} {vddd} {tpoff} {vddd} {tpoff + redge} 0)
rbias bias_s bias_en {rbuf}
rpre pre_s pre_en {rbuf}

* DEVICE UNDER TEST
xctl vdda vss bias_en pre_en act act_b pre pre_b coch_ctl
cact act vss 50f
cactb act_b vss 50f
cpre pre vss 50f
cpreb pre_b vss 50f

* CHANNEL GATES ON ACT
* act holds the gates of the channel's power-down footers at the full supply while active, and their
* gate current reaches vdda through MAP: in the core 20 of W = 0.15 um and 4 of W = 0.3 um, here as
* 28 of W = 0.15 um, and 4 of W = 0.15 um in the envelope.
xfoot_core vss act vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=28
xfoot_env vss act vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4

.control
set num_threads=1
save i(vdda) act act_b pre pre_b
tran 2n 80u 0 50n

* FIGURES
* An aborted run prints nothing. Each edge is timed by counting samples on either side of the
* 10 % and 90 % levels inside its own window, and is printed only if it settles there.
if time[length(time) - 1] > 79.9u
  linearize
  let dt = time[1] - time[0]
  let rail = v(act)[27000]
  let idd = -i(vdda)
  let powerdown_na = mean(idd[35000,39999]) * 1e9
  let active_na = mean(idd[27000,29999]) * 1e9

  let act_high_v = mean(v(act)[27000,29999])
  let act_low_v = mean(v(act)[35000,39999])
  let act_b_high_v = mean(v(act_b)[35000,39999])
  let act_b_low_v = mean(v(act_b)[27000,29999])
  let pre_high_v = mean(v(pre)[17000,19999])
  let pre_low_v = mean(v(pre)[27000,29999])
  let pre_b_high_v = mean(v(pre_b)[27000,29999])
  let pre_b_low_v = mean(v(pre_b)[17000,19999])
  print powerdown_na active_na
  print act_high_v act_low_v act_b_high_v act_b_low_v pre_high_v pre_low_v pre_b_high_v pre_b_low_v

  let low = 0.1 * rail
  let high = 0.9 * rail
  * rising edges: act and pre at ton, act_b at toff, pre_b at tpoff
  let w = v(act)[10000,14999]
  if w[4999] > high
    let act_rise_ns = dt * length(w) * (mean(w lt high) - mean(w lt low)) * 1e9
    print act_rise_ns
  end
  let w = v(pre)[10000,14999]
  if w[4999] > high
    let pre_rise_ns = dt * length(w) * (mean(w lt high) - mean(w lt low)) * 1e9
    print pre_rise_ns
  end
  let w = v(act_b)[30000,34999]
  if w[4999] > high
    let act_b_rise_ns = dt * length(w) * (mean(w lt high) - mean(w lt low)) * 1e9
    print act_b_rise_ns
  end
  let w = v(pre_b)[20000,24999]
  if w[4999] > high
    let pre_b_rise_ns = dt * length(w) * (mean(w lt high) - mean(w lt low)) * 1e9
    print pre_b_rise_ns
  end

  * falling edges: act_b and pre_b at ton, act at toff, pre at tpoff
  let w = v(act_b)[10000,14999]
  if w[4999] < low
    let act_b_fall_ns = dt * length(w) * (mean(w gt low) - mean(w gt high)) * 1e9
    print act_b_fall_ns
  end
  let w = v(pre_b)[10000,14999]
  if w[4999] < low
    let pre_b_fall_ns = dt * length(w) * (mean(w gt low) - mean(w gt high)) * 1e9
    print pre_b_fall_ns
  end
  let w = v(act)[30000,34999]
  if w[4999] < low
    let act_fall_ns = dt * length(w) * (mean(w gt low) - mean(w gt high)) * 1e9
    print act_fall_ns
  end
  let w = v(pre)[20000,24999]
  if w[4999] < low
    let pre_fall_ns = dt * length(w) * (mean(w gt low) - mean(w gt high)) * 1e9
    print pre_fall_ns
  end
end
.endc
.end
