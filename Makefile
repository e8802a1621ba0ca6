# dahgm: build every block and sign it off

export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3

# netlist path: hdl21 (the generators in hdl/) or jinja2 (templates/); never switched by CI
NETLIST_PATH = hdl21

PYTHON = .venv/bin/python
HDL_PYTHON = .venv-hdl21/bin/python
BLOCKS = flash_comparator

.PHONY: all venvs lut charts sizings netlists layouts rings signoff report history hot offset-corners datasheet test clean

all: lut rings signoff

venvs: .venv/ready .venv-hdl21/ready

.venv/ready: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q -e '.[test]'
	touch $@

# hdl21 7.0.0 declares Python 3.12 as its newest. HDL21_PYTHON, where it is set, is
# the venv's interpreter; otherwise python3 is, unless it is 3.13 or newer, and then
# the newest python3.12 or python3.11 on PATH
HDL21_PYTHON ?=

.venv-hdl21/ready: requirements-hdl21.txt
	@python='$(HDL21_PYTHON)'; \
	if [ -z "$$python" ]; then \
		python=python3; \
		if ! python3 -c 'import sys; sys.exit(sys.version_info >= (3, 13))'; then \
			python=; \
			for candidate in python3.12 python3.11; do \
				if command -v $$candidate >/dev/null; then python=$$(command -v $$candidate); break; fi; \
			done; \
			if [ -z "$$python" ]; then \
				echo ".venv-hdl21: python3 is $$(python3 -V 2>&1 | cut -d' ' -f2) and hdl21 7.0.0 installs on 3.12 or" \
					"older, and neither python3.12 nor python3.11 is on PATH; set HDL21_PYTHON to a Python 3.11 or 3.12"; \
				exit 1; \
			fi; \
			echo ".venv-hdl21: python3 is $$(python3 -V 2>&1 | cut -d' ' -f2), newer than hdl21 7.0.0 supports;" \
				"taking $$python ($$($$python -V 2>&1 | cut -d' ' -f2))"; \
		fi; \
	elif ! command -v $$python >/dev/null; then \
		echo ".venv-hdl21: HDL21_PYTHON=$$python is not a command on PATH"; \
		exit 1; \
	elif ! $$python -c 'import sys; sys.exit(sys.version_info >= (3, 13))'; then \
		echo ".venv-hdl21: HDL21_PYTHON=$$python is Python 3.13 or newer, and hdl21 7.0.0 installs on 3.12" \
			"or older; set HDL21_PYTHON to a Python 3.11 or 3.12, or leave it unset"; \
		exit 1; \
	fi; \
	echo "$$python -m venv .venv-hdl21"; \
	$$python -m venv .venv-hdl21 && .venv-hdl21/bin/pip install -q -r requirements-hdl21.txt
	touch $@

# sweep the gm/ID tables; dahgm lut rebuilds only a table whose key changed
lut: venvs
	$(PYTHON) -m dahgm.cli lut

# redraw the committed tt charts of the user guide
charts: lut
	$(PYTHON) -m dahgm.cli plot --corner tt --temp 27 --widths 5 0.3 --out doc/gmid

# size each block from the targets in its design file. --best: while no candidate
# meets every target, the best one is drawn, marked as such in sizing.json, and
# dahgm report fails unless signoff/pending lists the shortfall (unbuilt:dahgm:size)
sizings: $(foreach block,$(BLOCKS),build/$(block)/sizing.json)

build/%/sizing.json: designs/%.toml signoff/%.limits.toml dahgm/size.py dahgm/second_cut.py dahgm/design.py dahgm/lut.py | lut
	$(PYTHON) -m dahgm.cli size $* --best

netlists: $(foreach block,$(BLOCKS),build/$(block)/$(block).spice)

build/%.spice: venvs sizings
	@echo "netlist path: $(NETLIST_PATH)"
ifeq ($(NETLIST_PATH),hdl21)
	$(HDL_PYTHON) hdl/$(notdir $*).py $@
else
	$(error NETLIST_PATH=$(NETLIST_PATH): only the hdl21 path has generators; templates/ holds none yet)
endif
	$(PYTHON) -m dahgm.cli check-netlist $@

layouts: $(foreach block,$(BLOCKS),build/gds/$(block).gds)

build/gds/%.gds: layout/%.py layout/common.py build/%/sizing.json dahgm/design.py
	$(PYTHON_EXE) layout/$*.py

# check the guard rings of every block's layout
rings: layouts
	for block in $(BLOCKS); do $(PYTHON_EXE) layout/guard_rings.py build/gds/$$block.gds || exit $$?; done

signoff: netlists layouts
	for block in $(BLOCKS); do signoff run signoff/$$block.toml || exit $$?; done

# compare the predictions with the last sign-off run of each block
report: venvs lut
	for block in $(BLOCKS); do $(PYTHON) -m dahgm.cli report $$block || exit $$?; done
	signoff extract signoff/flash_comparator.toml
	$(PYTHON) -m dahgm.cli nodecap

# the threshold after two ones and after two zeros at every corner and tap, on the
# extracted netlists of the last sign-off; a point past the third cut's budget of
# 0.1 mV must stand in signoff/pending
history: venvs
	$(PYTHON) benches/flash_comparator/history.py

# eight decisions at ff, 1.32 V, 125 C and taps -31, 0 and 31, on the extracted
# netlist of the last sign-off, whose ff corner is at -40 C; each must be right with
# the outputs at full levels
hot: venvs
	$(PYTHON) benches/flash_comparator/hot.py

# the residual offset after the trim search at tt, ss and ff, each from signoff sim's
# 40 mismatch samples on the extracted netlist; a point beyond +-1.5 mV as mean +-
# 3 sigma must stand in signoff/pending
offset-corners: venvs
	$(PYTHON) benches/flash_comparator/offset_corners.py

# redraw the datasheet figures from the last sign-off run (not run by CI)
datasheet: venvs
	$(PYTHON) benches/flash_comparator/plot_offset.py
	$(PYTHON) benches/flash_comparator/trim_transfer.py
	$(PYTHON) benches/flash_comparator/plot_kickback.py
	$(PYTHON) benches/flash_comparator/plot_noise.py

test: venvs lut
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
