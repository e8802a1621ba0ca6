# dahgm

dahgm is a gm/ID sizing tool and the analog blocks it sizes: the front end of a
12-bit, 80 MS/s hybrid converter (a shared 6-bit flash ahead of five interleaved
SAR channels) on IHP SG13G2 at 1.2 V. The blocks use sg13_lv_nmos, sg13_lv_pmos
and cap_cmim only. Each block goes from a target file to a schematic, a layout
and a sign-off run. Its figures are printed by ngspice benches on the
extracted netlist at every corner.

| Part | State |
|---|---|
| gm/ID tables (`dahgm lut`) | 84 tables at six finger widths and every corner of cornerMOSlv, one ngspice run each, built by `make`; see `doc/gmid.rst` |
| flash comparator | second cut, sized by hand with the gm/ID tables and schematic trials, drawn and extracted. Decision, offset, trim, kickback and noise benches, the guard-ring check and three planted faults; CI runs signoff on it, which ends in SIGNOFF OPEN, and then the threshold-history bench and the hot bench on the signed-off netlists. `dahgm report` compares the second cut's models with every signed-off point. `dahgm size` judges candidate sizes with the same models and finds none that meets every target; its best point, which the generators and the layout read from `build/flash_comparator/sizing.json`, is the second cut's own sizes (`doc/flash_comparator.rst`, section Second-cut sizing run). |
| sampling switch, SAR comparator, trim DAC | not built yet (see `signoff/pending`) |

## Commands

Run them from the repository root.

| Command | What it does |
|---|---|
| `make` | builds the gm/ID tables and every block (netlists, layouts), and signs each block off with `signoff run signoff/BLOCK.toml` |
| `make rings` | checks the guard rings of every block's layout with `layout/guard_rings.py` (`make` runs it before sign-off) |
| `make test` | builds the gm/ID tables where they are missing or out of date, and runs the tests |
| `make lut` | builds the gm/ID tables in `build/lut/` |
| `make sizings` | sizes every block with `dahgm size BLOCK --best` into `build/BLOCK/sizing.json`, which the generators read |
| `make charts` | redraws the tt charts of `doc/gmid.rst` |
| `make report` | compares each block's predictions with its last sign-off run (`dahgm report BLOCK`) |
| `make history` | measures the flash comparator's threshold after two ones and after two zeros at every corner and tap on the extracted netlists of its last sign-off run (`benches/flash_comparator/history.py`); a point past the third cut's budget of 0.1 mV must stand in `signoff/pending` |
| `make hot` | runs eight decisions of the flash comparator at ff, 1.32 V, 125 C, taps -31, 0 and 31, on the extracted netlist of its last sign-off run (`benches/flash_comparator/hot.py`), since sign-off runs ff only at -40 C; each decision must be right, with the higher output above 0.9 VDD and the lower below 0.1 VDD at the end of the evaluation |
| `make offset-corners` | runs the offset bench through `signoff sim` with 40 mismatch samples at tt, ss and ff on the extracted netlist (`benches/flash_comparator/offset_corners.py`), since signoff's own Monte Carlo runs at tt only; a point beyond +-1.5 mV, or with a run that gave no figure, must be named in the row `flash_comparator:spec:offset_trimmed` of `signoff/pending`; it is not run by CI |
| `make datasheet` | redraws the flash comparator's offset, trim, kickback and noise figures from its last sign-off run; this takes about 15 minutes on 8 cores and is not run by CI |

In `.venv`, the command `dahgm` also gives `dahgm lut`, `dahgm lookup`,
`dahgm plot` (see `doc/gmid.rst`), and `dahgm report`, `dahgm size` and
`dahgm nodecap` (see `doc/flash_comparator.rst`). `dahgm size flash_comparator`
reads the targets and choices of `designs/flash_comparator.toml`, judges every
combination of the choices with the models, and writes
`build/flash_comparator/sizing.json`, or fails with the best point that it
found when none meets every target. With `--best` it writes that best point,
marked as not meeting its targets. The netlist generator and the layout script
read only `sizing.json`; `make sizings` (which `make` runs before the netlists
and layouts) writes it with `--best`, and `dahgm report` fails unless
`signoff/pending` lists the shortfall as `unbuilt:dahgm:size`.

`.ci/run` installs what the project uses, creates both virtual environments,
builds the tables with `make lut` and prints how long they took, runs
`make test`, `make`, `make report`, `make history` and `make hot`, and prints
`signoff/pending` at its end.

## Tools the project needs

- `signoff`, the sign-off command of this machine (`signoff help`). Only a run
  whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all
  that failed stands in `signoff/pending`.
- ngspice, Magic, Netgen and KLayout, and the IHP SG13G2 kit under `$PDK_ROOT`
  (set `PDK=ihp-sg13g2`, as the Makefile does).
- `$PYTHON_EXE`, a Python with the klayout module, for the layout scripts.
- Python for the two virtual environments: `.venv` for the `dahgm` package
  and its tests (Python 3.11 to 3.13, which `python3` gives), and
  `.venv-hdl21` for the Hdl21 generators (hdl21 and ihp-hdl21 pinned in
  `requirements-hdl21.txt`). hdl21 7.0.0 declares Python 3.12 as its newest,
  so `.venv-hdl21` needs Python 3.11 or 3.12. `make` takes that interpreter
  from `HDL21_PYTHON` where it is set, and stops with a message when that is
  3.13 or newer or not a command. Otherwise it takes `python3`, and where
  `python3` is 3.13 or newer, as Debian 13's `/usr/bin/python3` is, the newest
  `python3.12` or `python3.11` on `PATH`, and prints which; it stops with a
  message only when neither is there. On a fresh clone with only `/usr/bin`
  and `/bin` on `PATH` (Debian 13), `make venvs` printed
  `.venv-hdl21: python3 is 3.13.5, newer than hdl21 7.0.0 supports; taking
  /usr/bin/python3.11 (3.11.2)` and installed both environments.

## Netlist path

Schematics are written by the Hdl21 generators in `hdl/` (with ihp-hdl21). The
path is the setting `NETLIST_PATH` in the Makefile, and it is `hdl21`. The
Jinja2 templates in `templates/` are the fall-back where Hdl21 cannot serve.
None is needed so far, and CI never switches paths by itself.

## Layout of the repository

| Folder | Contents |
|---|---|
| `dahgm/` | the Python package: gm/ID tables and their sweep deck, design files, netlist checks, predictions and their report, charts, command line |
| `designs/` | one target file per block |
| `hdl/` | Hdl21 generators |
| `templates/` | Jinja2 netlists, used only where Hdl21 fails |
| `layout/` | KLayout scripts per block, the shared pieces in `common.py` and the guard-ring check `guard_rings.py` |
| `benches/` | ngspice benches per block, and the scripts that draw their datasheet figures |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `cells/` | committed schematic views, generated and held equal to the built ones |
| `tests/` | pytest suites, `tests/cases/` (inputs written here), `tests/fixtures/`, `tests/faults/` |
| `doc/` | the user guide of the tables (`gmid.rst`), datasheets and the design review |
