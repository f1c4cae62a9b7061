# tehvrow

tehvrow is a 3.3 V standard-cell library on the thick-oxide devices of IHP SG13G2 (`sg13_hv_nmos` and `sg13_hv_pmos`). It gives 3.3 V logic a row template of its own, because the kit's `sg13g2_stdcell` runs at 1.2 V. The library is built to reproduce and measure the self-controlled dual-driving-path buffer of the paper "A New CMOS Buffer for Low Power with Self-Controlled Dual Driving Path", in a routed row block and on a padded shuttle die.

Each cell has one xschem schematic, one KLayout Python layout script and a short `cell.toml` (function, drive, footprint) in `cells/CELL/`. Every other view is generated from them and from ngspice runs on the netlist that sign-off extracts from the layout. The row template is one table, `tech/template.toml`, and `doc/template.rst` gives the reasons for its numbers. `doc/characterisation.rst` describes how the Liberty, Verilog and datasheet views are made, `doc/dual_path_buffer.rst` how the dual-path buffer is sized, `doc/feedback_buffer.rst` how the feedback buffer is sized, `doc/gate_poly.rst` how the buffers' wide gates are fed and what their gate poly does to the dead times and delays, `doc/buffer_comparison.rst` the power, delays and overlap charge of both buffers and the kit's `sg13g2_buf_16` on the paper's bench, `doc/releases.rst` what the first release holds and what still holds its cut, and `doc/row_block.rst` the routed row block that shows the cells placing, abutting and routing in a real block.

## Commands

| command | what it does |
| --- | --- |
| `make` | builds the library views: layouts (`build/gds`), LVS netlists (`build/netlist`), LEF (`build/views/lef`), extracted netlists (`build/extracted`), the characterisation, the drive bench of the buffers (`build/studies/drive`), Liberty (`build/views/lib`), Verilog (`build/views/verilog`), datasheets (`build/views/datasheets`) and the flow's platform scripts (`build/views/platform`) |
| `make check` | the tests: builds every view, places and routes the row block (`build/row_block`) and the first release's block (`build/first_block`), counts the pin access of every cell, runs the dual-path buffer's sizing study (`build/studies/dual_path`), runs `signoff run -v signoff/tehvrow.toml` and `signoff run -v signoff/tehvrow_first.toml --release`, prints `signoff/pending` and the stage times, then runs pytest |

Both commands do their own set-up. The Makefile makes a Python environment in `build/venv` from `$PYTHON_EXE` and installs `klayout==0.30.12` and `pytest==9.2.0` into it, pinned in its own `venv` rule. These are the versions that `pyproject.toml` names as its dependency and its `test` extra, but the rule does not read them from there. The package itself is not installed, and the Makefile puts the repository on `PYTHONPATH`. `make commit-views` copies the built views over the committed copies in `views/`, `doc/datasheets/` and `flow/platform/`, which are what the flow and sign-off read. A committed view that differs from the built one fails sign-off's rebuilt check. The characterisation and the dual-path buffer's sizing study run one ngspice process for each CPU they may use, and `make WORKERS=2` sets the number. `make dp-search`, outside `make check`, runs the search that chose the dual-path buffer's sizes (about 50 minutes on 6 workers) and writes its report to `build/studies/dp_search`; `doc/reports/dp_search.txt` is the report of the run that chose the drawn sizes. `make fb-search` runs the search of the feedback buffer's sizes in the same way on 3 workers, writes its report to `build/studies/fb_search`, and `doc/reports/fb_search.txt` is the report of the run that chose its schematic's sizes. `make buffer-sweep`, also outside `make check`, runs the paper bench of the buffers over load and input edge on three workers (`make WORKERS=N` sets another number) and writes its table and figures to `build/studies/buffer_sweep`. `doc/reports/buffer_sweep.txt` and `doc/figures/` hold the run that `doc/buffer_comparison.rst` reports.

## Tools

| tool | used for |
| --- | --- |
| `signoff` | the project's sign-off: the locked files, DRC, LVS, extraction, LEF, abutment, originality, the routed block, logic, Liberty and its arcs, the specification's rows, rebuilt views, goals and planted faults. `signoff extract` also writes the netlists that the characterisation simulates |
| IHP SG13G2 open PDK under `$PDK_ROOT` | device models, SG13_dev PCells, xschem symbols, DRC and LVS decks |
| Python 3.11 with KLayout's Python module, as `$PYTHON_EXE` | the layout scripts, which place the kit's PCells, in the build and in the tests, and the base of `build/venv` |
| `python3` on the `PATH` | `util/generate_klayout_tech.py` of OpenROAD-flow-scripts for the row block's GDS, and the post script of sign-off's dead-time bench (`python3 -m tehvrow.dead_time`) |
| xschem | schematics, netlisted in batch mode with the kit's xschemrc |
| ngspice | simulation in the characterisation, the drive bench, the sizing study, `make unit-ratio` and several tests, with the kit's `.spiceinit` or sign-off's header |
| Icarus Verilog (`iverilog`, `vvp`) | the tests simulate the Verilog models |
| OpenSTA (`sta`), Yosys | sign-off's liberty check reads the Liberty files with them. Nothing else in the project calls them |
| OpenROAD | places and routes the row block with the project's own script, `flow/row_block/row_block.tcl`, and runs `tehvrow_place_taps` on a small case in the tests |
| `klayout` | merges the cells' GDS into the row block's `6_final.gds` with `util/def2stream.py` of OpenROAD-flow-scripts |
| OpenROAD-flow-scripts under `$FLOW_HOME` | its `util/def2stream.py` and `util/generate_klayout_tech.py`, and the layer map and KLayout technology of its `ihp-sg13g2` platform, all used where they lie |
| GNU make, patch | `.ci/run` installs either of them where the machine lacks it. make runs the build, and sign-off's faults check plants each fault with patch |

`PDK_ROOT` (the folder holding `ihp-sg13g2`), `PYTHON_EXE` and `FLOW_HOME` (the `flow` folder of OpenROAD-flow-scripts) must be set. The Makefile sets `PDK=ihp-sg13g2` for the kit's xschemrc and `.spiceinit`.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason. That list also names every cell, study and fault of the plan that is not built yet, so no release is cut while it holds a row. The first release's own configuration, `signoff/tehvrow_first.toml`, must end in `SIGNOFF PASS` with `--release`; `doc/releases.rst` names the rows that still hold the cut.

## Layout of the repository

| path | holds |
| --- | --- |
| `tech/template.toml` | the template numbers and the kit's rule values they depend on |
| `tech/characterise.toml` | thresholds, grids and run lengths of the characterisation |
| `tech/current_density.toml` | the allowed average currents of Metal1, Cont and Via1 |
| `cells/CELL/` | `CELL.sch`, `CELL.sym`, `layout.py` and `cell.toml` of one cell, and for a buffer `straps.toml`, the conductors that the drive bench judges |
| `benches/` | ngspice decks: `dead_time.sp`, the dual-path buffer's bench that sign-off and the sizing study run, `dead_time_fb.sp`, the same bench on the feedback buffer, `unit_ratio.sp` for `make unit-ratio`, and in `review/` the design review's decks with their run scripts |
| `tehvrow/` | the Python package: template reader, layout helpers, xschem reader, netlisting, LEF writer and reader, characteriser, Liberty, Verilog and datasheet writers, platform scripts, pin-access count, block reader, the generator of the row block's netlist and its showcase of neighbours (`showcase.py`, `make row-block-netlist`), stage timer, the dead-time measurement that reads the dual-path buffer's bench (`benches/dead_time.sp`), the gate-poly bench that reruns that stimulus with the drawn gate bars as poly resistor ladders (`gate_poly.py`), the paper bench of power, delays and overlap charge on the same stimulus (`paper_bench.py`), the parts both share (`command_bench.py`), and `studies/` (the drive bench and its rail model, the dual-path buffer's sizing study and its search, the search of the feedback buffer's sizes, and the buffer sweep over load and input edge) |
| `views/` | committed LEF abstracts, Liberty files and Verilog models; `views/lib/first` holds the first release's own Liberty files, with its cells alone |
| `flow/platform/` | what the flow needs from the library: `platform.tcl` and the track, tap and power-grid scripts generated from `tech/template.toml` |
| `flow/row_block/`, `flow/first_block/` | the structural netlist, SDC and OpenROAD script of the row block and of the first release's block; the row block's netlist is written by `python -m tehvrow.showcase` |
| `signoff/` | `tehvrow.toml`, `tehvrow_first.toml` (the first release), the locked `tehvrow.limits.toml` and `pending` |
| `doc/` | `template.rst`, `characterisation.rst`, `dual_path_buffer.rst`, `feedback_buffer.rst`, `gate_poly.rst`, `buffer_comparison.rst`, `releases.rst`, `row_block.rst`, the project's design review, `datasheets/`, `reports/` (the committed reports of the sizing searches and of the buffer sweep) and `figures/` (the buffer sweep's plots) |
| `tests/` | pytest, with `tests/cases` (inputs written here) and `tests/faults` (planted faults). Files taken from elsewhere will go in `tests/fixtures`, which does not exist yet because there are none |
| `.ci/run` | the CI job: installs make and patch where the machine lacks them, makes `build/venv`, runs `make check` and prints the stage times |
