* swing_low_v: lowest G at which dG/dFB holds 1000 (60 dB), from a slow ramp of FBSRC
* The ramp is a transient, because a DC sweep of the bench needs gmin stepping at most points under the
* HSPICE compatibility mode and takes ten minutes. It is slow (20 mV in 10 s), so the gate lags FB by about
* 0.1 uV at the 50 us time constant that a 20 ms ramp showed at tt. The operating point is taken at 0.6 V,
* where it converges at every corner, and FB falls to the ramp's start in the first second, which is not
* saved.
VFB FBSRC 0 PWL(0 0.6 1 0.59 11 0.61)

* The edge comes from a run of points, not from the first crossing. The points where the gain, taken with
* the sign of the curve's overall slope, is at least 1000 form runs, and the run that covers the widest span
* of G is taken if that span is at least 0.1 V. Its end on the low-G side, interpolated to 1000, is the
* swing. A lone point above 1000 outside that run (a one-point jump) is never taken, and a ramp with no such
* run, or whose run reaches the end of the ramp, prints no swing figure.
.control
save v(g) v(fb)
tran 5m 11 1 5m
let gate = v(g)
let input = v(fb)
let last = length(gate) - 1
let slope = 1
if (gate[last] - gate[0])*(input[last] - input[0]) < 0
  let slope = -1
end
let rising = slope*deriv(gate)/deriv(input)

* runs of points with at least 60 dB
let best_span = 0
let best_first = -1
let best_last = -1
let first = -1
let i = 0
while i <= last
  if rising[i] >= 1000
    if first < 0
      let first = i
    end
    let end_run = i
    if i < last
      if rising[i + 1] >= 1000
        let end_run = -1
      end
    end
    if end_run >= 0
      let span = abs(gate[end_run] - gate[first])
      if span > best_span
        let best_span = span
        let best_first = first
        let best_last = end_run
      end
      let first = -1
    end
  end
  let i = i + 1
end

* low-G edge of the widest run
let inner = best_first
let outer = best_first - 1
if gate[last] < gate[0]
  let inner = best_last
  let outer = best_last + 1
end
if best_span < 0.1
  let gain_peak = vecmax(rising)
  print gain_peak
  echo "swing_low_v failed: the gain holds 1000 over less than 0.1 V of G"
else
  let gain_peak = 0
  let i = best_first
  while i <= best_last
    if rising[i] > gain_peak
      let gain_peak = rising[i]
    end
    let i = i + 1
  end
  print gain_peak
  if outer < 0 or outer > last
    echo "swing_low_v failed: the gain is still above 1000 at the end of the ramp"
  else
    let fraction = (1000 - rising[outer])/(rising[inner] - rising[outer])
    let swing_low_v = gate[outer] + fraction*(gate[inner] - gate[outer])
    print swing_low_v
  end
end
.endc
