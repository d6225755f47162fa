PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PDK_ROOT KLAYOUT_PATH

BASE_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python

# Each stage prints its time on a line of its own, which .ci/run collects.
timed = @start=$$(date +%s); status=0; $(1) || status=$$?; \
	echo "stage $@ took $$(( $$(date +%s) - start )) s, exit $$status"; exit $$status

# Every stage judges what the one before it wrote, so stages never run side by side.
.NOTPARALLEL:
.PHONY: all test venv build rules signoff-primitives signoff-sar_adc sizing comparator-noise comparator-crossings unit mc pair-offset-study device-study ci-time cap-array-adc datasheet doc pictures clean

all: build signoff-primitives signoff-sar_adc

test: all rules sizing unit

# VIRTUAL ENVIRONMENT
# The checkout is installed editable with its test extra, so the pins come from pyproject.toml.
# The venv is cleared first, because a pin that was dropped would otherwise leave its package behind. It is
# remade only when the pins change: an edit of this file used to clear it under every process that was using it.
$(VENV)/.installed: pyproject.toml
	$(call timed,$(BASE_PYTHON) -m venv --clear $(VENV) && $(PYTHON) -m pip install --quiet --editable '.[test]')
	touch $@

venv: $(VENV)/.installed

# LAYOUTS AND NETLISTS
build: venv
	$(call timed,$(PYTHON) -m mouldkit.build && $(PYTHON) blocks/comparator/layout.py)

# LAYOUT RULES
# Judges every layout under build/gds that the build left, so a planted fault's copy is judged as it was built.
# The wide-line spacing and LU.b measures run on every layout the sign-off configurations list, even when the
# layout-rule script has failed.
rules: venv
	$(call timed,( status=0; \
	  $(PYTHON) -m mouldkit.rules build/gds build/groups || status=1; \
	  $(PYTHON) -m mouldkit.rules.measures signoff/primitives.toml signoff/sar_adc.toml || status=1; \
	  exit $$status ))

# SIGN-OFF
signoff-primitives:
	$(call timed,signoff run signoff/primitives.toml)

signoff-sar_adc:
	$(call timed,signoff run signoff/sar_adc.toml)

# COMPARATOR SIZING
# Holds the sizing code's targets against the last sign-off run of sar_adc.
sizing: venv
	$(call timed,$(PYTHON) blocks/comparator/sizing.py)

# COMPARATOR NOISE CROSS-CHECKS
# Not part of make test: the trnoise source and the two S-curves against .noise, outside CI.
comparator-noise: venv
	$(call timed,$(PYTHON) benches/comparator/noise_study.py --jobs $(or $(JOBS),2))

# COMPARATOR CORNER CROSSINGS
# Not part of make test: the op and gain benches on the extracted netlist at 20 crossings of process, temperature
# and supply, 60 ngspice runs in four signoff sim calls that took 214 s with four jobs. Rewrites
# benches/comparator/tables/crossings.csv and doc/comparator_crossings.inc.
comparator-crossings: venv
	$(call timed,$(PYTHON) benches/comparator/crossings.py --extracted --jobs $(or $(JOBS),2))

# UNIT TESTS
# The Monte Carlo comparisons at ss_cold and ff_hot are marked mc and left to make mc, which keeps CI short.
# -rx prints every listed miss with its reason.
unit: venv
	$(call timed,$(PYTHON) -m pytest -q -rx -m "not mc" tests)

# MONTE CARLO AT THE OTHER CORNERS
# Not part of make test: six 200-sample signoff sim runs, which took 196 s on two cores in a fresh clone.
mc: build
	$(call timed,$(PYTHON) -m pytest -q -rx -m mc tests)

# PAIR OFFSET STUDY
# Not part of make test: 300 sign-off samples and 2000 own draws a corner take about six minutes with JOBS=6 on eight cores.
pair-offset-study: build
	$(call timed,$(PYTHON) benches/pair_offset_study.py --jobs $(or $(JOBS),2))

# DEVICE-FLAVOUR STUDY
# Not part of make test: rewrites the tables under benches/device_flavours/tables, doc/device_flavours.inc and the
# plots under doc/device_flavours, about 36 small ngspice runs, JOBS at a time.
$(VENV)/.study: $(VENV)/.installed
	$(PYTHON) -m pip install --quiet --editable '.[test,study]'
	touch $@

device-study: $(VENV)/.study
	$(call timed,$(PYTHON) benches/device_flavours/study.py --jobs $(or $(JOBS),2))

# CI TIME TABLE
ci-time: venv
	$(call timed,$(PYTHON) benches/standin/make_standin.py transient && $(PYTHON) benches/standin/make_standin.py layout)
	$(call timed,$(PYTHON) benches/standin/measure.py transient)
	$(call timed,$(PYTHON) benches/standin/make_standin.py conversion && $(PYTHON) benches/standin/measure.py conversion)
	$(call timed,$(PYTHON) benches/standin/measure.py extract)
	$(call timed,$(PYTHON) benches/standin/measure.py project)

# DATASHEETS
# Rewrites doc/primitives_datasheet.inc from a fresh sign-off run of the primitives, and doc/comparator_datasheet.inc
# from one of sar_adc.
datasheet: venv signoff-primitives signoff-sar_adc
	$(call timed,$(PYTHON) benches/primitives_datasheet.py)
	$(call timed,$(PYTHON) benches/comparator_datasheet.py)

# FULL-SIZE CAPACITOR ARRAY
# Both sides of the DAC at full size, built for the extraction time of the CI time note only.
cap-array-adc: build
	$(call timed,$(PYTHON) -m mouldkit.build adc-size)
	$(call timed,$(PYTHON) benches/standin/measure.py extract --config benches/cap_array_adc.toml --cell cap_array_adc --units 2106 --out build/cap_array_adc)
	$(call timed,$(PYTHON) benches/standin/measure.py extract --config signoff/primitives.toml --cell cap_array_7bit --units 187 --out build/cap_array_7bit)

# API PAGE
# Rewrites doc/api.rst from the docstrings of the library's public names.
doc: venv
	$(call timed,$(PYTHON) doc/api_page.py)

# LAYOUT PICTURES
# Renders every test cell of a fresh build into doc/pictures with the kit's layer colours.
pictures: build
	$(call timed,$(PYTHON) doc/pictures/render.py)

clean:
	rm -rf build
