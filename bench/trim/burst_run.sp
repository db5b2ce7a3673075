* trim burst run and waveform dump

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
run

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
wrdata burst.dat sae sel0 sel1 sel2 sel3 dl0 dlb0 dl1 dlb1 dl2 dlb2 dl3 dlb3 dout0 dout1 dout2 dout3 ready
.endc
