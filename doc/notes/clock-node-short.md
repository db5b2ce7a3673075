# Clock buffer shorted by a node name

The first whole-macro pattern read nothing: SAE never fired and every word failed. The macro's clock pin never rose above 0.18 V.

## Cause

The top level buffered its CLK port into an internal net named `clk`. SPICE node names are not case sensitive, so the clock buffer's output was its own input, and the host buffer fought it.

## Fix

The internal net is now `clock`. Internal nets in spice/ must differ from every port of the same subcircuit in more than case.
