* pattern run and waveform dump

.tran 0.1n {stop_time}

.control
* probes inside the macro
* ngspice reads a dot after a variable as part of its name, so the dot comes from its own variable.
set core = "xdut.xcore."
set dot = "."
save vpwr ready dout0 dout1 dout2 dout3
foreach name sae sel0 sel1 sel2 sel3
  save $core$name
end
foreach bit 0 1 2 3
  set slice = xslice$bit
  foreach line dl dlb
    save $core$slice$dot$line
  end
end
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach line bl blb
    save $core$line$index
  end
end
run
let supply = v(vpwr)[0]

* waveforms for the read check
foreach name sae sel0 sel1 sel2 sel3
  let $name = v($core$name)
end
foreach bit 0 1 2 3
  set slice = xslice$bit
  foreach line dl dlb
    let $line$bit = v($core$slice$dot$line)
  end
end
set wr_singlescale
set wr_vecnames
wrdata pattern.dat sae sel0 sel1 sel2 sel3 dl0 dlb0 dl1 dlb1 dl2 dlb2 dl3 dlb3 dout0 dout1 dout2 dout3 ready

* highest data line or bitline over the run
* Each peak starts below any node voltage, so a node that is missing leaves it there and
* the figure is not printed.
let highest = -1
let probed = 0
let found = 0
foreach bit 0 1 2 3
  let peak = -1
  let peak = vecmax(dl$bit)
  let found = found + (peak gt -1)
  let highest = (peak gt highest)*peak + (peak le highest)*highest
  let peak = -1
  let peak = vecmax(dlb$bit)
  let found = found + (peak gt -1)
  let highest = (peak gt highest)*peak + (peak le highest)*highest
  let probed = probed + 2
end
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach line bl blb
    let peak = -1
    let peak = vecmax(v($core$line$index))
    let found = found + (peak gt -1)
    let highest = (peak gt highest)*peak + (peak le highest)*highest
    let probed = probed + 1
  end
end
let overshoot_mv = 1000*(highest - supply)
if found eq probed
  echo overshoot_mv = $&overshoot_mv
else
  echo overshoot not measured: only $&found of $&probed lines found
end
.endc
