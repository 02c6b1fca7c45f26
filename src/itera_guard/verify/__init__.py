"""Checks of the generated views, apart from the generators they check (char/, shifters/, views/).

| module | checks | against | shares with the generator |
|---|---|---|---|
| resim | the single-supply Liberty (every table at the simulated points, timing sense, `when` states and the unconditional worst, pin capacitance, leakage per state and cell): decks/arc_check.sp, decks/leak_check.sp | ngspice on both extractions (netlists.py): build/pex within resim.TOL, build/kpex within tech/extraction.yaml | kit model files, ngspice and char/spice.py; the cell's function and pins (cells/<cell>/cell.yaml); the Liberty's stated definitions (thresholds, ramp, energy window, pin-capacitance point, corner) |
| resim.range_faults | max_capacitance / max_transition equal to the ends of the characterised range (neither past nor short of them) | the Liberty's own indices | nothing but the file (views/liberty.py calls it before keeping a file) |
| ls_resim | each level-shifter Liberty (as resim, plus leakage per supply and the level-shifter attributes): decks/ls_arc_check.sp, decks/ls_leak_check.sp | ngspice on build/pex and build/kpex (delays, transitions, energy reported, not judged on kpex) | as resim; the 1 MHz wave, its energy window, ls_nldm.PINS |
| gate | the build's gate (stage `verify`): resim over every arc of every row cell at the corners, middle and capacitance point of each table, and ls_resim over the 0.40 V shifter file, on each netlist source -> build/verify/liberty.json, liberty_magic.json, liberty_kpex.json | build/pex and build/kpex | as resim and ls_resim; the list of cells (char/library.cell_names, ls_library.FILES) |
| ls_sweep | the level-shifter acceptance sweep (works, delays, energies, static power) at the lowest working VddL, one step below, 300 and 400 mV (stage `shifters`) | numpy on ngspice waveforms of build/pex (5 %) and build/kpex (works/fails and static power, 100 mV or more from the floor; tech/extraction.yaml) | the issue's bench definition, kit model files, ngspice and char/spice.py, the sweep's rows for which points to run |
| regen | committed lib/ views against the build's regeneration (1 % or 0.5 ps) | build/lib | everything: it proves the committed files are the ones the build makes now |
| sta | OpenSTA reads a Liberty (link_design -no_black_boxes) and reports each arc as its table | the Liberty tables | the Liberty file itself |
| functional | a netlist in ngspice against the Verilog model in iverilog, every input vector | the Verilog model | kit model files, ngspice and char/spice.py, the cell's function (cells/<cell>/cell.yaml) for the vectors |

Both extractions read the same GDS: a fault of the layout itself is not seen by comparing them. The
extraction itself is gated apart (itera_guard.signoff.netcmp, pex.coupling_faults).
"""
