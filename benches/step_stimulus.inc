* small steps of the baseline in the amplify phase, gain 8 in cycle 1 and
* gain 2 in cycle 2: OUT follows with the noise gain through the composite
* loop, from a source that nothing loads but A1's gate
.control
let vob0 = 0.5
let steps = vector(16)
let k = 0
while k < 2
  let tup = tstart + (k+1)*period + thigh + 0.3u
  let tdown = tstart + (k+2)*period - 10n
  let steps[8*k] = tup
  let steps[8*k+1] = vob0
  let steps[8*k+2] = tup + 5n
  let steps[8*k+3] = vob0 + 10m
  let steps[8*k+4] = tdown
  let steps[8*k+5] = vob0 + 10m
  let steps[8*k+6] = tdown + 5n
  let steps[8*k+7] = vob0
  let k = k + 1
end
alter @vbase[pwl] = steps
.endc
