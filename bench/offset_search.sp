* sense-amplifier offset search

.control
save xsa.outl xsa.outr
let low = -0.128
let high = 0.128
let valid = 1

* halve the bracket nine times, 0.5 mV resolution
* Only source values change between runs, so the mismatch sample stays. The decision is
* read from the latch nodes, because near the trip point Q can take longer than the run.
* A decision that cannot be read leaves its start value, which voids the search.
let step = 0
while step lt 9
  let middle = (low + high)/2
  let dropbl = middle*(middle lt 0)
  let dropblb = -middle*(middle gt 0)
  alter vdropbl0 dc = $&dropbl
  alter vdropblb0 dc = $&dropblb
  tran 5p 1.8n
  let last = length(time) - 1
  let decided = 1e99
  let decided = v(xsa.outr)[last] - v(xsa.outl)[last]
  if decided eq 1e99
    let valid = 0
  end
  if decided gt 0
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

* A bound that never moved means that the offset lies outside the bracket.
let valid = valid*(low gt -0.128)*(high lt 0.128)
let offset_mv = 1000*(low + high)/2
if valid eq 1
  print offset_mv
else
  echo offset search failed: the latch was not read or the offset lies outside 128 mV
end
.endc
