# Start-up file of the command benches

The first model bench wrote a .spiceinit into its run folder with the configuration's two init lines. Its hold deck then took 295 s at tt and gave 428 mV on the fourth word, where `signoff sim signoff/noaburst.toml hold --corner tt` gives 398 mV in 76 s on the same netlist.

Cause: signoff points ngspice at its own start-up file through SPICE_USERINIT_DIR. That file sets `ngbehavior=hsa`, which the kit's models need, as well as the configuration's init lines. A .spiceinit in the current folder is read in its place, so the run lost the kit's compatibility mode and the options.

Fix: bench/macro_deck.py writes no start-up file and refuses to run without SPICE_USERINIT_DIR. The same hold deck run through it inside a command bench gives 397.703 mV in 76 s, as the deck bench does.
