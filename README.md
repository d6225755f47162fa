# mouldkit

mouldkit is a Python library of matched layout primitives for IHP SG13G2, written with gdstk. Its MOS devices and cap_cmim units come from the kit's SG13_dev PCells, and the library places, mirrors and wires them. The primitives are differential pairs (interdigitated and common centroid), current mirrors, unit-capacitor arrays and guard rings. Each primitive returns its layout, its pins, a SPICE subcircuit written from the same parameters and a list of its matched groups.

The library is proved by a fully differential 10-bit, 1 kS/s asynchronous SAR ADC built only from its cells and from circuits we draw ourselves. doc/architecture.rst gives the topology, the device choices, the budgets and the verification, and the order in which the primitives and the ADC blocks are built. Whatever is not built or not met yet is listed in signoff/pending.

## Using the library

The library is installed with pip from a checkout (`pip install .`), which brings the versions of gdstk, the klayout Python module and numpy that pyproject.toml pins, and `pip install ".[test]"` adds pytest. The MOS units are drawn by the kit's SG13_dev PCells in the klayout program, so klayout must be on PATH and PDK_ROOT must hold ihp-sg13g2 (default /opt/pdk).

The example below draws a common-centroid lv PMOS pair inside its well and substrate rings and writes its files under the folder named on the command line (input_pair when none is given).

```python
import sys
from pathlib import Path

from mouldkit import build, pairs
from mouldkit.pcells import PcellCache

folder = Path(sys.argv[1] if len(sys.argv) > 1 else "input_pair")
cache = PcellCache(folder / "pcells")

pair = pairs.common_centroid("lv_pmos", width=1.25, length=0.5, rows=("ABBA", "BAAB"), name="input_pair", cache=cache)
build.write(pair, folder)
print(f"{pair.name}: ports {' '.join(pair.ports)}, rings {', '.join(ring.kind for ring in pair.rings)}")
```

| File under the folder | Contents |
|---|---|
| gds/input_pair.gds | the layout, with the kit's device cells it references |
| spice/input_pair.spice | `.subckt input_pair d1 d2 g1 g2 s b sub`, one instance line per unit and dummy |
| groups/input_pair.json | the cell name, its matched groups and its pins |
| pcells/ | the device cells that klayout made, kept so that a second run does not start klayout again |

The port b is the well ring and the body of the pair, and sub is the substrate ring. `python -m mouldkit.rules FOLDER/gds FOLDER/groups` judges the drawn pair against its matched groups, as `make rules` does for the test cells.

The mismatch studies and their hand calculations (benches/mismatch.py) are kept under benches/ and are not part of the package. They run only from a checkout, because they read the sign-off configuration under signoff/ and run `signoff sim` there. The unit tests compare a 200-sample Monte Carlo sigma of each primitives bench (pair offset, mirror ratio, capacitor ratio) with its hand sigma at tt only. `make mc` runs the same comparisons at ss_cold and ff_hot, and the ADC's own 200-sample run (mouldkit:study:monte_carlo_200) is still pending.

## Sign-off

The sign-off is the command `signoff`, run on two configurations.

| Configuration | Judges |
|---|---|
| signoff/primitives.toml | one test cell for each primitive and option set |
| signoff/sar_adc.toml | the ADC blocks and the whole ADC against the specification |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, and it is not a sign-off. `signoff` exits with 0 on PASS and OPEN, 1 on FAIL and 2 on ERROR, so make stops at a failed run. Reports are written to build/signoff/NAME/.

## Requirements

These must be on PATH:

| Tool | Used for |
|---|---|
| signoff | the sign-off |
| klayout | the kit's SG13_dev PCells and DRC deck |
| ngspice | benches |
| magic, netgen | extraction and LVS inside signoff |
| python3 (3.11 or newer, with venv) | build/venv, with the library installed from pyproject.toml and its test extra (pytest) |
| make, git, patch | the Makefile, and the planted faults that signoff applies with patch |

PDK_ROOT must hold ihp-sg13g2 (default /opt/pdk). The Makefile sets KLAYOUT_PATH to the kit's klayout folder unless it is already set.

## Building and testing

    make        # build every layout and netlist (the comparator's included), then signoff run on both configurations
    make rules  # the layout-rule script and the rule measurements on every built layout
    make test   # make, then make rules, make sizing and the unit tests
    make sizing  # the comparator's sizing code against the last sign-off run of sar_adc
    make comparator-noise  # the comparator's trnoise source and two S-curves against its .noise figure, outside CI
    make comparator-crossings  # the comparator's op and gain benches at 20 crossings of process, temperature and supply, outside CI
    make pair-offset-study JOBS=4  # pair offsets over 300 sign-off samples and 2000 own draws a corner
    make device-study  # the device-flavour tables, the note's include and its plots, from about 36 ngspice runs
    make cap-array-adc  # both sides of the DAC's capacitor array at full size, and the time of their extraction
    make datasheet  # the primitives and comparator datasheets from fresh sign-off runs
    make mc         # the Monte Carlo comparisons with the hand sigmas at ss_cold and ff_hot
    make doc        # doc/api.rst from the docstrings of the public functions
    make pictures   # a picture of every test cell under doc/pictures, from a fresh build

The first run creates the virtual environment build/venv and installs the checkout into it in editable mode, with the versions that pyproject.toml pins. It is made again whenever pyproject.toml changes. `make` writes build/gds/*.gds, build/spice/*.spice and the matched groups build/groups/*.json, the comparator's from blocks/comparator/layout.py, then runs `signoff run signoff/primitives.toml` and `signoff run signoff/sar_adc.toml`. `make rules` judges every matched group from the drawn geometry and fails on any miss, as doc/rings.rst describes: for the pairs the unit count of each role (the halves equal, and as the group file gives), unit sizes, centroid, symmetry, whole dummy rows with a dummy beside every unit at a row's end, and closed guard rings; the same for the current mirrors, with each output's count in its ratio and its centroid on the reference's; closure of a bare guard ring around its hole; and unit counts, grid, centroid, dummy ring and shield for the capacitor arrays, as doc/caps.rst describes. A cell whose group file lists no matched group fails. In a cell that holds several groups, such as the comparator, each group is judged on the devices inside the innermost ring around its listed units. It then measures the wide-line spacing rules and LU.b on every layout that the two sign-off configurations list, and prints N/A for a configuration or cell that has no layout yet. `make sizing` runs blocks/comparator/sizing.py on the last sign-off run of sar_adc, which fails when a design target of the comparator is missed (doc/comparator.rst). The unit tests run last because some of them read the sign-off's figures. `make clean` removes build/, including the virtual environment. `make ci-time` measures the stand-in of doc/ci_time.rst (about 25 minutes, two ngspice runs at a time) and fails while the projected CI time is over 60 minutes; it is not part of `make test`. Nor is `make pair-offset-study`, which writes the generated table of doc/pair_offset.rst (about 6 minutes with JOBS=6 on eight cores), nor `make cap-array-adc`, which builds the 2,106-unit array of doc/ci_time.rst under build/cap_array_adc/ and times its extraction, nor `make device-study`, which rewrites the tables under benches/device_flavours/tables, doc/device_flavours.inc and the plots under doc/device_flavours/ (5 s with two jobs; it installs matplotlib, the study extra of pyproject.toml, into build/venv for the plots). The unit tests check that doc/device_flavours.inc is what the committed tables give and compare each kind of table with a second source.

`make doc` and `make pictures` rewrite committed files, and neither is part of `make test`. The unit tests check that doc/api.rst is what `make doc` writes now and that every test cell has its picture, under 100 kB. `make pictures` runs klayout in batch mode with the kit's layer properties.

The test command is `make test`. CI (.ci/run) installs missing tools, checks the locked files with `signoff lock`, runs the stages of `make test` one at a time, prints the time of each and prints signoff/pending at the end.

## Notes

| Path | Contents |
|---|---|
| doc/architecture.rst | the project's architecture: the library's parts, the converter and its blocks, device choices, budgets, verification and the build order |
| doc/api.rst | the public functions and types with their docstrings, and the group file format; generated by `make doc` |
| doc/pairs.rst | the differential pairs, their structure, test cells and pictures |
| doc/rings.rst | the guard rings, the bare ring, the layout-rule script and the rule measurements |
| doc/mirrors.rst | the current mirrors, their test cells, pictures and ratio rows |
| doc/caps.rst | the unit-capacitor arrays, their placement, shield, test cells, pictures and ratio rows |
| doc/device_flavours.rst | the device-flavour study: the four MOS flavours at three corners, the thesis's device choices made again for SG13G2, and the input pair's window (with device_flavours.inc and the plots under doc/device_flavours/, generated by `make device-study`) |
| doc/pair_offset.rst | the offset rows of the pairs, their hand calculation and the many-sample study (with pair_offset_study.inc, generated by `make pair-offset-study`) |
| doc/primitives_datasheet.rst | every row and test cell of the primitives' sign-off (with primitives_datasheet.inc, generated by `make datasheet`) |
| doc/comparator.rst | the comparator: its design and devices, its datasheet (comparator_datasheet.inc, generated by `make datasheet`), its layout, what changed against the thesis, the sizing code against the benches, margins, noise, offset against common mode, kickback, timing and power, the planted fault and the corner crossings (comparator_crossings.inc, generated by `make comparator-crossings`) |
| doc/design_review.rst | the reviews of the converter's plan, each finding with its fix and the check that covers it |
| doc/ci_time.rst | the CI time table, measured on a stand-in of the ADC's size, and its projection |
| doc/pictures/ | a PNG of every test cell and of a bare ring, generated by `make pictures` |

## Releases

The package carries version 0.1.0 (pyproject.toml). No release is cut while signoff/pending holds a row, and the version stays at 0.x until that list is empty. tests/test_release.py fails on any other version while a row remains.

## Listed misses

A test case that fails today is kept as a listed miss. It is marked `xfail(strict=True)` with a reason that starts "listed miss:", so it does not fail CI, and it fails CI as soon as it passes. `make unit` runs pytest with `-rx`, which prints each listed miss with its reason. The table below holds every listed miss under tests/, and tests/test_release.py fails when it differs from what pytest collects.

| Test | Reason |
|---|---|
| `tests/test_mismatch.py::test_signoff_sigma_of_30_samples_near_hand[pair_id_pmos_lv-tt]` | listed miss: the 30 sign-off samples give a sigma 27 % under the hand figure |
| `tests/test_mismatch.py::test_signoff_sigma_of_30_samples_near_hand[pair_id_pmos_lv-ss_cold]` | listed miss: the 30 sign-off samples give a sigma 27 % under the hand figure |
| `tests/test_mismatch.py::test_signoff_sigma_of_30_samples_near_hand[pair_id_pmos_lv-ff_hot]` | listed miss: the 30 sign-off samples give a sigma 27 % under the hand figure |
| `tests/test_mismatch.py::test_signoff_sigma_of_30_samples_near_hand[pair_id_nmos_lv-tt]` | listed miss: the 30 sign-off samples give a sigma 42 % under the hand figure |
| `tests/test_mismatch.py::test_signoff_sigma_of_30_samples_near_hand[pair_id_nmos_lv-ss_cold]` | listed miss: the 30 sign-off samples give a sigma 42 % under the hand figure |
| `tests/test_mismatch.py::test_signoff_sigma_of_30_samples_near_hand[pair_id_nmos_lv-ff_hot]` | listed miss: the 30 sign-off samples give a sigma 42 % under the hand figure |
| `tests/test_device_flavours.py::test_gate_capacitance_follows_oxide[lv_pmos]` | listed miss: the lv PMOS gate capacitance at tt is 12.3 fF against 17.5 fF by hand from toxo, 30 % under |
| `tests/test_device_flavours.py::test_gate_leakage_by_transient` | listed miss: the top plate rises 24.6 mV in 1 ms, 24.6 pA, against 27.5 pA in the table, 10.3 % under |
| `tests/test_pair_wiring.py::test_halves_carry_equal_wiring[pair_id_nmos_lv-d1d2]` | listed miss: d1 carries about 20 % more wiring than d2 in ABBA |
| `tests/test_rules.py::test_units_facing_one_way_fail` | listed miss: the script does not judge the units' orientation |
| `tests/test_comparator_noise.py::test_scurve_within_fifteen_percent_of_noise[tt-device-pair]` | listed miss: 91.0 uV at tt against 127.8 uV from .noise (-29 %); the kit's lv PMOS card sets fnt = 1.85, which .noise applies to the channel noise and gamma = n / 2 leaves out |
| `tests/test_comparator_noise.py::test_scurve_within_fifteen_percent_of_noise[tt-device-with_ktc]` | listed miss: 95.6 uV at tt against 131.1 uV from .noise, both with the hand kT/C (-27 %); the kit's lv PMOS card sets fnt = 1.85, which .noise applies to the channel noise and gamma = n / 2 leaves out |
| `tests/test_comparator_noise.py::test_scurve_within_fifteen_percent_of_noise[ff_hot-device-pair]` | listed miss: 124.9 uV at ff_hot against 169.4 uV from .noise (-26 %); the kit's lv PMOS card sets fnt = 1.85, which .noise applies to the channel noise and gamma = n / 2 leaves out |
| `tests/test_comparator_noise.py::test_scurve_within_fifteen_percent_of_noise[ff_hot-device-with_ktc]` | listed miss: 133.5 uV at ff_hot against 175.8 uV from .noise, both with the hand kT/C (-24 %); the kit's lv PMOS card sets fnt = 1.85, which .noise applies to the channel noise and gamma = n / 2 leaves out |
| `tests/test_comparator_datasheet.py::test_energy_per_decision_agrees_with_the_hand_estimate[tt]` | listed miss: the bench gives 341 and 303 fJ at 0.31 and 0.45 V, the hand estimate 132 fJ; after the decision the tail charges both drains on to vdd, and the output chain conducts while the latch node rises at the tail's rate |
| `tests/test_comparator_datasheet.py::test_energy_per_decision_agrees_with_the_hand_estimate[ff_hot]` | listed miss: the bench gives 822 and 790 fJ at 0.31 and 0.45 V, the hand estimate 98 fJ; about half of it is the output chain conducting while the latch node rises at the tail's rate |
| `tests/test_comparator_layout.py::test_rule_script_fails_unequal_reset_switches` | listed miss: the layout-rule script judges only the library's matched groups, so a drain reset switch (xn7) drawn at twice the width of its mirror (xn8) in the comparator's own NMOS row passes |
| `tests/test_comparator_sizing.py::test_the_smallest_unit_less_is_refused` | listed miss: an output inverter's 0.15 um PMOS removed leaves sg13_lv_pmos of L 0.5 um at 42.15 against 42.3 um, 0.35 %, inside the 1 % tolerance |
| `tests/test_comparator_sizing.py::test_offset_prediction_within_25_percent_of_monte_carlo[tt]` | listed miss: offset predicted 1.566 / 1.578 mV against Monte Carlo 1.193 / 1.197 mV at tt, 0.31 / 0.45 V (1.31 and 1.32 times), sign-off run of 2026-12-25 11:56 UTC on the extracted netlist |
| `tests/test_comparator_sizing.py::test_offset_prediction_within_25_percent_of_monte_carlo[ff_hot]` | listed miss: offset predicted 2.170 / 2.193 mV against Monte Carlo 1.608 / 1.619 mV at ff_hot, 0.31 / 0.45 V (1.35 times both), sign-off run of 2026-12-25 11:56 UTC on the extracted netlist |
| `tests/test_comparator_diffusion.py::test_drains_are_extracted_as_drawn[x1]` | listed miss: tool: signoff's pex gives one neutralisation unit on each drain a source of 26.5 um2 and 340 um, so x1 and x2 carry 2.64 times the drawn diffusion area and 3.95 times its perimeter (37.1 against 14.0 um2) |
| `tests/test_comparator_diffusion.py::test_drains_are_extracted_as_drawn[x2]` | listed miss: tool: signoff's pex gives one neutralisation unit on each drain a source of 26.5 um2 and 340 um, so x1 and x2 carry 2.64 times the drawn diffusion area and 3.95 times its perimeter (37.1 against 14.0 um2) |

## Repository

| Path | Contents |
|---|---|
| pyproject.toml | the package: its version, pinned dependencies and test extra |
| mouldkit/ | the library: technology data, argument checks, PCell runner, the row engine that pairs and mirrors share (rows.py), primitives, guard rings, the matched-group type (groups.py), netlists and build.write |
| mouldkit/rules/ | the layout-rule script and the rule measurements |
| blocks/ | one folder per ADC block with its schematic, layout script and sizing code |
| benches/ | ngspice decks, post scripts and the studies that run them (mismatch.py, the pair offset study, the device-flavour study with its decks and generated tables under benches/device_flavours/, the stand-in of the CI time table), which run from a checkout and are not part of the package |
| signoff/ | configurations, locked limits and the pending list |
| tests/ | pytest, with tests/cases for inputs we write, tests/fixtures for files from elsewhere and tests/faults for planted-fault patches |
| doc/ | the notes below, with the generators of the API page and the pictures |
| build/ | every generated file, never committed |
