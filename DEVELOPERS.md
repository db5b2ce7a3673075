# Developing noaburst

This guide is for you if you change the circuits, benches or scripts of noaburst. The README covers use of the macro and its results.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| cells/ | leaf cells as xschem schematics and symbols, one cell a file |
| spice/ | hand-written SPICE above the leaves, and array.py, which types out array.sp |
| rtl/ | the burst controller and its d_cosim wrapper |
| model/ | the real-number model of the macro |
| flow/ | the controller's OpenROAD flow script, constraints and report reader |
| bench/ | one ngspice deck for each figure of the specification, the host around the macro, pattern_check.py, and macro_deck.py for the command benches |
| bench/model/, bench/trim/, bench/controller/ | the model bench and the model's testbenches, the production trim search, the controller bench and reset test |
| bench/block/ | block benches used while sizing, run by hand with their own configurations |
| tests/cases/ | stimulus and expected data, typed out by stimulus.py and committed beside it |
| tests/ | unit tests of the project's own measurement code |
| signoff/ | the locked limits, the project's configuration and the pending list |
| doc/ | design description, review table, bench times and design-failure notes |

## Building and running

`make` netlists the cells into build/cells and compiles the controller into build/noaburst_ctrl.vvp. `make sim` runs the pattern at typical (`make sim CORNER=ss` at another corner). One bench at one corner runs with

    signoff sim signoff/noaburst.toml hold --corner ff

which leaves its deck and log under build/signoff/. A whole `signoff run` takes most of an hour on two cores, so start it in the background. The block benches run with, for example, `signoff run bench/block/read.toml`.

## Command benches

The model, trim and flow benches are commands that signoff runs. The model and trim benches list the cells they simulate in `cell`, so that signoff writes them with the corner's models into `$SIGNOFF_NETLIST`, and bench/macro_deck.py builds a whole-macro deck from a bench deck, the header and that netlist. Never write a .spiceinit into a command's run folder: ngspice would read it in place of signoff's start-up file, which sets the kit's HSPICE compatibility, and the results change (doc/notes, Start-up file of the command benches).

## Datasheet plots

doc/figures.py draws the datasheet's PNGs from a sign-off run's folder, for example `python3 doc/figures.py build/signoff/noaburst`. It needs matplotlib, which CI does not install, because the plots are committed. It reads the model bench's waveforms at tt (params.raw) and the energy, access and model figures of that run.

## Stimulus

Every whole-macro bench reads its stimulus and measures from tests/cases/. Edit tests/cases/stimulus.py and run `make cases`, then commit the generator and its output together. `make test` fails when the committed files differ from what the generator writes.

## Measurement code

A measurement that the project computes outside ngspice is product code: bench/pattern_check.py, which compares every read word with the written data and checks the differential at sense enable, bench/model/model_bench.py, which turns the parameter run into the model's parameters and its error, bench/trim/trim_measure.py, which judges each trim code, bench/macro_deck.py, and the flow's report reader. Each such script has unit tests in tests/ that must include:

- a signal with a known answer, tight enough to catch a factor of 2, a swapped edge or a wrong sign,
- unequal values in both orders wherever the script picks a worst case,
- a missing or garbled input, which must make the script exit non-zero.

A script never prints a figure that it could not measure. A missing node, an empty file or a line it cannot parse is an error.

## Sign-off

signoff is installed on the machine and judges the project. The project does not wrap, copy or test its checks. A figure that is not met yet stays in signoff/pending with its value and reason, and a row under which nothing fails is removed from that list. The limits file signoff/noaburst.limits.toml is a locked copy and is never edited here.

## Design failures

Every design failure met on the way gets a short note in doc/notes/ with its cause and fix, or a plain statement that it is not fixed yet.
